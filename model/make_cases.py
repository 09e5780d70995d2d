"""Writes the model's test tables into tests/cases/ (run from the project's top)."""

import json
import sys

import numpy as np

SOURCE = (
    "Development table written by model/make_cases.py, not by a bench. It is built from the first loop's "
    "figures at tt: TD 80.7 ps, band 1 locking code 32 at 2 GHz at vctl 0.369 V with a line gain of "
    "2.51 ns/V, the line's bands at vctl 0.5 V (band 0 about 390 ps, band bit 0 adding about 55 ps and "
    "band bit 1 about 175 ps) and its tuning of about 2.7:1 over 0.25 to 0.5 V, the pump's 1 uA x Nb/14 x "
    "9 x 5/9 at the first loop's trim 1, C 5 pF, thresholds 0.50/0.25 V and 0.48/0.27 V, vfast 0.46 V, "
    "the PFD's 23 ps minimum "
    "pulse, the pump bench's worst injection at tt (0.53 ps at band 3 trim 1), its preset (3.1 ns to 1 %) and standby leakage "
    "(0.6 nA at ss, kept here as a bound), and the selector bench's early threshold 1.6 ps before TD/2. "
    "Assumed, not measured: one delay curve shape for every band and clock, fitted through those points; "
    "null where the delay exceeds 1.6 clock periods; pump currents flat over vctl with up equal to down; "
    "the first loop's trim-1 current at trim 9 of the 4-bit trim and the other trims scaled from it by their "
    "nominal currents, (10 + t mod 4)/10 x [1, 40/28, 2, 40/14][t div 4] of trim 0's; "
    "no first-edge shift and a PFD that leaves reset as the clkd edge reaches the mux output; noise set from the architecture's random-jitter budget."
)

TD = 80.7e-12
BAND_AT_HALF_VOLT = (390e-12, 445e-12, 565e-12, 620e-12)

# Delay over the delay at 0.5 V, as cubic Hermite segments through (vctl, value, slope per volt).
SHAPE = (
    (0.20, 4.60, -50.0),
    (0.25, 2.70, -25.0),
    (0.369, 540.0 / 445.0, -2.51e-9 / 445e-12),
    (0.43, 1.06, -1.2),
    (0.50, 1.00, -0.6),
    (0.60, 0.96, -0.3),
)
VCTL = np.round(np.arange(0.20, 0.6001, 0.01), 3)
CLOCKS = (1.6e9, 2.0e9, 2.4e9)
REACH = 1.6


def shape(vctl):
    for (x0, y0, m0), (x1, y1, m1) in zip(SHAPE, SHAPE[1:]):
        if x0 <= vctl <= x1:
            h = x1 - x0
            t = (vctl - x0) / h
            return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * h * m0
                    + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * h * m1)
    raise ValueError(vctl)


def trim_current(trim):
    """Nominal current of a trim relative to trim 0."""
    return (10 + trim % 4) / 10 * (1.0, 40 / 28, 2.0, 40 / 14)[trim // 4]


def pump_current(band, trim):
    # The first loop's 2-bit pump at trim 1 (9 legs) stands for trim 9, the start trim of the 4-bit one.
    legs_band = (14, 11, 9, 7)[band]
    return 1e-6 * legs_band / 14.0 * 9 * 5.0 / 9.0 * trim_current(trim) / trim_current(9)


def table():
    curve = np.array([shape(v) for v in VCTL])
    if np.any(np.diff(curve) >= 0):
        raise SystemExit("delay shape does not fall with vctl")
    line = []
    for clock in CLOCKS:
        delays = []
        for half_volt in BAND_AT_HALF_VOLT:
            row = half_volt * curve
            delays.append([float(f"{d:.5g}") if d <= REACH / clock else None for d in row])
        line.append({"clock_hz": clock, "vctl": [float(v) for v in VCTL], "delay": delays})
    pump_vctl = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    currents = {f"{b},{t}": [float(f"{pump_current(b, t):.5g}")] * len(pump_vctl)
                for b in range(4) for t in range(16)}
    return {
        "corner": "tt",
        "source": SOURCE,
        "vdd": 0.7,
        "td": TD,
        "capacitance": 5e-12,
        "leakage": 0.6e-9,
        "vfast": 0.46,
        "preset_time_constant": 3.1e-9 / np.log(100.0),
        "thresholds": {"vhigh": 0.50, "vlow": 0.25, "vhigh_in": 0.48, "vlow_in": 0.27},
        "comparator_offset": {"above": 0.0, "below": 0.0},
        "line": line,
        "pump": {"vctl": pump_vctl, "up": currents, "down": currents},
        "pump_ratio_3sigma": None,
        "pfd": {"reset_delay": 23e-12, "dead_zone": 0.0, "release_delay": 0.0},
        "injection": -0.53e-12 * pump_current(3, 9),
        "selector": {"shift_to_delayed": 0.0, "shift_to_clock": 0.0, "sampler_offset": -1.6e-12},
        "noise": {"line_white": 1.0e-12, "line_flicker": 1e-25, "pump_current": 0.5e-22, "reference": 0.6e-12},
    }


LINEAR_SOURCE = (
    "Test table written by model/make_cases.py, not by a bench. It is the development table at tt with a "
    "straight line of 2.5 ns/V in every band and clock (band 1 at 540 ps at 0.369 V, the other bands "
    "offset as at 0.5 V), and no injection, leakage, select shift, sampler offset or noise, so that the "
    "loop's decay and placement have known answers."
)


def linear_table():
    result = table()
    result["source"] = LINEAR_SOURCE
    vctl = np.round(np.arange(0.15, 0.5501, 0.01), 3)
    offsets = [half_volt - BAND_AT_HALF_VOLT[1] for half_volt in BAND_AT_HALF_VOLT]
    line = []
    for clock in CLOCKS:
        delays = [[float(f"{540e-12 + offset - 2.5e-9 * (v - 0.369):.6g}") for v in vctl] for offset in offsets]
        line.append({"clock_hz": clock, "vctl": [float(v) for v in vctl], "delay": delays})
    result["line"] = line
    result["leakage"] = 0.0
    result["injection"] = 0.0
    result["selector"] = {"shift_to_delayed": 0.0, "shift_to_clock": 0.0, "sampler_offset": 0.0}
    result["noise"] = {"line_white": 0.0, "line_flicker": 0.0, "pump_current": 0.0, "reference": 0.0}
    return result


def write(path, content):
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(content, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "tests/cases"
    write(f"{folder}/model_typical.json", table())
    write(f"{folder}/model_linear.json", linear_table())
    # A table cut short in the middle of its source text, for the tests of a garbled file.
    with open(f"{folder}/model_garbled.json", "w", encoding="utf-8") as handle:
        handle.write(json.dumps(table(), indent=1)[:700])
