import io
import json
import os
import unittest
from contextlib import redirect_stderr, redirect_stdout

from ratstrobe_model import ModelError, offset
from ratstrobe_model.__main__ import main

from .support import build_folder, case, case_table

CLOCK = 2.0e9
PERIOD = 1.0 / CLOCK
TD = 80.7e-12
RESET = 23e-12
# band 1 at trim 9 and band 0 at trim 0 on the linear table, whose up and down currents are equal
BAND_1_TRIM_9 = 1e-6 * 11 / 14 * 9 * 5 / 9
BAND_0_TRIM_0 = 2.2727e-6


def with_charge(injection=0.0, leakage=0.0):
    def change(table):
        table["injection"] = injection
        table["leakage"] = leakage
    return change


class SettledOffset(unittest.TestCase):
    def test_a_charge_a_cycle_settles_at_its_time_at_the_pump_current(self):
        for charge in (2e-18, -2e-18):
            with self.subTest(charge=charge):
                found = offset.settled_offset(case("linear", with_charge(injection=charge)), CLOCK, 1, 9, 32)
                self.assertAlmostEqual(found, -charge / BAND_1_TRIM_9, delta=0.01e-12)

    def test_leakage_out_of_vctl_settles_late(self):
        for current in (2e-9, -2e-9):
            with self.subTest(current=current):
                found = offset.settled_offset(case("linear", with_charge(leakage=current)), CLOCK, 1, 9, 32)
                self.assertAlmostEqual(found, current * PERIOD / BAND_1_TRIM_9, delta=0.01e-12)

    def test_nothing_settles_on_the_target(self):
        self.assertLess(abs(offset.settled_offset(case("linear"), CLOCK, 1, 9, 32)), 0.002e-12)


class Parts(unittest.TestCase):
    def test_parts_come_apart_and_add_up(self):
        table = case("linear", with_charge(injection=1e-18, leakage=2e-9))
        result = offset.offset(table, CLOCK, 1, 9, 32, up_scale=1.02, path=0.4e-12)
        epsilon = 0.02
        current = BAND_1_TRIM_9 * (1.0 + epsilon / 2)
        parts = result["parts"]
        self.assertAlmostEqual(result["current"], current, delta=1e-10)
        self.assertAlmostEqual(parts["injection"], -1e-18 / current, delta=0.01e-12)
        self.assertAlmostEqual(parts["leakage"], 2e-9 * PERIOD / current, delta=0.01e-12)
        ratio = -epsilon * (TD / 4 + RESET) / (1.0 + epsilon / 2)
        self.assertAlmostEqual(parts["ratio"], ratio, delta=0.03 * abs(ratio))
        self.assertAlmostEqual(result["path"], 0.4e-12)
        self.assertAlmostEqual(result["loop"], sum(parts.values()), delta=0.02e-12)
        self.assertAlmostEqual(result["offset"], result["loop"] + 0.4e-12, delta=1e-18)

    def test_an_up_current_below_the_down_current_settles_late(self):
        result = offset.offset(case("linear"), CLOCK, 1, 9, 32, up_scale=0.98)
        self.assertGreater(result["parts"]["ratio"], 0.8e-12)

    def test_the_least_current_takes_its_own_pump(self):
        table = case("linear", with_charge(injection=1e-18))
        own = offset.offset(table, CLOCK, 1, 9, 32)
        least = offset.offset(table, CLOCK, 1, 9, 32, pump_band=0, pump_trim=0)
        self.assertAlmostEqual(least["current"], BAND_0_TRIM_0, delta=1e-11)
        self.assertAlmostEqual(least["offset"] / own["offset"], BAND_1_TRIM_9 / BAND_0_TRIM_0, delta=0.01)

    def test_a_setting_outside_the_pump_or_a_bad_scale_fails(self):
        for arguments in ({"pump_band": 4}, {"pump_trim": -1}, {"up_scale": 0.0}, {"up_scale": float("nan")},
                          {"path": float("inf")}):
            with self.subTest(arguments=arguments), self.assertRaises(ModelError):
                offset.offset(case("linear"), CLOCK, 1, 9, 32, **arguments)


class Command(unittest.TestCase):
    def run_command(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = main(arguments)
        return status, output.getvalue(), errors.getvalue()

    def test_prints_the_offset_and_its_parts(self):
        folder = build_folder("offset")
        path = os.path.join(folder, "charge.json")
        table = case_table("linear")
        table.update(injection=2e-18, leakage=0.0)
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(table, handle)
        status, output, _ = self.run_command(["offset", path, "--band", "1", "--trim", "9", "--path-offset", "0.5e-12"])
        self.assertEqual(status, 0)
        values = dict(line.split(" = ") for line in output.splitlines())
        expected = -2e-18 / BAND_1_TRIM_9 * 1e12
        self.assertAlmostEqual(float(values["offset_injection_ps"]), expected, delta=0.01)
        self.assertAlmostEqual(float(values["offset_ps"]), expected + 0.5, delta=0.01)

    def test_a_negative_path_offset_in_exponent_form_after_an_equals_sign(self):
        folder = build_folder("offset")
        path = os.path.join(folder, "negative.json")
        table = case_table("linear")
        table.update(injection=0.0, leakage=0.0)
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(table, handle)
        status, output, _ = self.run_command(["offset", path, "--band", "1", "--trim", "9",
                                              "--path-offset=-9.4e-13"])
        self.assertEqual(status, 0)
        values = dict(line.split(" = ") for line in output.splitlines())
        self.assertAlmostEqual(float(values["offset_path_ps"]), -0.94, delta=0.001)

    def test_without_band_and_trim_or_on_a_garbled_table_it_fails(self):
        status, _, errors = self.run_command(["offset", os.path.join(os.path.dirname(__file__), "..", "cases",
                                                                      "model_linear.json")])
        self.assertEqual(status, 2)
        self.assertIn("offset needs --band and --trim", errors)
        status, _, _ = self.run_command(["offset", os.path.join(os.path.dirname(__file__), "..", "cases",
                                                                 "model_garbled.json"), "--band", "1", "--trim", "9"])
        self.assertEqual(status, 2)
        status, _, _ = self.run_command(["offset", os.path.join(build_folder("offset"), "absent.json"),
                                         "--band", "1", "--trim", "9"])
        self.assertEqual(status, 2)
