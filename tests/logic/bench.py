"""cocotb cases for rtl/ratstrobe_logic.sv, with the loop model closing calibration and lock."""

import json
import math
import os
import sys
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, Event, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(os.environ.get("LOGIC_ROOT", Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(ROOT / "model"))

from ratstrobe_model import Loop, Parameters  # noqa: E402
from ratstrobe_model.figures import trim_for_sum  # noqa: E402
from ratstrobe_model.parameters import TRIMS  # noqa: E402

CTRL, CODE, BAND, STATUS = 0, 1, 2, 3
ENABLE, STANDBY, CALIBRATE, OVERRIDE = 1, 2, 4, 8
LOCK, CALIBRATED, CAL_FAIL, LOR, STANDBY_ACK, RANGE, OVERFLOW = 1, 2, 4, 8, 16, 32, 64

MEAN_CYCLES = 8192
TAIL_CYCLES = 1024


class BenchError(RuntimeError):
    pass


class Report:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = []
        self.notes = []
        self.cycles = 0
        self.extra = {}

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failed.append(text)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def result(self, seconds):
        result = {"name": self.name, "checks": self.checks, "failed": self.failed, "notes": self.notes,
                  "seconds": seconds, "cycles": self.cycles}
        result.update(self.extra)
        return result


def period_fs(hertz):
    """A clock period in fs, kept even so that both halves are whole steps."""
    return 2 * round(1e15 / hertz / 2)


# Synthetic line of the band-search runs: delay = middle x exp(-(vctl - centre) / LINE_VOLTS) in every band,
# defined at every point of the grid, so that the line never loses the clock.
LINE_CENTRE = 0.375
LINE_VOLTS = 0.35
LINE_GRID = [0.20 + 0.05 * index for index in range(9)]


def parameters(case, line_scale=1.0, pump_scale=1.0, line_middle_ps=None):
    path = ROOT / case["parameters"]
    table = json.loads(path.read_text(encoding="utf-8"))
    if line_scale != 1.0:
        for sweep in table["line"]:
            sweep["delay"] = [[None if value is None else value * line_scale for value in band]
                              for band in sweep["delay"]]
    if line_middle_ps is not None:
        table["line"] = [{"clock_hz": 2.0e9, "vctl": LINE_GRID,
                          "delay": [[middle * 1e-12 * math.exp(-(vctl - LINE_CENTRE) / LINE_VOLTS)
                                     for vctl in LINE_GRID] for middle in line_middle_ps]}]
    if pump_scale != 1.0:
        for name in ("up", "down"):
            table["pump"][name] = {key: [value * pump_scale for value in values]
                                   for key, values in table["pump"][name].items()}
    return Parameters(table, origin=str(path))


class Closure:
    """Runs the model one modulator cycle for each clk4 cycle of the logic and drives its comparators back."""

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.cycles = 0
        self.presets = 0
        self.lock_falls = 0
        self.pump_cycles = 0
        self.state = None
        self.window_code = None
        self.window_cycles = 0
        self.window_ones = 0
        self.window_delay = 0.0
        self.window_points = 0
        self.snapshots = []
        self.snapshot_event = Event()
        self.probe_left = 0
        self.probe_delay = 0.0
        self.probe_points = 0
        self.probe_event = Event()
        self.droop_step = 0.0
        self.droop_floor = 0.0
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def probe(self, cycles):
        """Average the noiseless delay over the next cycles."""
        self.probe_left = cycles
        self.probe_delay = 0.0
        self.probe_points = 0
        self.probe_event.clear()
        return self.probe_event.wait()

    async def run(self):
        dut = self.dut
        loop = self.loop
        read_outputs = dut.analog_outputs._handle.get_signal_val_binstr
        write_comparators = dut.comparators._handle.set_signal_val_int
        edge = FallingEdge(dut.clk4)
        last_preset = 0
        last_lock = 0
        driven = -1
        while True:
            await edge
            text = read_outputs()
            try:
                word = int(text, 2)
            except ValueError:
                raise BenchError(f"unknown output to the analog side: {text}") from None
            code = word & 63
            pfd_reset = (word >> 7) & 1
            trim = (word >> 8) & 15
            band = (word >> 12) & 3
            search = (word >> 14) & 1
            preset = (word >> 15) & 1
            pump = (word >> 16) & 1
            sel = (word >> 17) & 1
            lock = (word >> 18) & 1
            above, below, early = loop.clock4(sel, pump, preset, search, band, trim, pfd_reset)
            if self.droop_step:
                loop.vctl = max(loop.vctl - self.droop_step, self.droop_floor)
            # Written straight through the GPI, since a deposit would cost a ReadWrite phase a cycle
            value = (above << 2) | (below << 1) | early
            if value != driven:
                write_comparators(0, value)
                driven = value

            self.cycles += 1
            self.pump_cycles += pump
            self.presets += preset and not last_preset
            self.lock_falls += last_lock and not lock
            last_preset = preset
            last_lock = lock
            self.state = (code, pfd_reset, trim, band, search, preset, pump, sel, lock)

            # Mean of sel for each code, from the edge that clears the modulator
            if code != self.window_code:
                self.window_code = code
                self.window_cycles = -1
                self.window_ones = 0
                self.window_delay = 0.0
                self.window_points = 0
            elif self.window_cycles >= 0:
                self.window_ones += sel
                if self.window_cycles >= MEAN_CYCLES - TAIL_CYCLES:
                    self.window_delay += loop.delay
                    self.window_points += 1
            self.window_cycles += 1
            if self.window_cycles == MEAN_CYCLES:
                self.snapshots.append((code, self.window_ones, self.window_delay / self.window_points, band))
                self.snapshot_event.set()

            if self.probe_left:
                self.probe_delay += loop.delay
                self.probe_points += 1
                self.probe_left -= 1
                if not self.probe_left:
                    self.probe_event.set()


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.clocks = {}
        self.closure = None
        self.pclk_hz = 100e6

    def start_clock(self, name, period, start_high=False):
        clock = Clock(getattr(self.dut, name), period, unit="fs", impl="gpi")
        clock.start(start_high=start_high)
        self.clocks[name] = clock

    def stop_clock(self, name):
        clock = self.clocks.pop(name, None)
        if clock is not None:
            clock.stop()

    def stop(self):
        if self.closure is not None:
            self.closure.stop()
            self.closure = None
        for name in list(self.clocks):
            self.stop_clock(name)

    async def start(self, clock4_period, pclk_period, phase_fs=0):
        """Reset with idle inputs, start both clocks and release reset between edges."""
        dut = self.dut
        self.stop()
        self.pclk_hz = 1e15 / pclk_period
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.comparators.value = 0
        dut.reset_n.value = 0
        dut.clk4.value = 0
        dut.pclk.value = 0
        await Timer(1, "ns")
        self.start_clock("clk4", clock4_period)
        if phase_fs:
            await Timer(phase_fs, "fs")
        self.start_clock("pclk", pclk_period)
        await Timer(4 * max(clock4_period, pclk_period) + 333_333, "fs")
        dut.reset_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.pclk)

    def close(self, loop):
        self.closure = Closure(self.dut, loop)
        self.closure.start()
        return self.closure

    async def transfer(self, write, address, data=0, limit=64):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        waits = 0
        while True:
            await FallingEdge(dut.pclk)
            if dut.pready.value.is_resolvable and int(dut.pready.value) == 1:
                break
            waits += 1
            if waits > limit:
                raise BenchError(f"APB transfer to {address:#x} still waiting after {limit} cycles")
        data_read = dut.prdata.value
        error = dut.pslverr.value
        if not data_read.is_resolvable or not error.is_resolvable:
            raise BenchError(f"APB read of {address:#x} gave prdata {data_read}, pslverr {error}")
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return int(data_read), int(error), waits

    async def write(self, address, data):
        _, error, _ = await self.transfer(True, address, data)
        if error:
            raise BenchError(f"APB write to {address:#x} gave pslverr")

    async def read(self, address):
        data, error, _ = await self.transfer(False, address)
        if error:
            raise BenchError(f"APB read of {address:#x} gave pslverr")
        return data

    async def wait_status(self, mask, microseconds, poll=1.0):
        """Poll STATUS until one of the mask's bits is set; gives the status and the time waited."""
        waited = 0.0
        while True:
            status = await self.read(STATUS)
            if status & mask or waited >= microseconds:
                return status, waited
            await Timer(poll, "us")
            waited += poll

    async def calibrate(self, code):
        await self.write(CTRL, ENABLE)
        await self.write(CODE, code)
        await self.write(CTRL, ENABLE | CALIBRATE)
        status, waited = await self.wait_status(CALIBRATED | CAL_FAIL, 400.0, poll=2.0)
        return status, waited

    async def calibrate_and_lock(self, report, code):
        status, waited = await self.calibrate(code)
        report.check(status & CALIBRATED and not status & CAL_FAIL,
                     f"calibration at code {code} ended with status {status:#04x} after {waited:.0f} us")
        status, locked = await self.wait_status(LOCK, 20.0, poll=0.5)
        report.check(status & LOCK, f"no lock within 20 us of calibration, status {status:#04x}")
        return status


def settle_error(loop, delay, code):
    return delay - (loop.period + code / 64.0 * loop.parameters.td)


def check_snapshot(report, loop, snapshot, settle_ps):
    code, ones, delay, band = snapshot
    deviation = ones - 128 * code
    error_ps = settle_error(loop, delay, code) * 1e12
    report.check(abs(deviation) <= 64,
                 f"code {code}: {ones} ones in {MEAN_CYCLES} cycles, mean {ones / MEAN_CYCLES:.5f} "
                 f"against {code / 64:.5f}")
    report.check(abs(error_ps) <= settle_ps,
                 f"code {code}: strobe {error_ps:+.2f} ps from its place over the last {TAIL_CYCLES} "
                 f"cycles, band {band}")
    return deviation, error_ps


async def next_snapshot(closure, code, cycles_limit):
    """Wait for the mean of sel at this code, within a number of clk4 cycles."""
    begin = closure.cycles
    while True:
        for snapshot in closure.snapshots:
            if snapshot[0] == code:
                closure.snapshots.clear()
                return snapshot
        if closure.cycles - begin > cycles_limit:
            raise BenchError(f"no mean of sel at code {code} within {cycles_limit} cycles")
        closure.snapshot_event.clear()
        await closure.snapshot_event.wait()


# Cases

async def case_reset(bench, case, report):
    dut = bench.dut
    watched = [("sel", dut.sel), ("pump_enable", dut.pump_enable), ("preset", dut.preset),
               ("search", dut.search), ("band", dut.band), ("trim", dut.trim), ("pfd_reset", dut.pfd_reset),
               ("bias_enable", dut.bias_enable), ("prdata", dut.prdata), ("pready", dut.pready),
               ("pslverr", dut.pslverr)]
    unknown = set()

    def unknown_bits():
        found = set()
        for name, handle in watched:
            text = str(handle.value)
            for position, character in enumerate(text):
                if character not in "01":
                    found.add(f"{name}[{len(text) - 1 - position}]")
        return found

    # Power-up, before any reset
    await Timer(1, "ns")
    powered = unknown_bits()
    report.check(len(powered) > 0, "no output is unknown at power-up, so the simulation is not four-state")
    report.note(f"{len(powered)} output bits unknown at power-up, before reset")

    # Asynchronous assertion with no clock running
    dut.reset_n.value = 0
    await Timer(1, "ns")
    unknown |= unknown_bits()

    clock4_period = period_fs(case["clock_hz"] / 4)
    pclk_period = period_fs(case["pclk_hz"])
    bench.start_clock("clk4", clock4_period)
    bench.start_clock("pclk", pclk_period)
    for _ in range(8):
        await FallingEdge(dut.pclk)
        unknown |= unknown_bits()
    dut.reset_n.value = 1

    async def watch():
        while True:
            await FallingEdge(dut.clk4)
            unknown.update(unknown_bits())

    watcher = cocotb.start_soon(watch())
    for _ in range(case["cycles"] // 4):
        await FallingEdge(dut.pclk)
        unknown.update(unknown_bits())

    # A cold start in an override band, still watching
    await bench.write(BAND, 9 << 2 | 2)
    await bench.write(CTRL, ENABLE | OVERRIDE | CALIBRATE)
    for _ in range(case["cycles"]):
        await FallingEdge(dut.pclk)
    watcher.cancel()
    report.extra["unknown_outputs"] = len(unknown)
    report.check(not unknown, f"unknown after reset: {', '.join(sorted(unknown))}")


async def case_calibration(bench, case, report):
    dut = bench.dut
    clock4_period = period_fs(case["clock_hz"] / 4)
    pclk_period = period_fs(case["pclk_hz"])
    for run in case["runs"]:
        if "line_middle_ps" in run:
            label = "line " + "/".join(f"{middle:g}" for middle in run["line_middle_ps"]) + " ps"
            table = parameters(case, line_middle_ps=run["line_middle_ps"])
        else:
            label = f"line x{run['line_scale']}"
            table = parameters(case, line_scale=run["line_scale"])
        await bench.start(clock4_period, pclk_period)
        loop = Loop(table, clock_hz=case["clock_hz"], seed=case["seed"])
        closure = bench.close(loop)
        status, waited = await bench.calibrate(case["code"])
        searched = int(dut.logic_top.calibration.band.value)
        band = await bench.read(BAND)
        report.note(f"{label}: status {status:#04x} after {waited:.0f} us, search ended in band {searched}, "
                    f"band {band & 3} and trim {band >> 2} in use")
        if run["expect"] == "cal_fail":
            report.check(status & CAL_FAIL and not status & CALIBRATED,
                         f"{label}: calibration should fail, status {status:#04x}")
            report.check(searched == run["band"], f"{label}: search ended in band {searched}, expected "
                                                  f"{run['band']}")
            await Timer(10, "us")
            status = await bench.read(STATUS)
            report.check(not status & LOCK, f"{label}: lock after a failed calibration")
            state = closure.state
            report.check(state[6] == 0 and state[1] == 1,
                         f"{label}: pump enable {state[6]}, PFD reset {state[1]} after the failure")
        else:
            report.check(status & CALIBRATED and not status & CAL_FAIL,
                         f"{label}: calibration ended with status {status:#04x}")
            report.check(band & 3 == run["band"], f"{label}: band {band & 3}, expected {run['band']}")
            status, _ = await bench.wait_status(LOCK, 20.0, poll=0.5)
            report.check(status & LOCK, f"{label}: no lock within 20 us, status {status:#04x}")
            snapshot = await next_snapshot(closure, case["code"], 3 * MEAN_CYCLES)
            report.check(snapshot[3] == band & 3, f"{label}: band {band & 3} read back, {snapshot[3]} in use")
            deviation, error_ps = check_snapshot(report, loop, snapshot, 2.0)
            report.note(f"{label}: code {case['code']}, ones {deviation:+d} from exact, strobe "
                        f"{error_ps:+.2f} ps, vctl {loop.vctl:.3f} V")
        report.cycles += closure.cycles
        bench.stop()


async def case_codes(bench, case, report):
    clock4_period = period_fs(case["clock_hz"] / 4)
    await bench.start(clock4_period, period_fs(case["pclk_hz"]))
    loop = Loop(parameters(case), clock_hz=case["clock_hz"], seed=case["seed"])
    closure = bench.close(loop)
    first = case["ranges"][0][0]
    await bench.calibrate_and_lock(report, first)
    codes = []
    for begin, end in case["ranges"]:
        step = 1 if end >= begin else -1
        codes += list(range(begin, end + step, step))
    worst_ones = 0
    worst_error = 0.0
    for index, code in enumerate(codes):
        if index:
            await bench.write(CODE, code)
        snapshot = await next_snapshot(closure, code, 2 * MEAN_CYCLES)
        deviation, error_ps = check_snapshot(report, loop, snapshot, case["settle_ps"])
        worst_ones = max(worst_ones, abs(deviation))
        worst_error = max(worst_error, abs(error_ps), key=abs)
    status = await bench.read(STATUS)
    report.check(not status & OVERFLOW, "overflow set after the code sequence")
    report.check(closure.lock_falls == 0, f"lock fell {closure.lock_falls} times during the code sequence")
    report.note(f"{len(codes)} codes, worst ones {worst_ones} from exact (limit 64), worst strobe "
                f"{worst_error:.2f} ps (limit {case['settle_ps']} ps)")
    report.cycles += closure.cycles
    bench.stop()


async def case_crossing(bench, case, report):
    dut = bench.dut
    for run in case["runs"]:
        clock4_period = period_fs(run["clock4_hz"])
        ratio = round(run["clock4_hz"] / run["pclk_hz"])
        pclk_period = clock4_period * ratio
        if run["ppm"]:
            pclk_period = 2 * round(pclk_period * (1.0 + run["ppm"] * 1e-6) / 2)
        label = (f"pclk {1e9 / pclk_period:.6f} MHz, clk4 {1e9 / clock4_period:.6f} MHz "
                 f"({run['ppm']:+g} ppm)")
        await bench.start(clock4_period, pclk_period, phase_fs=round(run["phase"] * clock4_period))
        lor_seen = []

        async def watch_lor():
            await RisingEdge(dut.logic_top.lor)
            lor_seen.append(cocotb.utils.get_sim_time("ns"))

        watcher = cocotb.start_soon(watch_lor())
        began = cocotb.utils.get_sim_time("us")
        await bench.write(BAND, 9 << 2 | 1)
        await bench.write(CTRL, ENABLE | OVERRIDE | CALIBRATE)
        writes = 0
        stalls = 0
        wrong = []
        code = 0
        while cocotb.utils.get_sim_time("us") - began < case["microseconds"]:
            code = (code * 5 + 17) % 64
            _, error, waits = await bench.transfer(True, CODE, code)
            stalls += waits
            writes += 1
            await Timer(400, "ns")
            taken = int(dut.logic_top.code.value)
            read_back = await bench.read(CODE)
            if taken != code or read_back != code or error:
                wrong.append(f"{code} (clk4 {taken}, read {read_back}, pslverr {error})")
        status = await bench.read(STATUS)
        watcher.cancel()
        report.check(not lor_seen, f"{label}: lor at {lor_seen} ns")
        report.check(not wrong, f"{label}: codes not carried into clk4: {', '.join(wrong[:4])}")
        report.check(status & LOCK and not status & LOR, f"{label}: status {status:#04x} at the end")
        report.note(f"{label}: {writes} code writes, {stalls} wait cycles in all, no model in the loop")
        bench.stop()


async def case_stopped_clock(bench, case, report):
    dut = bench.dut
    clock4_period = period_fs(case["clock_hz"] / 4)
    pclk_period = period_fs(case["pclk_hz"])
    await bench.start(clock4_period, pclk_period)
    loop = Loop(parameters(case), clock_hz=case["clock_hz"], seed=case["seed"])
    closure = bench.close(loop)
    await bench.calibrate_and_lock(report, case["code"])
    band_before = closure.state[3]
    presets_before = closure.presets

    now = cocotb.utils.get_sim_time
    toggles = []

    async def watch_request():
        while True:
            await Edge(dut.logic_top.lor_watchdog.request)
            toggles.append(now("fs"))

    requests = cocotb.start_soon(watch_request())
    await Timer(1, "us")

    # Stop clk4 low, between pclk edges
    await FallingEdge(dut.pclk)
    await Timer(1234, "ps")
    bench.stop_clock("clk4")
    dut.clk4.value = 0
    stopped = now("fs")
    lor = dut.logic_top.lor
    rose = None
    for _ in range(40):
        await RisingEdge(dut.pclk)
        await ReadOnly()
        if int(lor.value) == 1:
            rose = now("fs")
            report.check(int(dut.pump_enable.value) == 0 and int(dut.pfd_reset.value) == 1,
                         f"pump_enable {dut.pump_enable.value}, pfd_reset {dut.pfd_reset.value} as lor rises")
            break
    if report.check(rose is not None, "no lor within 40 pclk cycles of stopping clk4"):
        unanswered = (rose - max(time for time in toggles if time <= rose)) / pclk_period
        report.check(unanswered <= 8, f"lor {unanswered:g} pclk cycles after the unanswered request (limit 8)")
        report.note(f"lor {unanswered:g} pclk cycles after the unanswered request, "
                    f"{(rose - stopped) / pclk_period:.2f} after clk4 stopped")
    await Timer(case["stop_microseconds"], "us")
    status = await bench.read(STATUS)
    report.check(status & LOR and int(dut.pump_enable.value) == 0 and int(dut.pfd_reset.value) == 1,
                 f"lor not held with clk4 stopped, status {status:#04x}")

    # Restart and recover by a cold start
    await Timer(777, "ps")
    bench.start_clock("clk4", clock4_period)
    cleared = False
    for _ in range(100):
        await RisingEdge(dut.pclk)
        if int(lor.value) == 0:
            cleared = True
            break
    report.check(cleared, "lor not cleared within 100 pclk cycles of clk4 returning")
    status, _ = await bench.wait_status(LOCK, 30.0, poll=0.5)
    report.check(status & LOCK and not status & LOR, f"no lock after clk4 returned, status {status:#04x}")
    report.check(closure.presets == presets_before + 1,
                 f"{closure.presets - presets_before} cold starts after clk4 returned, expected 1")
    report.check(closure.state[3] == band_before, f"band {closure.state[3]} after recovery, was {band_before}")
    await closure.probe(TAIL_CYCLES)
    error_ps = settle_error(loop, closure.probe_delay / closure.probe_points, case["code"]) * 1e12
    report.check(abs(error_ps) <= 2.0, f"strobe {error_ps:+.2f} ps from its place after recovery")
    requests.cancel()
    report.cycles += closure.cycles
    bench.stop()


async def case_standby(bench, case, report):
    clock4_period = period_fs(case["clock_hz"] / 4)
    await bench.start(clock4_period, period_fs(case["pclk_hz"]))
    loop = Loop(parameters(case), clock_hz=case["clock_hz"], seed=case["seed"])
    closure = bench.close(loop)
    await bench.calibrate_and_lock(report, case["code"])
    await next_snapshot(closure, case["code"], 3 * MEAN_CYCLES)
    band_before = closure.state[3]
    trim_before = closure.state[2]
    vctl_before = loop.vctl

    await bench.write(CTRL, ENABLE | STANDBY)
    status, _ = await bench.wait_status(STANDBY_ACK, 2.0, poll=0.1)
    report.check(status & STANDBY_ACK, f"no standby_ack, status {status:#04x}")
    pump_before = closure.pump_cycles
    presets_before = closure.presets
    falls_before = closure.lock_falls
    cycles = round(case["standby_microseconds"] * 1e-6 * case["clock_hz"] / 4)
    if case["droop_below_vlow"]:
        floor = loop.parameters.vlow - case["droop_below_vlow"]
        closure.droop_floor = floor
        closure.droop_step = (loop.vctl - floor) / (0.8 * cycles)
    await Timer(case["standby_microseconds"], "us")
    state = closure.state
    report.check(closure.pump_cycles == pump_before, f"pump enabled for {closure.pump_cycles - pump_before} "
                 "cycles in standby")
    report.check(state[1] == 0 and state[3] == band_before and state[2] == trim_before and
                 state[0] == case["code"],
                 f"in standby: PFD reset {state[1]}, band {state[3]}, trim {state[2]}, code {state[0]}")
    droop_mv = (vctl_before - loop.vctl) * 1e3
    closure.droop_step = 0.0

    await bench.write(CTRL, ENABLE)
    status, _ = await bench.wait_status(LOCK, 30.0, poll=0.5)
    report.check(status & LOCK and not status & STANDBY_ACK, f"no lock after standby exit, status {status:#04x}")
    cold_starts = closure.presets - presets_before
    if case["droop_below_vlow"]:
        report.check(cold_starts == 1, f"{cold_starts} cold starts at a standby exit with below firing")
    else:
        report.check(cold_starts == 0, f"{cold_starts} cold starts at a standby exit with quiet comparators")
        report.check(closure.lock_falls == falls_before, "lock fell during standby or its exit")
    report.check(closure.state[3] == band_before, f"band {closure.state[3]} after the exit, was {band_before}")
    await Timer(2, "us")
    await closure.probe(TAIL_CYCLES)
    error_ps = settle_error(loop, closure.probe_delay / closure.probe_points, case["code"]) * 1e12
    report.check(abs(error_ps) <= case["settle_ps"], f"strobe {error_ps:+.2f} ps from its place after the exit")
    report.note(f"vctl fell {droop_mv:.1f} mV in {case['standby_microseconds']:g} us of standby, "
                f"{cold_starts} cold starts at exit, strobe {error_ps:+.2f} ps after relock")
    report.cycles += closure.cycles
    bench.stop()


def boundary_clock(parameters_, offset):
    """The clock, and the band below the last, at which the code-63 target is the delay at vlow plus offset."""
    low, high = parameters_.line_clocks[0], parameters_.line_clocks[-1]
    for band in range(3):
        def gap(clock):
            loop = Loop(parameters_, clock_hz=clock, seed=1, noise=False)
            loop.band = band
            loop.vctl = parameters_.vlow
            return loop.delay - (1.0 / clock + 63 / 64 * parameters_.td) - offset

        # Scan for a sign change between clocks where the line passes, then bisect
        clocks = [low + (high - low) * index / 80 for index in range(81)]
        gaps = [gap(clock) for clock in clocks]
        for index in range(80):
            a, b = clocks[index], clocks[index + 1]
            ga, gb = gaps[index], gaps[index + 1]
            if math.isnan(ga) or math.isnan(gb) or ga * gb > 0:
                continue
            for _ in range(50):
                middle = 0.5 * (a + b)
                gm = gap(middle)
                if math.isnan(gm):
                    break
                if ga * gm <= 0:
                    b = middle
                else:
                    a, ga = middle, gm
            return 0.5 * (a + b), band
    return None, None


async def case_boundary(bench, case, report):
    table = parameters(case)
    for offset_ps in case["offsets_ps"]:
        clock, band = boundary_clock(table, offset_ps * 1e-12)
        if not report.check(clock is not None,
                            f"{offset_ps:+g} ps: no clock in the line table's {table.line_clocks[0] / 1e9:g} to "
                            f"{table.line_clocks[-1] / 1e9:g} GHz puts the code-63 target at vlow "
                            f"({table.vlow} V) in bands 0 to 2, where the line passes the clock"):
            continue
        await bench.start(period_fs(clock / 4), period_fs(case["pclk_hz"]))
        loop = Loop(table, clock_hz=clock, seed=case["seed"])
        closure = bench.close(loop)
        await bench.calibrate_and_lock(report, 63)
        falls = closure.lock_falls
        in_use = await bench.read(BAND)
        report.check(in_use & 3 == band + 1, f"{offset_ps:+g} ps at {clock / 1e9:.4f} GHz: band {in_use & 3}, "
                                             f"expected {band + 1}")
        await Timer(case["hold_microseconds"], "us")
        status = await bench.read(STATUS)
        report.check(status & LOCK and closure.lock_falls == falls,
                     f"{offset_ps:+g} ps: lock fell {closure.lock_falls - falls} times in "
                     f"{case['hold_microseconds']:g} us, status {status:#04x}")
        report.note(f"{offset_ps:+g} ps: {clock / 1e9:.4f} GHz, band {in_use & 3}, vctl {loop.vctl:.3f} V")
        report.cycles += closure.cycles
        bench.stop()


async def case_trim(bench, case, report):
    dut = bench.dut
    clock4_period = period_fs(case["clock_hz"] / 4)
    chosen = []
    for scale in case["pump_scales"]:
        await bench.start(clock4_period, period_fs(case["pclk_hz"]))
        loop = Loop(parameters(case, pump_scale=scale), clock_hz=case["clock_hz"], seed=case["seed"])
        closure = bench.close(loop)
        status, _ = await bench.calibrate(32)
        report.check(status & CALIBRATED, f"pump x{scale}: calibration ended with status {status:#04x}")
        calibration = dut.logic_top.calibration
        total = int(calibration.down_time.value) + int(calibration.up_time.value)
        trim = (await bench.read(BAND)) >> 2
        expected = trim_for_sum(total)
        report.check(trim == expected, f"pump x{scale}: trim {trim} for a settling sum of {total} cycles, "
                                       f"expected {expected} from the model's trim step")
        chosen.append((scale, total, trim))
        report.note(f"pump x{scale}: half-settling {int(calibration.down_time.value)} + "
                    f"{int(calibration.up_time.value)} cycles, trim {trim}")
        report.cycles += closure.cycles
        bench.stop()
    nominal = [entry for entry in chosen if entry[0] == 1.0]
    if report.check(len(nominal) == 1, "no run at the nominal pump current"):
        for scale, total, trim in chosen:
            if scale != 1.0:
                ratio = total * scale / nominal[0][1]
                report.check(abs(ratio - 1.0) <= 0.15,
                             f"pump x{scale}: settling sum {total} against {nominal[0][1]} at x1, "
                             f"a ratio {ratio:.3f} of the inverse current")
    ordered = sorted(chosen)
    report.check(all(a[2] >= b[2] for a, b in zip(ordered, ordered[1:])) and ordered[0][2] > ordered[-1][2],
                 f"trims do not fall as the pump strengthens: {[(s, t) for s, _, t in ordered]}")
    # Ends of the range
    report.check(ordered[0][2] == TRIMS - 1, f"weakest pump x{ordered[0][0]}: trim {ordered[0][2]}, expected the "
                                             f"top trim {TRIMS - 1}")
    report.check(ordered[-1][2] == 0, f"strongest pump x{ordered[-1][0]}: trim {ordered[-1][2]}, expected 0")
    for scale, _, trim in ordered[1:-1]:
        report.check(0 < trim < TRIMS - 1, f"pump x{scale}: trim {trim}, expected one inside the range")


async def case_apb(bench, case, report):
    dut = bench.dut

    async def check_in_use(trim, band):
        read = await bench.read(BAND)
        report.check(read == trim << 2 | band, f"BAND reads {read:#010b} in use, {trim << 2 | band:#010b} written "
                                               "under override")
        report.check((int(dut.trim.value), int(dut.band.value)) == (trim, band),
                     f"trim {dut.trim.value} and band {dut.band.value} at the outputs, {trim} and {band} written")

    await bench.start(period_fs(case["clock_hz"] / 4), period_fs(case["pclk_hz"]))
    await bench.write(CODE, 0x2A)
    # Bits 7 and 6 are no field, so a write that sets them reads back without them.
    await bench.write(BAND, 0xC0 | 10 << 2 | 1)
    await bench.write(CTRL, ENABLE | OVERRIDE | CALIBRATE)
    for address in range(16):
        _, error, _ = await bench.transfer(False, address)
        report.check(error == (address > 3), f"read of {address:#x} with pslverr {error}")
        if address > 3:
            _, error, _ = await bench.transfer(True, address, 0xFF)
            report.check(error == 1, f"write to {address:#x} without pslverr")
    report.check(await bench.read(CODE) == 0x2A, "CODE changed by writes to unknown addresses")
    ctrl = await bench.read(CTRL)
    report.check(ctrl == ENABLE | OVERRIDE, f"CTRL reads {ctrl:#04x}, calibrate should have cleared")
    await Timer(2, "us")
    await check_in_use(10, 1)
    # Every bit of both fields flipped
    await bench.write(BAND, 5 << 2 | 2)
    await bench.write(CTRL, ENABLE | OVERRIDE | CALIBRATE)
    await Timer(2, "us")
    await check_in_use(5, 2)
    report.check(int(dut.logic_top.code.value) == 0x2A, "CODE not carried into clk4")
    status = await bench.read(STATUS)
    report.check(not status & (CALIBRATED | CAL_FAIL | LOR), f"STATUS {status:#04x} after an override start")


HANDLERS = {
    "reset": case_reset,
    "calibration": case_calibration,
    "codes": case_codes,
    "crossing": case_crossing,
    "stopped_clock": case_stopped_clock,
    "standby": case_standby,
    "boundary": case_boundary,
    "trim": case_trim,
    "apb": case_apb,
}


@cocotb.test()
async def logic_cases(dut):
    cases = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    results_path = Path(os.environ["LOGIC_RESULTS"])
    results = []
    bench = Bench(dut)
    for case in cases:
        report = Report(case["name"])
        started = time.process_time()
        try:
            await HANDLERS[case["kind"]](bench, case, report)
        except Exception as error:
            report.failed.append(f"crashed: {type(error).__name__}: {error}")
            dut._log.error("%s crashed\n%s", case["name"], traceback.format_exc())
        finally:
            bench.stop()
        results.append(report.result(time.process_time() - started))
        results_path.write_text(json.dumps(results, indent=1))
        dut._log.info("%s: %d checks, %d failed", case["name"], report.checks, len(report.failed))
