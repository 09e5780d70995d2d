import math

import numpy as np
from numba import njit

from .modulator import SEL, modulator_step
from .parameters import TRIMS

# float state
VCTL = 0
UP_SINCE = 1
DOWN_SINCE = 2
UP_START = 3
DOWN_START = 4
UP_END = 5
DOWN_END = 6
RESET_END = 7
PENDING = 8
PENDING_SLOTS = 16
FLICKER = PENDING + PENDING_SLOTS
FLICKER_SECTIONS = 18
FLOAT_STATE = FLICKER + FLICKER_SECTIONS

# integer state
PFD_STATE = 0
HOLD = 1
SEL_RETIMED = 2
SEL_LAST = 3
UP_ON = 4
DOWN_ON = 5
LOST_EDGES = 6
INTEGER_STATE = 7

IDLE = 0
UP = 1
DOWN = 2
RESET = 3

RUNNING = 0
HELD = 1
RELEASING = 2

# configuration
PERIOD = 0
TD = 1
CAPACITANCE = 2
LEAKAGE = 3
VFAST = 4
PRESET_TAU = 5
RESET_DELAY = 6
DEAD_ZONE = 7
INJECTION = 8
SHIFT_TO_DELAYED = 9
SHIFT_TO_CLOCK = 10
VDD = 11
GUARD = 12
LINE_WHITE = 13
REFERENCE = 14
PUMP_NOISE = 15
UP_SCALE = 16
RELEASE_DELAY = 17
FLICKER_POLE = 18
FLICKER_SIGMA = FLICKER_POLE + FLICKER_SECTIONS
CONFIGURATION = FLICKER_SIGMA + FLICKER_SECTIONS

# noise columns
NOISE_WHITE = 0
NOISE_REFERENCE = 1
NOISE_PUMP = 2
NOISE_FLICKER = 3
NOISE_COLUMNS = NOISE_FLICKER + FLICKER_SECTIONS


@njit(cache=False)
def interpolate(points, values, x):
    """Linear between points, held at the ends, NaN inside a segment with a null end."""
    count = points.shape[0]
    if x <= points[0]:
        return values[0]
    if x >= points[count - 1]:
        return values[count - 1]
    low = 0
    high = count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle] <= x:
            low = middle
        else:
            high = middle
    if x == points[low]:
        return values[low]
    weight = (x - points[low]) / (points[high] - points[low])
    return values[low] + weight * (values[high] - values[low])


@njit(cache=False)
def _retire(sf, si, until, up_current, down_current, dead_zone):
    """Charge of the pulses up to a time, ending those whose reset has passed."""
    charge = 0.0
    on_time = 0.0
    if si[UP_ON] == 1:
        end = min(until, sf[UP_END])
        charge += up_current * (end - sf[UP_SINCE])
        on_time += end - sf[UP_SINCE]
        sf[UP_SINCE] = end
        if sf[UP_END] <= until:
            si[UP_ON] = 0
            charge -= up_current * min(sf[UP_END] - sf[UP_START], dead_zone)
    if si[DOWN_ON] == 1:
        end = min(until, sf[DOWN_END])
        charge -= down_current * (end - sf[DOWN_SINCE])
        on_time += end - sf[DOWN_SINCE]
        sf[DOWN_SINCE] = end
        if sf[DOWN_END] <= until:
            si[DOWN_ON] = 0
            charge += down_current * min(sf[DOWN_END] - sf[DOWN_START], dead_zone)
    return charge, on_time


@njit(cache=False)
def _edge(sf, si, time, is_reference, reset_delay):
    """Three-state PFD: the first edge opens its pulse, the other edge starts the reset."""
    state = si[PFD_STATE]
    if state == RESET:
        si[LOST_EDGES] += 1
        return 0
    if state == IDLE:
        if is_reference:
            si[PFD_STATE] = UP
            si[UP_ON] = 1
            sf[UP_SINCE] = time
            sf[UP_START] = time
            sf[UP_END] = np.inf
        else:
            si[PFD_STATE] = DOWN
            si[DOWN_ON] = 1
            sf[DOWN_SINCE] = time
            sf[DOWN_START] = time
            sf[DOWN_END] = np.inf
        return 0
    if (state == UP and is_reference) or (state == DOWN and not is_reference):
        return 0
    if is_reference:
        si[UP_ON] = 1
        sf[UP_SINCE] = time
        sf[UP_START] = time
    else:
        si[DOWN_ON] = 1
        sf[DOWN_SINCE] = time
        sf[DOWN_START] = time
    sf[UP_END] = time + reset_delay
    sf[DOWN_END] = time + reset_delay
    sf[RESET_END] = time + reset_delay
    si[PFD_STATE] = RESET
    return 1


@njit(cache=False)
def line_delay(line_grid, line_table, band, vctl):
    return interpolate(line_grid, line_table[band], vctl)


@njit(cache=False)
def clock_cycle(sf, si, cf, line_grid, line_table, pump_grid, pump_up, pump_down,
                sel_in, pump_enable, preset, pfd_reset, band, trim, noise, row, noisy):
    """One clock cycle, from the window before this clock edge to the window before the next."""
    period = cf[PERIOD]
    guard = cf[GUARD]
    window_end = period - guard
    reset_delay = cf[RESET_DELAY]
    dead_zone = cf[DEAD_ZONE]
    vctl = sf[VCTL]
    pump_row = band * TRIMS + trim
    up_current = interpolate(pump_grid, pump_up[pump_row], vctl) * cf[UP_SCALE]
    down_current = interpolate(pump_grid, pump_down[pump_row], vctl)

    # reference edge
    sel = si[SEL_RETIMED]
    reference = sel * cf[TD]
    if sel != si[SEL_LAST]:
        reference += cf[SHIFT_TO_DELAYED] if sel == 1 else cf[SHIFT_TO_CLOCK]
    si[SEL_LAST] = sel
    si[SEL_RETIMED] = sel_in

    # strobe edge
    delay = line_delay(line_grid, line_table, band, vctl)
    if noisy:
        reference += cf[REFERENCE] * noise[row, NOISE_REFERENCE]
        flicker = 0.0
        for section in range(FLICKER_SECTIONS):
            pole = cf[FLICKER_POLE + section]
            sf[FLICKER + section] = pole * sf[FLICKER + section] + math.sqrt(1.0 - pole * pole) \
                * cf[FLICKER_SIGMA + section] * noise[row, NOISE_FLICKER + section]
            flicker += sf[FLICKER + section]
        delay += cf[LINE_WHITE] * noise[row, NOISE_WHITE] + flicker
    if not math.isnan(delay):
        for slot in range(PENDING_SLOTS):
            if math.isnan(sf[PENDING + slot]):
                sf[PENDING + slot] = delay
                break

    # reset and release
    release = -np.inf
    if pfd_reset == 1:
        si[HOLD] = HELD
    elif si[HOLD] == HELD:
        si[HOLD] = RELEASING
    if si[HOLD] == RELEASING:
        release = cf[TD] + cf[RELEASE_DELAY]
    if si[HOLD] == HELD:
        si[PFD_STATE] = IDLE
        si[UP_ON] = 0
        si[DOWN_ON] = 0

    # edges in arrival order
    times = np.empty(PENDING_SLOTS + 1)
    kinds = np.empty(PENDING_SLOTS + 1, dtype=np.int64)
    times[0] = reference
    kinds[0] = -1
    count = 1
    for slot in range(PENDING_SLOTS):
        time = sf[PENDING + slot]
        if not math.isnan(time) and time < window_end:
            times[count] = time
            kinds[count] = slot
            count += 1
    for index in range(1, count):
        time = times[index]
        kind = kinds[index]
        place = index - 1
        while place >= 0 and times[place] > time:
            times[place + 1] = times[place]
            kinds[place + 1] = kinds[place]
            place -= 1
        times[place + 1] = time
        kinds[place + 1] = kind

    charge = 0.0
    on_time = 0.0
    resets = 0
    for index in range(count):
        time = times[index]
        kind = kinds[index]
        if kind >= 0:
            sf[PENDING + kind] = np.nan
        if si[HOLD] == HELD or time < release:
            continue
        part, on = _retire(sf, si, time, up_current, down_current, dead_zone)
        charge += part
        on_time += on
        if si[PFD_STATE] == RESET and sf[RESET_END] <= time:
            si[PFD_STATE] = IDLE
        resets += _edge(sf, si, time, kind < 0, reset_delay)
    part, on = _retire(sf, si, window_end, up_current, down_current, dead_zone)
    charge += part
    on_time += on
    if si[PFD_STATE] == RESET and sf[RESET_END] <= window_end:
        si[PFD_STATE] = IDLE
    if si[HOLD] == RELEASING:
        si[HOLD] = RUNNING

    # control voltage
    if pump_enable == 1:
        charge += resets * cf[INJECTION]
        if noisy and on_time > 0.0:
            charge += math.sqrt(0.5 * cf[PUMP_NOISE] * on_time) * noise[row, NOISE_PUMP]
    else:
        charge = 0.0
    vctl += (charge - cf[LEAKAGE] * period) / cf[CAPACITANCE]
    if preset == 1:
        vctl = cf[VFAST] + (vctl - cf[VFAST]) * math.exp(-period / cf[PRESET_TAU])
    vctl = min(max(vctl, 0.0), cf[VDD])
    sf[VCTL] = vctl

    # next clock edge becomes time zero
    for slot in range(PENDING_SLOTS):
        sf[PENDING + slot] -= period
    for index in (UP_SINCE, DOWN_SINCE, UP_START, DOWN_START, UP_END, DOWN_END, RESET_END):
        sf[index] -= period
    return delay


@njit(cache=False)
def run_held(sf, si, cf, line_grid, line_table, pump_grid, pump_up, pump_down,
             sel_in, pump_enable, preset, pfd_reset, band, trim, noise, noisy, cycles, record):
    for cycle in range(cycles):
        record[cycle] = clock_cycle(sf, si, cf, line_grid, line_table, pump_grid, pump_up, pump_down,
                                    sel_in, pump_enable, preset, pfd_reset, band, trim,
                                    noise, cycle, noisy)


@njit(cache=False)
def run_modulated(sf, si, cf, line_grid, line_table, pump_grid, pump_up, pump_down,
                  modulator, code, pump_enable, band, trim, noise, noisy, modulator_cycles, record,
                  sels):
    """The loop with its modulator, one clk4 edge every four clock cycles, from its present state."""
    for step in range(modulator_cycles):
        modulator_step(modulator, code)
        sel = modulator[SEL]
        sels[step] = sel
        for cycle in range(4):
            row = step * 4 + cycle
            record[row] = clock_cycle(sf, si, cf, line_grid, line_table, pump_grid, pump_up, pump_down,
                                      sel, pump_enable, 0, 0, band, trim, noise, row, noisy)


@njit(cache=False)
def fill_pending(sf, delay, period, guard):
    """Edges still in the line when a run starts in lock: one for each earlier clock not yet arrived."""
    for slot in range(PENDING_SLOTS):
        sf[PENDING + slot] = np.nan
    slot = 0
    back = 1
    while delay - back * period >= -guard and slot < PENDING_SLOTS:
        sf[PENDING + slot] = delay - back * period
        slot += 1
        back += 1
