"""Each broken case file in tests/cases/logic_broken/ must stop the logic bench, and the real ones must load."""

import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import cases  # noqa: E402


def main():
    failed = 0
    checks = 0
    real = cases.load(ROOT / "tests" / "cases")
    if real[0]["kind"] != "reset" or len(real) < 10:
        print(f"FAIL the real cases load as {len(real)}, first {real[0]['name']}")
        failed += 1

    broken = sorted((ROOT / "tests" / "cases" / "logic_broken").glob("*.json"))
    if not broken:
        print("FAIL no broken case files")
        failed += 1
    for path in broken:
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(path, Path(folder) / f"logic_{path.name}")
            try:
                cases.load(folder)
            except cases.CaseError as error:
                print(f"ok {path.name}: {error}")
                continue
        print(f"FAIL {path.name} loaded")
        failed += 1

    with tempfile.TemporaryDirectory() as folder:
        try:
            cases.load(folder)
            print("FAIL an empty folder loaded")
            failed += 1
        except cases.CaseError as error:
            print(f"ok empty folder: {error}")

    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import run
    listed = run.read_misses(run.MISSES)
    if "code_sequences" not in listed or not listed["code_sequences"]:
        print("FAIL the list of misses does not read as written")
        failed += 1
    with tempfile.TemporaryDirectory() as folder:
        bare = Path(folder) / "misses.txt"
        bare.write_text("# a case with no reason\nvlow_boundary\n", encoding="utf-8")
        try:
            run.read_misses(bare)
            print("FAIL a listed miss with no reason was read")
            failed += 1
        except ValueError as error:
            print(f"ok miss with no reason: {error}")
    checks = 1 + max(len(broken), 1) + 1 + 2

    print(f"cases_test: {checks - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
