import math

import numpy as np

from . import kernel as k
from .parameters import BANDS, TRIM_START, TRIMS, ModelError, Parameters

FLICKER_LOW_HZ = 1.0e3
FLICKER_PER_DECADE = 3


def flicker_sections(parameters, clock_hz):
    """Poles and sigmas of the first-order sections whose sum has a one-sided PSD of line_flicker / f."""
    spacing = math.log(10.0) / FLICKER_PER_DECADE
    poles = np.zeros(k.FLICKER_SECTIONS)
    sigmas = np.zeros(k.FLICKER_SECTIONS)
    for section in range(k.FLICKER_SECTIONS):
        corner = FLICKER_LOW_HZ * math.exp(section * spacing)
        if corner >= clock_hz / 2.0:
            break
        poles[section] = math.exp(-2.0 * math.pi * corner / clock_hz)
        sigmas[section] = math.sqrt(parameters.line_flicker * spacing)
    return poles, sigmas


def configuration(parameters, clock_hz, up_scale=1.0):
    p = parameters
    cf = np.zeros(k.CONFIGURATION)
    cf[k.PERIOD] = 1.0 / clock_hz
    cf[k.TD] = p.td
    cf[k.CAPACITANCE] = p.capacitance
    cf[k.LEAKAGE] = p.leakage
    cf[k.VFAST] = p.vfast
    cf[k.PRESET_TAU] = p.preset_time_constant
    cf[k.RESET_DELAY] = p.reset_delay
    cf[k.DEAD_ZONE] = p.dead_zone
    cf[k.INJECTION] = p.injection
    cf[k.SHIFT_TO_DELAYED] = p.shift_to_delayed
    cf[k.SHIFT_TO_CLOCK] = p.shift_to_clock
    cf[k.VDD] = p.vdd
    # The window of each cycle starts this far before its clock edge, so that a reference edge moved
    # early by a select shift or by jitter still falls after every feedback edge handled before it.
    cf[k.GUARD] = 5e-12 + abs(p.shift_to_delayed) + abs(p.shift_to_clock) + 8.0 * p.reference_jitter
    cf[k.LINE_WHITE] = p.line_white
    cf[k.REFERENCE] = p.reference_jitter
    cf[k.PUMP_NOISE] = p.pump_current
    cf[k.UP_SCALE] = up_scale
    cf[k.RELEASE_DELAY] = p.release_delay
    poles, sigmas = flicker_sections(p, clock_hz)
    cf[k.FLICKER_POLE:k.FLICKER_POLE + k.FLICKER_SECTIONS] = poles
    cf[k.FLICKER_SIGMA:k.FLICKER_SIGMA + k.FLICKER_SECTIONS] = sigmas
    return cf


def noisy(parameters):
    p = parameters
    return p.line_white > 0.0 or p.line_flicker > 0.0 or p.pump_current > 0.0 or p.reference_jitter > 0.0


class Loop:
    """The DLL one clock cycle a step, driven by the logic's outputs once a modulator cycle."""

    def __init__(self, parameters, clock_hz=2.0e9, seed=1, noise=True):
        if not isinstance(parameters, Parameters):
            raise TypeError("Loop needs a Parameters object")
        self.parameters = parameters
        self._noisy = bool(noise) and noisy(parameters)
        self._random = np.random.Generator(np.random.PCG64(seed))
        self.sf = np.zeros(k.FLOAT_STATE)
        self.si = np.zeros(k.INTEGER_STATE, dtype=np.int64)
        self.sf[k.PENDING:k.PENDING + k.PENDING_SLOTS] = np.nan
        self.sf[k.VCTL] = parameters.vfast
        self.si[k.HOLD] = k.HELD
        self.band = 0
        self.trim = TRIM_START
        self.up_scale = 1.0
        self._empty_noise = np.zeros((0, 0))
        self._record = np.zeros(4)
        self.clock_hz = clock_hz

    @property
    def clock_hz(self):
        return self._clock_hz

    @clock_hz.setter
    def clock_hz(self, value):
        value = float(value)
        if not value > 0.0:
            raise ValueError(f"clock {value} Hz")
        self._clock_hz = value
        self.line_grid, self.line_table = self.parameters.line_at(value)
        self.cf = configuration(self.parameters, value, self.up_scale)

    @property
    def period(self):
        return 1.0 / self._clock_hz

    @property
    def vctl(self):
        return float(self.sf[k.VCTL])

    @vctl.setter
    def vctl(self, value):
        self.sf[k.VCTL] = float(value)

    @property
    def delay(self):
        """Noiseless clock-to-strobe delay at the present vctl and band, NaN where the line loses the edge."""
        return float(k.line_delay(self.line_grid, self.line_table, self.band, self.sf[k.VCTL]))

    @property
    def pfd_in_reset(self):
        return bool(self.si[k.HOLD] != k.RUNNING)

    @property
    def lost_edges(self):
        return int(self.si[k.LOST_EDGES])

    def placement_error(self, code):
        return self.delay - (self.period + code / 64.0 * self.parameters.td)

    def noise_rows(self, cycles):
        if not self._noisy:
            return self._empty_noise
        return self._random.standard_normal((cycles, k.NOISE_COLUMNS))

    def clock4(self, sel, pump_enable, preset, search, band, trim, pfd_reset):
        for name, value, top in (("sel", sel, 1), ("pump_enable", pump_enable, 1), ("preset", preset, 1),
                                 ("search", search, 1), ("band", band, BANDS - 1), ("trim", trim, TRIMS - 1),
                                 ("pfd_reset", pfd_reset, 1)):
            if int(value) != value or not 0 <= value <= top:
                raise ValueError(f"{name} = {value!r}, expected an integer from 0 to {top}")
        self.band = int(band)
        self.trim = int(trim)
        p = self.parameters
        k.run_held(self.sf, self.si, self.cf, self.line_grid, self.line_table, p.pump_vctl, p.pump_up,
                   p.pump_down, int(sel), int(pump_enable), int(preset), int(pfd_reset), self.band,
                   self.trim, self.noise_rows(4), self._noisy, 4, self._record)
        vctl = self.sf[k.VCTL]
        high = p.vhigh_in if search else p.vhigh
        low = p.vlow_in if search else p.vlow
        above = int(vctl > high + p.offset_above)
        below = int(vctl < low + p.offset_below)
        delay = self.delay
        early = int(not math.isnan(delay) and delay < self.period + p.td / 2.0 + p.sampler_offset)
        return above, below, early

    def start_locked(self, vctl, band, trim):
        """Loop running with the pump closed, at a vctl, with the strobe edges of earlier clocks in flight."""
        self.band = int(band)
        self.trim = int(trim)
        self.sf[k.VCTL] = vctl
        self.si[:] = 0
        delay = self.delay
        if math.isnan(delay):
            raise ModelError(f"band {band} loses the clock at vctl {vctl:.4f} V")
        k.fill_pending(self.sf, delay, self.period, self.cf[k.GUARD])
