import atexit
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))


class CountedSuite(unittest.TestSuite):
    """Prints the summary line after unittest's own report, and counts a skipped test as failed."""

    def run(self, result, debug=False):
        result = super().run(result, debug)
        for test, reason in result.skipped:
            result.failures.append((test, f"skipped ({reason}), and a skipped check is a failure"))
        atexit.register(summary, result)
        return result


def summary(result):
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    misses = len(result.expectedFailures)
    for test, _ in result.expectedFailures:
        print(f"model: listed miss {test.id()}")
    passed = result.testsRun - failed - misses
    print(f"model: {passed} passed, {failed} failed", flush=True)


def load_tests(loader, tests, pattern):
    suite = CountedSuite()
    here = os.path.dirname(os.path.abspath(__file__))
    suite.addTests(loader.discover(here, pattern=pattern or "test*.py", top_level_dir=ROOT))
    return suite
