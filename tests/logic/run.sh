#!/bin/sh
# The project's Python packages live in .venv (requirements.txt); the system Python is not used.
cd "$(dirname "$0")/../.." || exit 1
python=${RATSTROBE_PYTHON:-.venv/bin/python}
if [ ! -x "$python" ]; then
    echo "logic: cannot run, no Python at $python (make .venv from requirements.txt)"
    exit 1
fi
exec "$python" tests/logic/run.py
