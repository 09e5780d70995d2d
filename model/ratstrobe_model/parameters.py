import json
import math

import numpy as np

BANDS = 4
TRIMS = 16
# Trim of a new loop and of calibration's trim step, as the logic's calibration starts
TRIM_START = 9


class ParameterError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


def _fail(key, message):
    raise ParameterError(f"parameter {key}: {message}")


def _number(table, key, path, minimum=None, positive=False):
    if key not in table:
        _fail(path + key, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path + key, f"expected a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value):
        _fail(path + key, f"not finite ({value!r})")
    if positive and value <= 0.0:
        _fail(path + key, f"must be above zero, found {value!r}")
    if minimum is not None and value < minimum:
        _fail(path + key, f"must be at least {minimum}, found {value!r}")
    return value


def _group(table, key, path, keys):
    if key not in table:
        _fail(path + key, "missing")
    group = table[key]
    if not isinstance(group, dict):
        _fail(path + key, f"expected an object, found {type(group).__name__}")
    _no_strangers(group, keys, path + key + ".")
    return group


def _no_strangers(table, keys, path):
    for key in table:
        if key not in keys and key != "comment":
            _fail(path + key, "unknown key")


def _numbers(value, key, length=None, allow_null=False):
    if not isinstance(value, list) or not value:
        _fail(key, "expected a non-empty list of numbers")
    if length is not None and len(value) != length:
        _fail(key, f"has {len(value)} entries, expected {length}")
    result = np.empty(len(value))
    for index, item in enumerate(value):
        if item is None and allow_null:
            result[index] = np.nan
            continue
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            _fail(f"{key}[{index}]", f"expected a number, found {item!r}")
        result[index] = float(item)
    return result


def _ascending(points, key):
    if len(points) < 2:
        _fail(key, "needs at least two points")
    if np.any(np.diff(points) <= 0.0):
        _fail(key, "points must rise strictly")


TOP_KEYS = (
    "corner", "source", "vdd", "td", "capacitance", "leakage", "vfast", "preset_time_constant",
    "thresholds", "comparator_offset", "line", "pump", "pump_ratio_3sigma", "pfd", "injection",
    "selector", "noise",
)


class Parameters:
    """One corner of the loop, in SI units, as a bench wrote it."""

    def __init__(self, table, origin="table"):
        if not isinstance(table, dict):
            raise ParameterError(f"{origin}: expected a JSON object at the top")
        _no_strangers(table, TOP_KEYS, "")
        self.origin = origin
        for key in ("corner", "source"):
            if key not in table:
                _fail(key, "missing")
            if not isinstance(table[key], str) or not table[key].strip():
                _fail(key, "expected a non-empty string")
        self.corner = table["corner"]
        self.source = table["source"]
        self.vdd = _number(table, "vdd", "", positive=True)
        self.td = _number(table, "td", "", positive=True)
        self.capacitance = _number(table, "capacitance", "", positive=True)
        self.leakage = _number(table, "leakage", "")
        self.vfast = _number(table, "vfast", "", positive=True)
        self.preset_time_constant = _number(table, "preset_time_constant", "", positive=True)

        names = ("vhigh", "vlow", "vhigh_in", "vlow_in")
        group = _group(table, "thresholds", "", names)
        self.vhigh, self.vlow, self.vhigh_in, self.vlow_in = (
            _number(group, name, "thresholds.", positive=True) for name in names)
        if not self.vlow < self.vlow_in < self.vhigh_in < self.vhigh < self.vdd:
            _fail("thresholds", "must order as vlow < vlow_in < vhigh_in < vhigh < vdd")
        group = _group(table, "comparator_offset", "", ("above", "below"))
        self.offset_above = _number(group, "above", "comparator_offset.")
        self.offset_below = _number(group, "below", "comparator_offset.")

        self._load_line(table)
        self._load_pump(table)

        ratio = table.get("pump_ratio_3sigma", "missing")
        if ratio == "missing":
            _fail("pump_ratio_3sigma", "missing (null when the blocks bench gave none)")
        if ratio is None:
            self.pump_ratio_3sigma = None
        else:
            self.pump_ratio_3sigma = _number(table, "pump_ratio_3sigma", "", minimum=0.0)

        group = _group(table, "pfd", "", ("reset_delay", "dead_zone", "release_delay"))
        self.reset_delay = _number(group, "reset_delay", "pfd.", positive=True)
        self.release_delay = _number(group, "release_delay", "pfd.")
        self.dead_zone = _number(group, "dead_zone", "pfd.", minimum=0.0)
        self.injection = _number(table, "injection", "")

        group = _group(table, "selector", "", ("shift_to_delayed", "shift_to_clock", "sampler_offset"))
        self.shift_to_delayed = _number(group, "shift_to_delayed", "selector.")
        self.shift_to_clock = _number(group, "shift_to_clock", "selector.")
        self.sampler_offset = _number(group, "sampler_offset", "selector.")
        if abs(self.release_delay) >= self.td:
            _fail("pfd.release_delay", "as large as td")
        for name in ("shift_to_delayed", "shift_to_clock", "sampler_offset"):
            if abs(getattr(self, name)) > 0.25 * self.td:
                _fail("selector." + name, "larger than a quarter of td")

        names = ("line_white", "line_flicker", "pump_current", "reference")
        group = _group(table, "noise", "", names)
        self.line_white = _number(group, "line_white", "noise.", minimum=0.0)
        self.line_flicker = _number(group, "line_flicker", "noise.", minimum=0.0)
        self.pump_current = _number(group, "pump_current", "noise.", minimum=0.0)
        self.reference_jitter = _number(group, "reference", "noise.", minimum=0.0)

    @classmethod
    def load(cls, path):
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise ParameterError(f"{path}: cannot read the parameter table ({error.strerror})") from None
        try:
            table = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
        try:
            return cls(table, origin=str(path))
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def _load_line(self, table):
        if "line" not in table:
            _fail("line", "missing")
        sweeps = table["line"]
        if not isinstance(sweeps, list) or not sweeps:
            _fail("line", "expected a non-empty list of sweeps, one a clock frequency")
        self.line_clocks = []
        self.line_vctl = []
        self.line_delay = []
        for index, sweep in enumerate(sweeps):
            path = f"line[{index}]."
            if not isinstance(sweep, dict):
                _fail(f"line[{index}]", "expected an object")
            _no_strangers(sweep, ("clock_hz", "vctl", "delay"), path)
            clock = _number(sweep, "clock_hz", path, positive=True)
            if "vctl" not in sweep:
                _fail(path + "vctl", "missing")
            points = _numbers(sweep["vctl"], path + "vctl")
            _ascending(points, path + "vctl")
            if "delay" not in sweep:
                _fail(path + "delay", "missing")
            bands = sweep["delay"]
            if not isinstance(bands, list) or len(bands) != BANDS:
                _fail(path + "delay", f"expected {BANDS} lists, one a band")
            delay = np.empty((BANDS, len(points)))
            for band in range(BANDS):
                key = f"{path}delay[{band}]"
                delay[band] = _numbers(bands[band], key, len(points), allow_null=True)
                valid = delay[band][~np.isnan(delay[band])]
                if np.any(valid <= 0.0):
                    _fail(key, "delays must be above zero")
                if np.any(np.diff(valid) >= 0.0):
                    _fail(key, "delay must fall as vctl rises")
            # A band that passes the clock at fewer than two points simply serves no code at that clock.
            if not any(np.count_nonzero(~np.isnan(row)) >= 2 for row in delay):
                _fail(path + "delay", "no band passes the clock at two vctl points")
            self.line_clocks.append(clock)
            self.line_vctl.append(points)
            self.line_delay.append(delay)
        order = np.argsort(self.line_clocks)
        self.line_clocks = [self.line_clocks[i] for i in order]
        self.line_vctl = [self.line_vctl[i] for i in order]
        self.line_delay = [self.line_delay[i] for i in order]
        if np.any(np.diff(self.line_clocks) <= 0.0):
            _fail("line", "two sweeps at the same clock")

    def _load_pump(self, table):
        group = _group(table, "pump", "", ("vctl", "up", "down"))
        if "vctl" not in group:
            _fail("pump.vctl", "missing")
        points = _numbers(group["vctl"], "pump.vctl")
        _ascending(points, "pump.vctl")
        self.pump_vctl = points
        self.pump_up = np.empty((BANDS * TRIMS, len(points)))
        self.pump_down = np.empty((BANDS * TRIMS, len(points)))
        for name, target in (("up", self.pump_up), ("down", self.pump_down)):
            if name not in group:
                _fail("pump." + name, "missing")
            currents = group[name]
            if not isinstance(currents, dict):
                _fail("pump." + name, "expected an object keyed \"band,trim\"")
            expected = {f"{band},{trim}" for band in range(BANDS) for trim in range(TRIMS)}
            for key in currents:
                if key not in expected:
                    _fail(f"pump.{name}.{key}",
                          f"unknown key, expected \"band,trim\" with band 0 to {BANDS - 1} and trim 0 to {TRIMS - 1}")
            for band in range(BANDS):
                for trim in range(TRIMS):
                    key = f"{band},{trim}"
                    if key not in currents:
                        _fail(f"pump.{name}.{key}", "missing")
                    values = _numbers(currents[key], f"pump.{name}.{key}", len(points))
                    if np.any(values < 0.0):
                        _fail(f"pump.{name}.{key}", "currents must not be negative")
                    target[band * TRIMS + trim] = values

    def line_at(self, clock_hz):
        """Delay table of the four bands at one clock, on a shared vctl grid."""
        clocks = self.line_clocks
        if len(clocks) == 1:
            return self.line_vctl[0].copy(), self.line_delay[0].copy()
        if clock_hz < clocks[0] * (1.0 - 1e-9) or clock_hz > clocks[-1] * (1.0 + 1e-9):
            raise ModelError(f"clock {clock_hz / 1e9:.4g} GHz lies outside the line table's "
                             f"{clocks[0] / 1e9:.4g} to {clocks[-1] / 1e9:.4g} GHz")
        # A clock of the table takes its own sweep, since a null of the neighbouring clock times a weight of
        # zero would still be null.
        for index, clock in enumerate(clocks):
            if abs(clock_hz - clock) <= clock * 1e-9:
                return self.line_vctl[index].copy(), self.line_delay[index].copy()
        upper = int(np.searchsorted(clocks, clock_hz))
        upper = min(max(upper, 1), len(clocks) - 1)
        lower = upper - 1
        weight = (clock_hz - clocks[lower]) / (clocks[upper] - clocks[lower])
        weight = min(max(weight, 0.0), 1.0)
        grid = np.union1d(self.line_vctl[lower], self.line_vctl[upper])
        delay = np.empty((BANDS, len(grid)))
        for band in range(BANDS):
            low = _interpolate_nan(grid, self.line_vctl[lower], self.line_delay[lower][band])
            high = _interpolate_nan(grid, self.line_vctl[upper], self.line_delay[upper][band])
            delay[band] = (1.0 - weight) * low + weight * high
        return grid, delay

    def pump_currents(self, band, trim, vctl):
        row = band * TRIMS + trim
        up = np.interp(vctl, self.pump_vctl, self.pump_up[row])
        down = np.interp(vctl, self.pump_vctl, self.pump_down[row])
        return up, down


def _interpolate_nan(x, points, values):
    """Linear interpolation that gives NaN wherever a neighbouring point is null, held at the ends."""
    result = np.interp(x, points, values)
    index = np.clip(np.searchsorted(points, x), 1, len(points) - 1)
    near = np.isnan(values[index]) | np.isnan(values[index - 1])
    exact = np.isclose(x, points[index]) | np.isclose(x, points[index - 1])
    result[near & ~exact] = np.nan
    return result
