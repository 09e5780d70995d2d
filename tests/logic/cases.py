"""Reading and checking the logic bench's case files, tests/cases/logic_*.json."""

import json
import math
from pathlib import Path

# Keys each kind takes, with the type of each; every key listed must be given.
KINDS = {
    "reset": {"clock_hz": float, "pclk_hz": float, "cycles": int},
    "calibration": {"clock_hz": float, "pclk_hz": float, "parameters": str, "seed": int, "code": int,
                    "runs": list},
    "codes": {"clock_hz": float, "pclk_hz": float, "parameters": str, "seed": int, "ranges": list,
              "settle_ps": float},
    "crossing": {"runs": list, "microseconds": float},
    "stopped_clock": {"clock_hz": float, "pclk_hz": float, "parameters": str, "seed": int, "code": int,
                      "stop_microseconds": float},
    "standby": {"clock_hz": float, "pclk_hz": float, "parameters": str, "seed": int, "code": int,
                "standby_microseconds": float, "droop_below_vlow": float, "settle_ps": float},
    "boundary": {"pclk_hz": float, "parameters": str, "seed": int, "offsets_ps": list,
                 "hold_microseconds": float},
    "trim": {"clock_hz": float, "pclk_hz": float, "parameters": str, "seed": int, "pump_scales": list},
    "apb": {"clock_hz": float, "pclk_hz": float},
}


class CaseError(ValueError):
    pass


def _check(path, case):
    if not isinstance(case, dict):
        raise CaseError(f"{path.name}: expected a JSON object")
    for key in ("name", "kind", "about"):
        if not isinstance(case.get(key), str) or not case[key].strip():
            raise CaseError(f"{path.name}: {key} missing or not a string")
    kind = case["kind"]
    if kind not in KINDS:
        raise CaseError(f"{path.name}: unknown kind {kind!r}")
    keys = KINDS[kind]
    for key in case:
        if key not in keys and key not in ("name", "kind", "about"):
            raise CaseError(f"{path.name}: unknown key {key!r} for kind {kind}")
    for key, wanted in keys.items():
        if key not in case:
            raise CaseError(f"{path.name}: {key} missing")
        value = case[key]
        if wanted is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CaseError(f"{path.name}: {key} must be a number, found {value!r}")
        elif wanted is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise CaseError(f"{path.name}: {key} must be an integer, found {value!r}")
        elif not isinstance(value, wanted) or (wanted is list and not value):
            raise CaseError(f"{path.name}: {key} must be a non-empty {wanted.__name__}")
    if case.get("code") is not None and not 0 <= case["code"] <= 63:
        raise CaseError(f"{path.name}: code {case['code']} outside 0 to 63")
    if kind == "codes":
        for pair in case["ranges"]:
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(x, int) and not isinstance(x, bool) and 0 <= x <= 63 for x in pair)):
                raise CaseError(f"{path.name}: each range must be two codes from 0 to 63, found {pair!r}")
    if kind == "crossing":
        for run in case["runs"]:
            if (not isinstance(run, dict) or set(run) != {"pclk_hz", "clock4_hz", "ppm", "phase"}
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in run.values())):
                raise CaseError(f"{path.name}: each run needs pclk_hz, clock4_hz, ppm and phase, found {run!r}")
            ratio = run["clock4_hz"] / run["pclk_hz"]
            if abs(ratio - round(ratio)) > 1e-9:
                raise CaseError(f"{path.name}: clock4 over pclk must be a whole ratio, found {ratio}")
    if kind == "calibration":
        for run in case["runs"]:
            if not isinstance(run, dict) or set(run) - {"line_scale", "line_middle_ps", "expect", "band"}:
                raise CaseError(f"{path.name}: a run takes line_scale or line_middle_ps, expect and band, "
                                f"found {run!r}")
            if ("line_scale" in run) == ("line_middle_ps" in run):
                raise CaseError(f"{path.name}: a run needs exactly one of line_scale and line_middle_ps")
            if run.get("expect") not in ("lock", "cal_fail"):
                raise CaseError(f"{path.name}: expect must be lock or cal_fail, found {run.get('expect')!r}")
            band = run.get("band")
            if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 3:
                raise CaseError(f"{path.name}: band must be 0 to 3, found {band!r}")
            scale = run.get("line_scale", 1.0)
            middle = run.get("line_middle_ps", [1.0] * 4)
            if (isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0
                    or not isinstance(middle, list) or len(middle) != 4
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in middle)):
                raise CaseError(f"{path.name}: line_scale must be above 0 and line_middle_ps four delays above 0")
    if kind in ("boundary", "trim"):
        key = "offsets_ps" if kind == "boundary" else "pump_scales"
        for value in case[key]:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CaseError(f"{path.name}: {key} must hold numbers, found {value!r}")
    return case


def load(folder):
    """Every case file in the folder, the reset test first, since it needs the power-up state."""
    paths = sorted(Path(folder).glob("logic_*.json"))
    if not paths:
        raise CaseError(f"no logic_*.json in {folder}")
    cases = []
    for path in paths:
        try:
            case = json.loads(path.read_text(encoding="utf-8"))
        except (OSError, json.JSONDecodeError) as error:
            raise CaseError(f"{path.name}: {error}") from None
        cases.append(_check(path, case))
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise CaseError("two cases share a name")
    resets = [case for case in cases if case["kind"] == "reset"]
    if len(resets) != 1:
        raise CaseError(f"expected one reset case, found {len(resets)}")
    return resets + [case for case in cases if case["kind"] != "reset"]
