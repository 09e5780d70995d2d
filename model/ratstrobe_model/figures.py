import math

import numpy as np

from . import kernel as k
from .loop import Loop, configuration
from .modulator import Modulator
from .parameters import BANDS, TRIM_START, ModelError


class CalibrationFailure(ModelError):
    """The trim step saw no crossing of early, as the logic's calibration would fail."""


CLOCKS_HZ = (1.6e9, 2.0e9, 2.4e9)
TABLE_CODES = (0, 32, 63)
# The logic's trim step (rtl/calibration.sv): it starts at trim 9, times both steps in clk4 cycles for
# at most 2048 cycles each, and counts the bounds at or below their sum. Each bound is the target sum
# times the geometric mean of two neighbouring trims' nominal currents over trim 9's, in thousandths.
TARGET_SETTLE_SUM = 158
STEP_CYCLES = 2048
SYNCHRONISER_CYCLES = 2
TRIM_RATIOS = (477, 522, 568, 619, 681, 746, 811, 876, 953, 1044, 1135, 1239, 1362, 1492, 1622)
TRIM_BOUNDS = tuple((TARGET_SETTLE_SUM * ratio + 500) // 1000 for ratio in TRIM_RATIOS)
WARM_CYCLES = 8000
SETTLE_CYCLES = 6000
AVERAGE_CYCLES = 8192
RELOCK_ERROR = 20e-12
RELOCK_WITHIN = 2e-12
RELOCK_MEAN_CYCLES = 32
RELOCK_RUN = 4e-6
RELOCK_HOLD = 0.5e-6


def worst(values, largest=True):
    """Index and value of the greatest (or least) of a list, which must hold only numbers."""
    values = [float(value) for value in values]
    if not values:
        raise ModelError("no values to pick the worst of")
    if any(math.isnan(value) for value in values):
        raise ModelError("a value to pick the worst of is not a number")
    index = max(range(len(values)), key=lambda i: values[i] if largest else -values[i])
    return index, values[index]


def target(clock_hz, td, code):
    return 1.0 / clock_hz + code / 64.0 * td


def lock_vctl(loop, band, delay):
    """vctl at which a band's noiseless delay equals a value, or None outside what it passes."""
    grid = loop.line_grid
    curve = loop.line_table[band]
    passed = ~np.isnan(curve)
    for index in range(len(grid) - 1):
        if not (passed[index] and passed[index + 1]):
            continue
        if curve[index] >= delay >= curve[index + 1]:
            span = curve[index] - curve[index + 1]
            weight = 0.0 if span == 0.0 else (curve[index] - delay) / span
            return grid[index] + weight * (grid[index + 1] - grid[index])
    return None


def line_gain(loop, band, vctl, step=1e-3):
    table = loop.line_table
    low = k.line_delay(loop.line_grid, table, band, vctl - step)
    high = k.line_delay(loop.line_grid, table, band, vctl + step)
    return (low - high) / (2.0 * step)


def accepted_bands(parameters, loop):
    """Bands in which codes 0 and 63 lock with neither comparator firing on the acceptance thresholds."""
    p = parameters
    bands = []
    for band in range(BANDS):
        fast = lock_vctl(loop, band, target(loop.clock_hz, p.td, 0))
        slow = lock_vctl(loop, band, target(loop.clock_hz, p.td, 63))
        if fast is None or slow is None:
            continue
        if fast <= p.vhigh_in + p.offset_above and slow >= p.vlow_in + p.offset_below:
            bands.append(band)
    if not bands:
        raise ModelError(f"no band holds codes 0 to 63 inside the acceptance thresholds at "
                         f"{loop.clock_hz / 1e9:.4g} GHz")
    return bands


def run(loop, modulator, code, cycles, pump_enable=1):
    """Runs whole modulator cycles and gives the strobe delay of every clock cycle."""
    steps = -(-cycles // 4)
    record = np.empty(steps * 4)
    sels = np.empty(steps, dtype=np.int64)
    p = loop.parameters
    k.run_modulated(loop.sf, loop.si, loop.cf, loop.line_grid, loop.line_table, p.pump_vctl, p.pump_up,
                    p.pump_down, modulator.state, int(code), int(pump_enable), loop.band, loop.trim,
                    loop.noise_rows(steps * 4), loop._noisy, steps, record, sels)
    if np.any(np.isnan(record)):
        raise ModelError(f"band {loop.band} lost the clock at {loop.clock_hz / 1e9:.4g} GHz, code {code}")
    return record


def locked_loop(parameters, clock_hz, band, trim, code, up_scale=1.0):
    loop = Loop(parameters, clock_hz=clock_hz, seed=1, noise=False)
    loop.up_scale = up_scale
    loop.clock_hz = clock_hz
    vctl = lock_vctl(loop, band, target(clock_hz, parameters.td, code))
    if vctl is None:
        raise ModelError(f"band {band} cannot reach code {code} at {clock_hz / 1e9:.4g} GHz")
    loop.start_locked(vctl, band, trim)
    modulator = Modulator()
    run(loop, modulator, code, WARM_CYCLES)
    return loop, modulator


def step_count(record, early_wanted, threshold):
    """clk4 cycles from a code step to the synchronised crossing of early, or None without one."""
    early = record < threshold
    crossed = np.nonzero(early == early_wanted)[0]
    if crossed.size == 0:
        return None
    return int(crossed[0]) // 4 + 1 + SYNCHRONISER_CYCLES


def calibration_trim(parameters, clock_hz, band):
    """Trim from the sum of the half-settling times of code steps 63 to 0 and 0 to 63, as the logic picks it."""
    p = parameters
    loop, modulator = locked_loop(p, clock_hz, band, TRIM_START, 63)
    threshold = loop.period + p.td / 2.0 + p.sampler_offset
    counts = []
    for code, early_wanted in ((0, True), (63, False)):
        record = run(loop, modulator, code, STEP_CYCLES * 4)
        count = step_count(record, early_wanted, threshold)
        if count is None:
            raise CalibrationFailure(f"calibration fails: early never crossed in a code step to {code} at band {band}, "
                             f"{clock_hz / 1e9:.4g} GHz")
        counts.append(count)
    return trim_for_sum(sum(counts)), counts


def trim_for_sum(total):
    """Trim the logic picks for a sum of half-settling times measured at the start trim."""
    return sum(total >= bound for bound in TRIM_BOUNDS)


def loop_gain(parameters, loop, band, trim, code):
    """Decay a cycle from Icp*K/C at a code's lock point, with the pump's up and down weighted by sel."""
    p = parameters
    vctl = lock_vctl(loop, band, target(loop.clock_hz, p.td, code))
    if vctl is None:
        raise ModelError(f"band {band} cannot reach code {code} at {loop.clock_hz / 1e9:.4g} GHz")
    up, down = p.pump_currents(band, trim, vctl)
    share = code / 64.0
    current = up * (1.0 - share) + down * share
    gain = line_gain(loop, band, vctl)
    return current * gain / p.capacitance, vctl, gain, current


def calibration(parameters, clock_hz):
    loop = Loop(parameters, clock_hz=clock_hz, seed=1, noise=False)
    bands = accepted_bands(parameters, loop)
    trim, _ = calibration_trim(parameters, clock_hz, bands[0])
    return bands[0], trim


def bandwidth_table(parameters):
    rows = []
    for clock in CLOCKS_HZ:
        loop = Loop(parameters, clock_hz=clock, seed=1, noise=False)
        for band in accepted_bands(parameters, loop):
            trim, _ = calibration_trim(parameters, clock, band)
            for code in TABLE_CODES:
                decay, vctl, gain, current = loop_gain(parameters, loop, band, trim, code)
                rows.append({"clock_hz": clock, "band": band, "trim": trim, "code": code, "vctl": vctl,
                             "gain": gain, "current": current, "decay": decay,
                             "bandwidth_hz": decay * clock / (2.0 * math.pi)})
    return rows


def decay(parameters, clock_hz, band, trim, code, error, cycles):
    """Per-cycle decay rate of a phase error after a standby exit, fitted as the loop bench fits it."""
    return decay_per_cycle(decay_errors(parameters, clock_hz, band, trim, code, error, cycles))


def decay_errors(parameters, clock_hz, band, trim, code, error, cycles):
    """Placement error of each strobe after a standby exit with the strobe moved by an error."""
    p = parameters
    loop, modulator = locked_loop(p, clock_hz, band, trim, code)
    aim = target(clock_hz, p.td, code)
    start = lock_vctl(loop, band, aim + error)
    if start is None:
        raise ModelError(f"band {band} cannot start {error * 1e12:.1f} ps from code {code}")
    loop.vctl = start
    record = run(loop, modulator, code, cycles)[:cycles]
    return record - aim


def decay_per_cycle(errors):
    """1 - exp(slope) of a straight-line fit of log|error| against cycles, zeros left out."""
    cycles = np.arange(len(errors), dtype=float)
    errors = np.asarray(errors, dtype=float)
    if np.any(~np.isfinite(errors)):
        raise ModelError("an error to fit is not a number")
    kept = errors != 0.0
    if np.count_nonzero(kept) < 3:
        raise ModelError("too few cycles to fit a decay")
    x = cycles[kept]
    y = np.log(np.abs(errors[kept]))
    count = len(x)
    slope = (count * np.sum(x * y) - np.sum(x) * np.sum(y)) / (count * np.sum(x * x) - np.sum(x) ** 2)
    return 1.0 - math.exp(slope)


def code_sweep(parameters, clock_hz, band, trim, up_scale=1.0):
    """Mean and rms of the strobe delay at every code, visited 0 to 63 in order without a reset."""
    loop, modulator = locked_loop(parameters, clock_hz, band, trim, 0, up_scale)
    means = np.empty(64)
    spreads = np.empty(64)
    for code in range(64):
        run(loop, modulator, code, SETTLE_CYCLES)
        record = run(loop, modulator, code, AVERAGE_CYCLES)
        means[code] = record.mean()
        spreads[code] = record.std()
    return means, spreads


def end_point_inl(means):
    codes = np.arange(len(means))
    line = means[0] + (means[-1] - means[0]) * codes / (len(means) - 1)
    return np.abs(means - line).max()


def inl(parameters, clock_hz=2.0e9):
    # Where the trim step fails, the logic flags it and leaves the band its search took and the start trim, at
    # which the DLL still runs under a band override, so the INL is taken there.
    failure = ""
    try:
        band, trim = calibration(parameters, clock_hz)
    except CalibrationFailure as error:
        loop = Loop(parameters, clock_hz=clock_hz, seed=1, noise=False)
        band, trim, failure = accepted_bands(parameters, loop)[0], TRIM_START, str(error)
    # The up current is scaled by 1 + ratio and divided by it, which for a small ratio is 1 - ratio, and keeps
    # both currents positive when a pump with its servo open is far from balance.
    scales = [1.0]
    if parameters.pump_ratio_3sigma is not None:
        scales += [1.0 + parameters.pump_ratio_3sigma, 1.0 / (1.0 + parameters.pump_ratio_3sigma)]
    values = []
    for scale in scales:
        means, _ = code_sweep(parameters, clock_hz, band, trim, scale)
        values.append(end_point_inl(means))
    index, value = worst(values)
    return {"inl": value, "nominal": values[0], "up_scale": scales[index], "band": band, "trim": trim,
            "calibration": failure}


def pattern_jitter(parameters, clock_hz=1.6e9):
    band, trim = calibration(parameters, clock_hz)
    _, spreads = code_sweep(parameters, clock_hz, band, trim)
    code, value = worst(spreads)
    return {"jitter": value, "code": code, "band": band, "trim": trim}


def transfer_power(decay, frequencies, clock_hz):
    """|H|^2 of the line's noise (high-passed), and of noise entering at the detector (low-passed)."""
    z = np.exp(2j * math.pi * frequencies / clock_hz)
    line = np.abs((z - 1.0) / (z - 1.0 + decay)) ** 2
    detector = np.abs(decay / (z - 1.0 + decay)) ** 2
    return line, detector


def random_jitter(parameters, clock_hz=1.6e9, low_hz=10e3, high_hz=800e6, points=4000):
    """Estimate from the noise parameters through the first-order loop, not a noise simulation."""
    p = parameters
    high_hz = min(high_hz, clock_hz / 2.0)
    band, trim = calibration(p, clock_hz)
    loop = Loop(p, clock_hz=clock_hz, seed=1, noise=False)
    frequencies = np.geomspace(low_hz, high_hz, points)
    values = []
    for code in TABLE_CODES:
        decay, vctl, gain, current = loop_gain(p, loop, band, trim, code)
        line, detector = transfer_power(decay, frequencies, clock_hz)
        share = code / 64.0
        on_time = 2.0 * share * (1.0 - share) * p.td + 2.0 * p.reset_delay
        charge_variance = 0.5 * p.pump_current * on_time
        # A per-cycle variance s^2 is a one-sided PSD of 2 s^2 / Fclk below Fclk/2.
        line_psd = 2.0 * p.line_white**2 / clock_hz + p.line_flicker / frequencies
        reference_psd = 2.0 * p.reference_jitter**2 / clock_hz
        pump_psd = 2.0 * charge_variance / clock_hz * (gain / p.capacitance / decay) ** 2
        total = line * line_psd + detector * (reference_psd + pump_psd)
        values.append(math.sqrt(np.trapezoid(total, frequencies)))
    index, value = worst(values)
    return {"jitter": value, "code": TABLE_CODES[index], "band": band, "trim": trim}


def relock(parameters, clocks=CLOCKS_HZ, codes=range(64), errors=(RELOCK_ERROR, -RELOCK_ERROR)):
    """Longest time from a standby exit with a phase error to a mean error that stays within 2 ps."""
    p = parameters
    results = []
    for clock in clocks:
        band, trim = calibration(p, clock)
        for code in codes:
            loop, modulator = locked_loop(p, clock, band, trim, code)
            aim = target(clock, p.td, code)
            saved = (loop.sf.copy(), loop.si.copy(), modulator.state.copy())
            for error in errors:
                loop.sf[:], loop.si[:], modulator.state[:] = (array.copy() for array in saved)
                start = lock_vctl(loop, band, aim + error)
                if start is None:
                    raise ModelError(f"band {band} cannot start {error * 1e12:.1f} ps from code {code}")
                loop.vctl = start
                cycles = int(RELOCK_RUN * clock)
                record = run(loop, modulator, code, cycles)[:cycles]
                time = relock_time(record - aim, loop.period)
                if time is None:
                    raise ModelError(f"no relock within {RELOCK_RUN * 1e9:.0f} ns at "
                                     f"{clock / 1e9:.4g} GHz, code {code}, {error * 1e12:+.0f} ps")
                results.append((time, clock, code, error))
    index, _ = worst([result[0] for result in results])
    time, clock, code, error = results[index]
    return {"relock": time, "clock_hz": clock, "code": code, "error": error}


def relock_time(errors, period, window=RELOCK_MEAN_CYCLES, within=RELOCK_WITHIN, hold=RELOCK_HOLD):
    """Time after which the mean of the last few errors stays within a bound, None if not held long enough."""
    errors = np.asarray(errors, dtype=float)
    if np.any(~np.isfinite(errors)):
        raise ModelError("an error to judge a relock by is not a number")
    if errors.size < window:
        raise ModelError("too few cycles to judge a relock")
    sums = np.cumsum(np.concatenate(([0.0], errors)))
    means = (sums[window:] - sums[:-window]) / window
    outside = np.nonzero(np.abs(means) > within)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if settled >= len(means) or (len(means) - settled) * period < hold:
        return None
    return (settled + window) * period
