import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import results  # noqa: E402

ROWS = [
    {"name": "td", "figure": "blocks.td_ps", "min": 50, "max": 150, "unit": "ps", "about": "TD (transistors)"},
    {"name": "jitter", "figure": "blocks.jitter_ps", "max": 1.5, "unit": "ps", "corners": ["ss"],
     "about": "pattern jitter (model)"},
]


def run_folder(folder, logs):
    for (bench, corner), text in logs.items():
        path = Path(folder) / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text, encoding="utf-8")
    return folder


class Table(unittest.TestCase):
    def test_each_corner_in_its_column(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, {("blocks", "tt"): "td_ps = 80.7\n", ("blocks", "ss"): "td_ps = 160.2\njitter_ps = 0.4\n",
                                ("blocks", "ff"): "note\ntd_ps = 40.5\n"})
            lines = results.table(folder, ROWS).splitlines()
        self.assertEqual(lines[2], "| td | 50 to 150 ps | 80.7 ps | 160.2 ps (missed) | 40.5 ps (missed) | "
                                   "schematic, blocks bench |")
        self.assertEqual(lines[3], "| jitter | at most 1.5 ps |  | 0.4 ps |  | model, blocks bench |")

    def test_a_figure_not_printed_is_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, {("blocks", "tt"): "td_ps = 80.7\n"})
            lines = results.table(folder, ROWS).splitlines()
        self.assertIn("| 80.7 ps | no figure | no figure |", lines[2])

    def test_a_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, {("blocks", "tt"): "td_ps = 80.7ps\n"})
            with self.assertRaises(results.ResultsError):
                results.table(folder, ROWS)

    def test_a_row_of_unknown_source_fails(self):
        row = dict(ROWS[0], about="TD", figure="other.td_ps")
        with self.assertRaises(results.ResultsError):
            results.source(row)

    def test_markers_are_needed_once(self):
        text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
        self.assertEqual(results.replace_between(text, "new"), f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n")
        with self.assertRaises(results.ResultsError):
            results.replace_between("no markers", "new")
        with self.assertRaises(results.ResultsError):
            results.replace_between(text + results.BEGIN, "new")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"results: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
