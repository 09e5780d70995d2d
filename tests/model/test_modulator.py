import os
import subprocess
import unittest

import numpy as np

from ratstrobe_model.modulator import ERROR_1, ERROR_2, ERROR_LIMIT, Modulator

from . import ROOT
from .support import build_folder

FORCE = 1 << 6


def sequence():
    """Codes with changes, holds at both ends and at code 0, and two deposits beyond the error limit."""
    random = np.random.Generator(np.random.PCG64(7))
    entries = []
    for code, hold in ((63, 300), (0, 40), (1, 400), (62, 120), (33, 200), (33, 1), (0, 3), (17, 250)):
        entries += [code] * hold
    entries += [int(code) for code in random.integers(0, 64, 120)]
    entries += [63] * 40 + [63 | FORCE] + [63] * 60 + [62] * 100
    entries += [5] * 30 + [5 | FORCE] + [5] * 30 + [0] * 5 + [40] * 300
    return entries


class BitExact(unittest.TestCase):
    def test_sel_and_overflow_match_the_rtl(self):
        folder = build_folder("sigma_delta")
        entries = sequence()
        codes = os.path.join(folder, "codes.hex")
        bits = os.path.join(folder, "bits.txt")
        program = os.path.join(folder, "sigma_delta_dump.vvp")
        with open(codes, "w", encoding="utf-8") as handle:
            handle.write("".join(f"{entry:02x}\n" for entry in entries))
        if os.path.exists(bits):
            os.remove(bits)
        subprocess.run(["iverilog", "-g2012", "-o", program, os.path.join(ROOT, "tests", "model", "sigma_delta_dump.sv"),
                        os.path.join(ROOT, "rtl", "sigma_delta.sv")], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", program, f"+codes={codes}", f"+bits={bits}", f"+count={len(entries)}"],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        with open(bits, encoding="utf-8") as handle:
            lines = handle.read().split("\n")[:-1]
        self.assertEqual(len(lines), len(entries))

        modulator = Modulator()
        mismatches = []
        overflows = 0
        for index, (entry, line) in enumerate(zip(entries, lines)):
            if entry & FORCE:
                modulator.state[ERROR_1] = ERROR_LIMIT
                modulator.state[ERROR_2] = -ERROR_LIMIT
            sel, overflow = modulator.step(entry & 63)
            overflows += overflow
            if line != f"{sel} {overflow}":
                mismatches.append(f"edge {index}, code {entry & 63}: rtl {line!r}, model {sel} {overflow}")
        self.assertEqual(mismatches, [], "\n".join(mismatches[:10]))
        # each deposit holds overflow from its edge to the next code change: 1 + 60 and 1 + 30 edges
        self.assertEqual(overflows, 92)

    def test_mean_of_sel_is_code_over_64(self):
        for code in (1, 21, 32, 63):
            with self.subTest(code=code):
                modulator = Modulator()
                sels, overflows = modulator.run([code] * 8193)
                self.assertLessEqual(abs(int(sels[1:].sum()) - 128 * code), 64)
                self.assertEqual(int(overflows.sum()), 0)

    def test_code_0_holds_sel_low(self):
        modulator = Modulator()
        modulator.run([40] * 100)
        sels, _ = modulator.run([0] * 50)
        self.assertEqual(int(sels.sum()), 0)
        self.assertEqual(modulator.errors, (0, 0))

    def test_state_stays_inside_its_width(self):
        modulator = Modulator()
        modulator.run([63] * 10)
        modulator.state[ERROR_1] = ERROR_LIMIT
        modulator.state[ERROR_2] = -ERROR_LIMIT
        _, overflow = modulator.step(63)
        self.assertEqual(overflow, 1)
        self.assertEqual(modulator.errors[0], ERROR_LIMIT)
        self.assertEqual(modulator.state[ERROR_2], ERROR_LIMIT)
