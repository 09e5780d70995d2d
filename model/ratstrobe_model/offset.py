import copy
import math

import numpy as np

from . import figures
from .parameters import BANDS, TRIMS, ModelError

# Whole patterns of the modulator, so that its ripple leaves the mean
AVERAGE_CYCLES = 8192
# Time constants of the loop's decay run before the mean is taken, from the lock point of the line table
SETTLE_CONSTANTS = 12.0


def with_pump(parameters, band, trim, pump_band, pump_trim, up_scale=1.0):
    """A copy of a table whose pump at one band and trim carries the currents of another setting, its up
    current scaled."""
    if not (math.isfinite(up_scale) and up_scale > 0.0):
        raise ModelError(f"up scale {up_scale!r} is not a positive number")
    for name, value, top in (("band", band, BANDS - 1), ("trim", trim, TRIMS - 1),
                             ("pump band", pump_band, BANDS - 1), ("pump trim", pump_trim, TRIMS - 1)):
        if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
            raise ModelError(f"{name} {value!r} lies outside 0 to {top}")
    changed = copy.copy(parameters)
    changed.pump_up = parameters.pump_up.copy()
    changed.pump_down = parameters.pump_down.copy()
    changed.pump_up[band * TRIMS + trim] = parameters.pump_up[pump_band * TRIMS + pump_trim] * up_scale
    changed.pump_down[band * TRIMS + trim] = parameters.pump_down[pump_band * TRIMS + pump_trim]
    return changed


def with_terms(parameters, injection=True, leakage=True, ratio=True):
    """A copy of a table with some of the terms that set the settled point taken out."""
    changed = copy.copy(parameters)
    if not injection:
        changed.injection = 0.0
    if not leakage:
        changed.leakage = 0.0
    if not ratio:
        middle = 0.5 * (parameters.pump_up + parameters.pump_down)
        changed.pump_up = middle.copy()
        changed.pump_down = middle.copy()
    return changed


def settled_offset(parameters, clock_hz, band, trim, code):
    """Mean placement error of the loop once its start has decayed, over whole modulator patterns."""
    loop, modulator = figures.locked_loop(parameters, clock_hz, band, trim, code)
    decay, _, _, _ = figures.loop_gain(parameters, loop, band, trim, code)
    if not decay > 0.0:
        raise ModelError(f"the loop does not decay at band {band}, trim {trim} ({decay:.4g} a cycle)")
    more = math.ceil(SETTLE_CONSTANTS / decay) - figures.WARM_CYCLES
    if more > 0:
        figures.run(loop, modulator, code, more)
    record = figures.run(loop, modulator, code, AVERAGE_CYCLES)
    return float(np.mean(record)) - figures.target(clock_hz, parameters.td, code)


def offset(parameters, clock_hz, band, trim, code, pump_band=None, pump_trim=None, up_scale=1.0, path=0.0):
    """The loop's settled offset and its parts: the pump's charge a cycle, the leakage out of vctl, the pump's
    up/down ratio, each alone, and the selector's path offset, which moves the placement by itself."""
    if not math.isfinite(path):
        raise ModelError(f"path offset {path!r} is not a number")
    pump_band = band if pump_band is None else pump_band
    pump_trim = trim if pump_trim is None else pump_trim
    p = with_pump(parameters, band, trim, pump_band, pump_trim, up_scale)
    loop = figures.Loop(p, clock_hz=clock_hz, noise=False)
    _, vctl, _, current = figures.loop_gain(p, loop, band, trim, code)
    parts = {
        "injection": settled_offset(with_terms(p, leakage=False, ratio=False), clock_hz, band, trim, code),
        "leakage": settled_offset(with_terms(p, injection=False, ratio=False), clock_hz, band, trim, code),
        "ratio": settled_offset(with_terms(p, injection=False, leakage=False), clock_hz, band, trim, code),
    }
    loop_offset = settled_offset(p, clock_hz, band, trim, code)
    return {"offset": loop_offset + path, "loop": loop_offset, "path": path, "parts": parts, "vctl": vctl,
            "current": current, "pump_band": pump_band, "pump_trim": pump_trim}
