import contextlib
import io
import os
import subprocess
import sys
import unittest
from unittest import mock

import numpy as np

from ratstrobe_model import ParameterError, Parameters, figures
from ratstrobe_model.parameters import ModelError
from ratstrobe_model.__main__ import COMMANDS, main

from . import ROOT
from .support import build_folder, case

GARBLED = os.path.join(ROOT, "tests", "cases", "model_garbled.json")


def absent():
    path = os.path.join(build_folder(), "absent.json")
    if os.path.exists(path):
        os.remove(path)
    return path


class Tables(unittest.TestCase):
    def test_typical_and_linear_tables_load(self):
        for name in ("typical", "linear"):
            with self.subTest(name=name):
                parameters = Parameters.load(os.path.join(ROOT, "tests", "cases", f"model_{name}.json"))
                self.assertEqual(parameters.corner, "tt")
                self.assertAlmostEqual(parameters.td, 80.7e-12)

    def test_a_table_clock_keeps_its_own_sweep(self):
        parameters = case("typical")
        for index, clock in enumerate(parameters.line_clocks):
            with self.subTest(clock=clock):
                grid, delay = parameters.line_at(clock)
                np.testing.assert_array_equal(grid, parameters.line_vctl[index])
                np.testing.assert_array_equal(np.isnan(delay), np.isnan(parameters.line_delay[index]))
        grid, delay = parameters.line_at(1.8e9)
        at = int(np.argmin(abs(grid - 0.3)))
        self.assertTrue(np.isnan(delay[0][at - 2]))
        self.assertAlmostEqual(delay[0][at], 0.695e-9, delta=0.001e-9)

    def test_missing_table_fails(self):
        path = absent()
        with self.assertRaises(ParameterError) as caught:
            Parameters.load(path)
        self.assertIn("absent.json", str(caught.exception))
        self.assertIn("cannot read", str(caught.exception))

    def test_garbled_table_fails(self):
        with self.assertRaises(ParameterError) as caught:
            Parameters.load(GARBLED)
        self.assertIn("not JSON", str(caught.exception))

    def assert_names(self, change, *words):
        with self.assertRaises(ParameterError) as caught:
            case("typical", change)
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_missing_key_is_named(self):
        self.assert_names(lambda table: table.pop("capacitance"), "capacitance", "missing")
        self.assert_names(lambda table: table["thresholds"].pop("vlow_in"), "thresholds.vlow_in", "missing")
        self.assert_names(lambda table: table["pump"]["up"].pop("2,3"), "pump.up.2,3", "missing")
        self.assert_names(lambda table: table["pump"]["down"].pop("3,15"), "pump.down.3,15", "missing")
        self.assert_names(lambda table: table.pop("pump_ratio_3sigma"), "pump_ratio_3sigma", "missing")

    def test_garbled_key_is_named(self):
        self.assert_names(lambda table: table.update(td="80.7 ps"), "td", "expected a number")
        self.assert_names(lambda table: table.update(capacitans=5e-12), "capacitans", "unknown key")
        self.assert_names(lambda table: table["pump"]["up"].update({"0,16": [1e-6] * 6}), "pump.up.0,16",
                          "unknown key", "trim 0 to 15")
        self.assert_names(lambda table: table["line"][1]["delay"][2].pop(), "line[1].delay[2]", "entries")
        self.assert_names(lambda table: table["line"][0]["delay"][0].reverse(), "line[0].delay[0]", "fall")
        self.assert_names(lambda table: table["noise"].update(reference=-1e-12), "noise.reference")
        self.assert_names(lambda table: table["thresholds"].update(vhigh=0.2), "thresholds", "order")


class Commands(unittest.TestCase):
    def test_every_figure_fails_on_a_bad_table(self):
        for path in (absent(), GARBLED):
            for command in sorted(COMMANDS):
                with self.subTest(command=command, path=os.path.basename(path)):
                    out = io.StringIO()
                    error = io.StringIO()
                    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(error):
                        status = main([command, path])
                    self.assertEqual(status, 2)
                    self.assertEqual(out.getvalue(), "")
                    self.assertIn(os.path.basename(path), error.getvalue())

    def test_command_line_exits_non_zero(self):
        environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "model"))
        result = subprocess.run([sys.executable, "-m", "ratstrobe_model", "inl", GARBLED], env=environment,
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("not JSON", result.stderr)

    def test_one_figure_that_fails_leaves_the_others(self):
        path = os.path.join(ROOT, "tests", "cases", "model_linear.json")

        def fails(*arguments, **keywords):
            raise ModelError("calibration fails: a planted failure")
        inl = {"inl": 0.5e-12, "nominal": 0.4e-12, "up_scale": 1.0, "band": 1, "trim": 2, "calibration": ""}
        pattern = {"jitter": 0.3e-12, "code": 5, "band": 1, "trim": 2}
        random = {"jitter": 1.1e-12, "code": 32, "band": 1, "trim": 2}
        out = io.StringIO()
        error = io.StringIO()
        with mock.patch.object(figures, "bandwidth_table", fails), mock.patch.object(figures, "inl", return_value=inl), \
                mock.patch.object(figures, "pattern_jitter", return_value=pattern), \
                mock.patch.object(figures, "random_jitter", return_value=random), \
                mock.patch.object(figures, "relock", fails), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(error):
            status = main(["figures", path])
        self.assertEqual(status, 1)
        for line in ("inl_ps = 0.5", "pattern_jitter_ps = 0.3000", "random_jitter_ps = 1.1000"):
            self.assertIn(line, out.getvalue())
        self.assertNotIn("bandwidth_min_mhz", out.getvalue())
        self.assertNotIn("relock_ns", out.getvalue())
        self.assertIn("not made: bandwidth, relock", error.getvalue())

