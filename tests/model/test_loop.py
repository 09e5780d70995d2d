import math
import os
import shutil
import subprocess
import sys
import unittest
from unittest import mock

import numpy as np

from ratstrobe_model import Loop, ParameterError, figures
from ratstrobe_model.parameters import ModelError
from ratstrobe_model.modulator import Modulator

from . import ROOT
from .support import build_folder, case, scale_pump

CLOCK = 2.0e9
PERIOD = 1.0 / CLOCK
TD = 80.7e-12
# band 1 at trim 9, the start trim: 1 uA x 11/14 x 9 x 5/9, on the linear table's 2.5 ns/V and 5 pF
TRIM = 9
BAND_1_TRIM_9 = 1e-6 * 11 / 14 * 9 * 5 / 9
DECAY = BAND_1_TRIM_9 * 2.5e-9 / 5e-12
LATE = 40e-12

HARNESS = """
import sys
from ratstrobe_model import figures
from ratstrobe_model.parameters import Parameters
parameters = Parameters.load(sys.argv[1])
loop, modulator = figures.locked_loop(parameters, 2.0e9, 1, 9, 32)
aim = figures.target(2.0e9, parameters.td, 32)
loop.vctl = figures.lock_vctl(loop, 1, aim + 5e-12)
try:
    record = figures.run(loop, modulator, 32, 3000)
    print(f"error_ps = {abs(record[-256:].mean() - aim) * 1e12:.3f}")
except figures.ModelError as error:
    print(f"lost = {error}")
"""


class Decay(unittest.TestCase):
    def test_decay_is_icp_k_over_c(self):
        errors = figures.decay_errors(case("linear"), CLOCK, 1, TRIM, 32, 20e-12, 200)
        rate = figures.decay_per_cycle(errors)
        self.assertAlmostEqual(errors[0], 20e-12, delta=0.5e-12)
        self.assertLess(abs(rate / DECAY - 1.0), 0.03, f"decay {rate:.6g} against Icp*K/C = {DECAY:.6g}")

    def test_twice_the_current_decays_twice_as_fast(self):
        single = figures.decay(case("linear"), CLOCK, 1, TRIM, 32, 20e-12, 200)
        double = figures.decay(case("linear", scale_pump(2.0)), CLOCK, 1, TRIM, 32, 20e-12, 200)
        self.assertLess(abs(double / (2.0 * DECAY) - 1.0), 0.03, f"decay {double:.6g} at twice the current")
        self.assertLess(abs(double / single - 2.0), 0.06)

    def test_expected_gain_reads_the_tables(self):
        loop = Loop(case("linear"), clock_hz=CLOCK, noise=False)
        expected, vctl, gain, current = figures.loop_gain(case("linear"), loop, 1, TRIM, 32)
        self.assertAlmostEqual(gain, 2.5e-9, delta=0.01e-9)
        self.assertAlmostEqual(current, BAND_1_TRIM_9, delta=1e-9)
        self.assertAlmostEqual(expected, DECAY, delta=DECAY * 0.01)


class Placement(unittest.TestCase):
    def test_mean_placement_is_code_over_64_td(self):
        means, _ = figures.code_sweep(case("linear"), CLOCK, 1, TRIM)
        for code in (1, 17, 32, 48, 63):
            with self.subTest(code=code):
                placement = means[code] - PERIOD
                self.assertAlmostEqual(placement, code / 64.0 * TD, delta=0.05e-12,
                                       msg=f"code {code}: {placement * 1e12:.3f} ps")

    def test_up_down_ratio_gives_the_expected_inl(self):
        epsilon = 0.05
        means, _ = figures.code_sweep(case("linear"), CLOCK, 1, TRIM, up_scale=1.0 + epsilon)
        share = np.arange(64) / 64.0
        reset = 23e-12
        offset = -epsilon * (share * (1.0 - share) * TD + reset) / (1.0 + epsilon * (1.0 - share))
        expected = figures.end_point_inl(share * TD + offset)
        found = figures.end_point_inl(means)
        self.assertGreater(expected, 0.8e-12)
        self.assertLess(abs(found / expected - 1.0), 0.1, f"INL {found * 1e12:.3f} ps, expected "
                        f"{expected * 1e12:.3f} ps")

    def test_a_far_ratio_gives_a_large_inl(self):
        def open_servo(table):
            table["pump_ratio_3sigma"] = 28.7
        result = figures.inl(case("linear", open_servo), CLOCK)
        self.assertGreater(result["inl"], 10e-12, f"INL {result['inl'] * 1e12:.3f} ps")
        self.assertLess(result["nominal"], 1e-12)

    def test_a_failed_trim_step_leaves_the_start_trim(self):
        def fails(*arguments, **keywords):
            raise figures.CalibrationFailure("calibration fails: a planted failure")
        with mock.patch.object(figures, "calibration", fails):
            result = figures.inl(case("linear"), CLOCK)
        loop = Loop(case("linear"), clock_hz=CLOCK, seed=1, noise=False)
        self.assertEqual(result["band"], figures.accepted_bands(case("linear"), loop)[0])
        self.assertEqual(result["trim"], figures.TRIM_START)
        self.assertIn("planted failure", result["calibration"])
        self.assertLess(result["inl"], 1e-12)

    def test_other_model_errors_still_stop_the_inl(self):
        def fails(*arguments, **keywords):
            raise ModelError("no band holds codes 0 to 63")
        with mock.patch.object(figures, "calibration", fails), self.assertRaises(ModelError):
            figures.inl(case("linear"), CLOCK)

    def test_first_edge_shift_moves_the_mean_by_the_transitions(self):
        shift = 1e-12

        def change(table):
            table["selector"].update(shift_to_delayed=shift, shift_to_clock=shift)
        plain, _ = figures.code_sweep(case("linear"), CLOCK, 1, TRIM)
        shifted, _ = figures.code_sweep(case("linear", change), CLOCK, 1, TRIM)
        for code in (8, 32, 45):
            with self.subTest(code=code):
                modulator = Modulator()
                sels, _ = modulator.run([code] * (figures.AVERAGE_CYCLES // 4 + 2000))
                transitions = np.count_nonzero(np.diff(sels[-figures.AVERAGE_CYCLES // 4:]))
                expected = shift * transitions / figures.AVERAGE_CYCLES
                moved = shifted[code] - plain[code]
                self.assertGreater(expected, 0.05e-12)
                self.assertAlmostEqual(moved, expected, delta=0.1 * expected,
                                       msg=f"moved {moved * 1e12:.4f} ps, expected {expected * 1e12:.4f} ps")

    def test_cold_start_locks_at_code_0(self):
        parameters = case("typical")
        loop = Loop(parameters, clock_hz=CLOCK, seed=3)
        self.assertTrue(loop.pfd_in_reset)
        self.assertAlmostEqual(loop.vctl, parameters.vfast)
        for _ in range(8):
            loop.clock4(0, 1, 1, 0, 0, TRIM, 1)
        self.assertTrue(loop.pfd_in_reset)
        errors = []
        for _ in range(3000):
            loop.clock4(0, 1, 0, 0, 0, TRIM, 0)
            errors.append(loop.placement_error(0))
        self.assertFalse(loop.pfd_in_reset)
        self.assertLess(abs(np.mean(errors[-200:])), 2e-12)


class Calibration(unittest.TestCase):
    def test_half_the_current_doubles_the_step_times(self):
        trim, counts = figures.calibration_trim(case("linear"), CLOCK, 1)
        slow_trim, slow_counts = figures.calibration_trim(case("linear", scale_pump(0.5)), CLOCK, 1)
        fast_trim, fast_counts = figures.calibration_trim(case("linear", scale_pump(2.0)), CLOCK, 1)
        self.assertAlmostEqual(sum(slow_counts) / sum(counts), 2.0, delta=0.15)
        self.assertAlmostEqual(sum(counts) / sum(fast_counts), 2.0, delta=0.15)
        self.assertLess(fast_trim, trim)
        self.assertLess(trim, slow_trim)

    def test_a_band_that_passes_one_point_serves_no_code(self):
        def change(table):
            for sweep in table["line"]:
                sweep["delay"][0] = [None] * (len(sweep["vctl"]) - 1) + [sweep["delay"][0][-1]]
        parameters = case("linear", change)
        bands = figures.accepted_bands(parameters, Loop(parameters, clock_hz=CLOCK, noise=False))
        self.assertNotIn(0, bands)

    def test_a_clock_no_band_passes_fails(self):
        def change(table):
            sweep = table["line"][0]
            sweep["delay"] = [[None] * len(sweep["vctl"]) for _ in sweep["delay"]]
        with self.assertRaises(ParameterError) as caught:
            case("linear", change)
        self.assertIn("no band passes", str(caught.exception))


def nominal_current(trim):
    """Nominal pump current of a trim over trim 0's, as the pump decodes its 4-bit trim."""
    return (10 + trim % 4) / 10 * (1.0, 40 / 28, 2.0, 40 / 14)[trim // 4]


class TrimStep(unittest.TestCase):
    def test_bounds_are_geometric_means_over_the_start_trim(self):
        ratios = tuple(round(1000 * math.sqrt(nominal_current(trim) * nominal_current(trim + 1))
                             / nominal_current(9)) for trim in range(15))
        self.assertEqual(figures.TRIM_START, 9)
        self.assertEqual(figures.TRIM_RATIOS, ratios)
        self.assertEqual(figures.TRIM_BOUNDS,
                         (75, 82, 90, 98, 108, 118, 128, 138, 151, 165, 179, 196, 215, 236, 256))

    def test_picks_at_the_ends_and_in_the_middle(self):
        # the target sum keeps the start trim, and half or twice it asks for twice or half the current
        for total, trim in ((0, 0), (74, 0), (75, 1), (79, 1), (136, 7), (158, 9), (255, 14), (256, 15),
                            (316, 15), (4095, 15)):
            with self.subTest(total=total):
                self.assertEqual(figures.trim_for_sum(total), trim)

    def test_model_picks_as_the_rtl_at_every_sum(self):
        folder = build_folder("trim_step")
        program = os.path.join(folder, "trim_step_dump.vvp")
        picks = os.path.join(folder, "picks.txt")
        if os.path.exists(picks):
            os.remove(picks)
        subprocess.run(["iverilog", "-g2012", "-o", program, os.path.join(ROOT, "tests", "model", "trim_step_dump.sv"),
                        os.path.join(ROOT, "rtl", "calibration.sv")], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", program, f"+picks={picks}"], capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        with open(picks, encoding="utf-8") as handle:
            lines = handle.read().split("\n")[:-1]
        self.assertEqual(lines[0], f"start {figures.TRIM_START}")
        self.assertEqual(len(lines), 8192)
        mismatches = [f"rtl {line!r}, model {figures.trim_for_sum(total)}" for total, line in enumerate(lines[1:])
                      if line != f"{total} {figures.trim_for_sum(total)}"]
        self.assertEqual(mismatches, [], "\n".join(mismatches[:10]))


class Outputs(unittest.TestCase):
    def test_comparators_use_the_thresholds_of_the_mode(self):
        parameters = case("typical")
        loop = Loop(parameters, clock_hz=CLOCK, noise=False)
        for vctl, search, expected in ((0.49, 1, (1, 0)), (0.49, 0, (0, 0)), (0.51, 0, (1, 0)),
                                       (0.26, 1, (0, 1)), (0.26, 0, (0, 0)), (0.24, 0, (0, 1))):
            with self.subTest(vctl=vctl, search=search):
                loop.vctl = vctl
                above, below, _ = loop.clock4(0, 0, 0, search, 0, TRIM, 0)
                self.assertEqual((above, below), expected)

    def test_early_is_the_strobe_before_half_td(self):
        parameters = case("typical")
        loop = Loop(parameters, clock_hz=CLOCK, noise=False)
        threshold = PERIOD + TD / 2.0 + parameters.sampler_offset
        for shift, expected in ((-3e-12, 1), (3e-12, 0)):
            with self.subTest(shift=shift):
                loop.band = 0
                loop.vctl = figures.lock_vctl(loop, 0, threshold + shift)
                _, _, early = loop.clock4(0, 0, 0, 0, 0, TRIM, 0)
                self.assertEqual(early, expected)

    def test_outputs_reject_a_bad_level(self):
        loop = Loop(case("typical"), clock_hz=CLOCK, noise=False)
        with self.assertRaises(ValueError):
            loop.clock4(0, 1, 0, 0, 4, TRIM, 0)
        with self.assertRaises(ValueError):
            loop.clock4(0, 1, 0, 0, 0, 16, 0)
        with self.assertRaises(ValueError):
            loop.clock4(2, 1, 0, 0, 0, TRIM, 0)
        loop.clock4(0, 1, 0, 0, 3, 15, 0)
        self.assertEqual((loop.band, loop.trim), (3, 15))


class Pairing(unittest.TestCase):
    def released_late(self, release_delay):
        """Code 63, a line 40 ps slow and sel high, released on clkd after the reference edge.

        This is the design review's finding 1 with a larger error. At 20 ps the feedback edge follows
        its reference by less than the reset delay, so the reset swallows it and the pairing recovers.
        """

        def change(table):
            table["pfd"]["release_delay"] = release_delay
        parameters = case("typical", change)
        loop = Loop(parameters, clock_hz=CLOCK, noise=False)
        loop.start_locked(figures.lock_vctl(loop, 0, PERIOD + 63 / 64 * TD + LATE), 0, TRIM)
        loop.clock4(1, 0, 0, 0, 0, TRIM, 1)
        before = loop.vctl
        loop.clock4(1, 1, 0, 0, 0, TRIM, 0)
        return loop.vctl - before, parameters

    def test_late_feedback_pairs_with_the_next_reference(self):
        change, parameters = self.released_late(30e-12)
        current = parameters.pump_currents(0, TRIM, 0.4)[0]
        late = 63 / 64 * TD + LATE - TD
        # three whole down pulses from the feedback edge to the next reference, and a fourth cut by the window
        least = 3 * (PERIOD - late) * current / parameters.capacitance
        self.assertLess(change, -least, f"vctl moved {change * 1e3:.3f} mV")

    def test_feedback_after_its_counted_reference_is_up(self):
        change, parameters = self.released_late(0.0)
        current = parameters.pump_currents(0, TRIM, 0.4)[0]
        late = 63 / 64 * TD + LATE - TD
        expected = 4 * late * current / parameters.capacitance
        self.assertAlmostEqual(change, expected, delta=0.2 * expected, msg=f"vctl moved {change * 1e6:.1f} uV")


class SwappedPump(unittest.TestCase):
    def test_swapped_pump_does_not_lock(self):
        copy = build_folder("swapped")
        shutil.rmtree(copy)
        shutil.copytree(os.path.join(ROOT, "model", "ratstrobe_model"), os.path.join(copy, "ratstrobe_model"),
                        ignore=shutil.ignore_patterns("__pycache__"))
        subprocess.run(["patch", "-p1", "-s", "-d", copy, "-i",
                        os.path.join(ROOT, "tests", "model", "swapped_pump.patch")], check=True)
        with open(os.path.join(copy, "ratstrobe_model", "kernel.py"), encoding="utf-8") as handle:
            self.assertIn("charge -= up_current * (end - sf[UP_SINCE])", handle.read())
        table = os.path.join(ROOT, "tests", "cases", "model_linear.json")
        swapped = self.harness(copy, table)
        product = self.harness(os.path.join(ROOT, "model"), table)
        self.assertRegex(product, r"^error_ps = ")
        self.assertLess(float(product.split("=")[1]), 1.0, product)
        if swapped.startswith("error_ps"):
            self.assertGreater(float(swapped.split("=")[1]), 50.0, swapped)
        else:
            self.assertRegex(swapped, r"^lost = ")

    def harness(self, path, table):
        environment = dict(os.environ, PYTHONPATH=path)
        result = subprocess.run([sys.executable, "-c", HARNESS, table], env=environment, capture_output=True,
                                text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.strip()


class Noise(unittest.TestCase):
    def noisy_rms(self, noise, cycles=400000):
        def change(table):
            table["noise"].update(noise)
        parameters = case("linear", change)
        loop, modulator = figures.locked_loop(parameters, CLOCK, 1, TRIM, 0)
        loop._noisy = True
        record = figures.run(loop, modulator, 0, cycles)
        return record[20000:].std(), parameters

    def test_reference_jitter_is_low_passed(self):
        rms, parameters = self.noisy_rms({"reference": 1e-12})
        expected = 1e-12 * np.sqrt(DECAY_CODE_0 / (2.0 - DECAY_CODE_0))
        self.assertLess(abs(rms / expected - 1.0), 0.15, f"{rms * 1e15:.1f} fs against {expected * 1e15:.1f} fs")

    def test_line_jitter_is_high_passed(self):
        rms, _ = self.noisy_rms({"line_white": 1e-12}, 100000)
        expected = 1e-12 * np.sqrt(2.0 / (2.0 - DECAY_CODE_0))
        self.assertLess(abs(rms / expected - 1.0), 0.05)

    def test_estimate_integrates_the_same_transfer(self):
        frequencies = np.geomspace(1.0, CLOCK / 2.0, 200000)
        line, detector = figures.transfer_power(DECAY_CODE_0, frequencies, CLOCK)
        white = 2.0 / CLOCK
        self.assertAlmostEqual(np.trapezoid(detector * white, frequencies),
                               DECAY_CODE_0 / (2.0 - DECAY_CODE_0), delta=0.02 * DECAY_CODE_0 / 2.0)
        self.assertAlmostEqual(np.trapezoid(line * white, frequencies), 2.0 / (2.0 - DECAY_CODE_0), delta=0.01)


# code 0 weighs the up current alone
DECAY_CODE_0 = DECAY


class Modulated(unittest.TestCase):
    def test_run_and_modulator_agree_on_sel(self):
        loop, modulator = figures.locked_loop(case("linear"), CLOCK, 1, TRIM, 21)
        reference = Modulator()
        reference.state[:] = modulator.state
        record = figures.run(loop, modulator, 21, 4 * 64)
        self.assertEqual(len(record), 256)
        sels, _ = reference.run([21] * 64)
        self.assertEqual(sels.sum(), 21)
