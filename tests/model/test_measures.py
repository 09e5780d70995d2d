import math
import unittest

import numpy as np

from ratstrobe_model import ModelError
from ratstrobe_model.figures import decay_per_cycle, end_point_inl, relock_time, step_count, worst


class Worst(unittest.TestCase):
    def test_greatest_in_both_orders(self):
        self.assertEqual(worst([0.4, 1.3]), (1, 1.3))
        self.assertEqual(worst([1.3, 0.4]), (0, 1.3))

    def test_least_in_both_orders(self):
        self.assertEqual(worst([0.7, 0.5], largest=False), (1, 0.5))
        self.assertEqual(worst([0.5, 0.7], largest=False), (0, 0.5))

    def test_nothing_or_a_non_number_fails(self):
        with self.assertRaises(ModelError):
            worst([])
        with self.assertRaises(ModelError):
            worst([0.3, float("nan")])


class Fits(unittest.TestCase):
    def test_decay_of_a_known_exponential(self):
        for rate in (0.002, 0.004):
            with self.subTest(rate=rate):
                errors = 20e-12 * (1.0 - rate) ** np.arange(200)
                self.assertAlmostEqual(decay_per_cycle(errors), rate, delta=rate * 1e-6)
                self.assertAlmostEqual(decay_per_cycle(-errors), rate, delta=rate * 1e-6)

    def test_decay_of_a_bad_record_fails(self):
        with self.assertRaises(ModelError):
            decay_per_cycle([1e-12, 0.0, 0.0])
        with self.assertRaises(ModelError):
            decay_per_cycle([1e-12, float("nan"), 0.5e-12, 0.2e-12])

    def test_relock_of_a_known_exponential(self):
        period = 0.5e-9
        rate = 0.002
        cycles = np.arange(8000)
        crossing = math.log(10.0) / -math.log(1.0 - rate)
        for sign in (1.0, -1.0):
            with self.subTest(sign=sign):
                errors = sign * 20e-12 * (1.0 - rate) ** cycles
                time = relock_time(errors, period, window=32, within=2e-12, hold=0.5e-6)
                # the mean of the last 32 errors lags the newest one by about 16 cycles
                self.assertAlmostEqual(time / period, crossing + 16, delta=2)

    def test_relock_that_never_settles_is_none(self):
        errors = 20e-12 * np.ones(4000)
        self.assertIsNone(relock_time(errors, 0.5e-9))
        with self.assertRaises(ModelError):
            relock_time(np.full(4000, np.nan), 0.5e-9)

    def test_end_point_inl_of_a_known_bow(self):
        codes = np.arange(64)
        means = 500e-12 + codes * 1.26e-12 + 0.5e-12 * np.sin(np.pi * codes / 63)
        self.assertAlmostEqual(end_point_inl(means), 0.5e-12, delta=0.002e-12)
        self.assertAlmostEqual(end_point_inl(means[::-1]), 0.5e-12, delta=0.002e-12)
        self.assertAlmostEqual(end_point_inl(-means), 0.5e-12, delta=0.002e-12)


class Steps(unittest.TestCase):
    def test_crossing_counts_whole_clk4_cycles_and_the_synchronisers(self):
        threshold = 540e-12
        falling = np.where(np.arange(100) < 41, 560e-12, 520e-12)
        self.assertEqual(step_count(falling, True, threshold), 41 // 4 + 3)
        self.assertEqual(step_count(falling[::-1], False, threshold), 59 // 4 + 3)

    def test_no_crossing_is_none(self):
        self.assertIsNone(step_count(np.full(100, 560e-12), True, 540e-12))
        self.assertIsNone(step_count(np.full(100, 520e-12), False, 540e-12))
