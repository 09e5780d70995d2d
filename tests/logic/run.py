"""Runner of the logic bench."""

import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
RTL = ["synchroniser", "reset_synchroniser", "registers", "lor_watchdog", "calibration", "lock_monitor",
       "sequencer", "sigma_delta", "ratstrobe_logic"]

sys.path.insert(0, str(ROOT / "tests" / "logic"))
import cases as case_files  # noqa: E402


MISSES = ROOT / "tests" / "logic" / "misses.txt"


def read_misses(path):
    """Cases that fail and stay in, each with its reason."""
    misses = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"{path.name} line {number} gives no reason")
        misses[parts[0]] = parts[1].strip()
    return misses


def stop(message):
    print(f"logic: {message}", flush=True)
    sys.exit(1)


def main():
    started = time.process_time()
    wall = time.time()
    try:
        cases = case_files.load(CASES)
    except case_files.CaseError as error:
        stop(f"cannot run, {error}")

    # A development run may name some cases; it then prints no figures, since it is not the bench.
    chosen = os.environ.get("LOGIC_ONLY", "").split()
    if chosen:
        unknown = [name for name in chosen if name not in [case["name"] for case in cases]]
        if unknown:
            stop(f"cannot run, no case named {', '.join(unknown)}")
        cases = [case for case in cases if case["name"] in chosen]

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / "bench"
    work.mkdir(parents=True, exist_ok=True)
    listing = work / "cases.json"
    results = work / "results.json"
    listing.write_text(json.dumps(cases, indent=1))
    if results.exists():
        results.unlink()

    from cocotb_tools.runner import get_runner

    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "tests" / "logic" / "logic_bench.sv"]
    for source in sources:
        if not source.is_file():
            stop(f"cannot run, missing {source.relative_to(ROOT)}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="logic_bench", build_dir=work / "sim_build", always=True,
                     build_args=["-g2012"], log_file=work / "build.log")
    except Exception as error:  # the build log names the cause
        stop(f"cannot run, the Icarus build failed ({error}); see {work / 'build.log'}")

    environment = {
        "LOGIC_CASES": str(listing),
        "LOGIC_RESULTS": str(results),
        "LOGIC_ROOT": str(ROOT),
        # The GPI level must be set through the environment, or each clock edge passes its debug messages to
        # Python only to drop them there, which costs about a third of the bench's time.
        "GPI_LOG_LEVEL": "INFO",
    }
    try:
        runner.test(test_module="bench", hdl_toplevel="logic_bench", build_dir=work / "sim_build",
                    test_dir=ROOT / "tests" / "logic", extra_env=environment, results_xml=str(work / "results.xml"),
                    log_file=work / "simulation.log")
    except Exception as error:
        print(f"logic: the simulation ended with an error ({error})", flush=True)

    if not results.is_file():
        stop(f"cannot run, the simulation wrote no results; see {work / 'simulation.log'}")
    reports = json.loads(results.read_text())
    reported = [report["name"] for report in reports]
    expected = [case["name"] for case in cases]
    if reported != expected:
        missing = [name for name in expected if name not in reported]
        stop(f"cannot run, no result for {', '.join(missing) or 'some cases'}; see {work / 'simulation.log'}")

    try:
        listed = read_misses(MISSES)
    except ValueError as error:
        stop(f"cannot run, {error}")
    unlisted = [name for name in listed if name not in expected]
    if unlisted and not chosen:
        stop(f"cannot run, {MISSES.name} lists {', '.join(unlisted)}, which is no case")

    failures = 0
    listed_misses = 0
    unknown_outputs = None
    missed = []
    print("logic bench, cases:")
    for report in reports:
        failed = len(report["failed"])
        if report["name"] in listed:
            listed_misses += failed
            if failed == 0:
                print(f"  {report['name']} is listed in {MISSES.name} but passed: take it off the list")
                failures += 1
        else:
            failures += failed
        print(f"  {report['name']}: {report['checks']} checks, {failed} failed, "
              f"{report['seconds']:.1f} s, {report['cycles']} loop cycles")
        for line in report["notes"]:
            print(f"    {line}")
        for line in report["failed"]:
            print(f"    FAIL {line}")
        if failed:
            missed.append(report["name"])
        if "unknown_outputs" in report:
            unknown_outputs = report["unknown_outputs"]
    if missed:
        print(f"cases with failed checks: {', '.join(missed)}")
    for name, reason in listed.items():
        print(f"listed miss {name}: {reason}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"CPU time {cpu:.1f} s, wall time {time.time() - wall:.1f} s")
    if chosen:
        stop(f"a development run of {len(reports)} cases, so no figures")
    if unknown_outputs is None:
        stop("cannot run, the reset test gave no count of unknown outputs")
    print(f"listed_misses = {listed_misses}")
    print(f"failures = {failures}")
    print(f"cases = {len(reports)}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
