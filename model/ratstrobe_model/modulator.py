import numpy as np
from numba import njit

ERROR_WIDTH = 18
SUM_WIDTH = 20
FULL_SCALE = 4096
THRESHOLD = 2048
ERROR_LIMIT = 100352

CODE_HELD = 0
ERROR_1 = 1
ERROR_2 = 2
SEL = 3
OVERFLOW = 4


@njit(cache=False)
def wrap(value, width):
    mask = (1 << width) - 1
    value = value & mask
    if value >= 1 << (width - 1):
        value -= 1 << width
    return value


@njit(cache=False)
def modulator_step(state, code):
    """One rising edge of clk4 in rtl/sigma_delta.sv."""
    if code != state[CODE_HELD] or code == 0:
        state[CODE_HELD] = code
        state[ERROR_1] = 0
        state[ERROR_2] = 0
        state[SEL] = 0
        state[OVERFLOW] = 0
        return
    level = state[CODE_HELD] << 6
    quantizer_in = wrap(level - wrap(state[ERROR_1] << 1, SUM_WIDTH) + state[ERROR_2], SUM_WIDTH)
    sel = 1 if quantizer_in >= THRESHOLD else 0
    error_raw = wrap((FULL_SCALE if sel else 0) - quantizer_in, SUM_WIDTH)
    saturated = 1
    if error_raw > ERROR_LIMIT:
        error_next = ERROR_LIMIT
    elif error_raw < -ERROR_LIMIT:
        error_next = -ERROR_LIMIT
    else:
        error_next = error_raw
        saturated = 0
    state[ERROR_2] = state[ERROR_1]
    state[ERROR_1] = wrap(error_next, ERROR_WIDTH)
    state[SEL] = sel
    state[OVERFLOW] = state[OVERFLOW] | saturated


@njit(cache=False)
def modulator_run(state, codes, sels, overflows):
    for index in range(codes.shape[0]):
        modulator_step(state, codes[index])
        sels[index] = state[SEL]
        overflows[index] = state[OVERFLOW]


class Modulator:
    """The RTL modulator, one call a clk4 edge, starting from reset."""

    def __init__(self):
        self.state = np.zeros(5, dtype=np.int64)

    def reset(self):
        self.state[:] = 0

    def step(self, code):
        if not 0 <= int(code) <= 63:
            raise ValueError(f"code {code} outside 0 to 63")
        modulator_step(self.state, int(code))
        return int(self.state[SEL]), int(self.state[OVERFLOW])

    def run(self, codes):
        codes = np.asarray(codes, dtype=np.int64)
        if codes.size and (codes.min() < 0 or codes.max() > 63):
            raise ValueError("codes outside 0 to 63")
        sels = np.zeros(codes.size, dtype=np.int64)
        overflows = np.zeros(codes.size, dtype=np.int64)
        modulator_run(self.state, codes, sels, overflows)
        return sels, overflows

    @property
    def errors(self):
        return int(self.state[ERROR_1]), int(self.state[ERROR_2])
