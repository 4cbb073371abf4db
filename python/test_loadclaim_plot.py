"""Tests for loadclaim_plot.py on small tables written here."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loadclaim_plot  # noqa: E402

HEADER = ",".join(loadclaim_plot.COLUMNS)
ROWS = [
    "sg13g2_dlhrq_1,qint,1,1,11.2034,11.2034,95.25,95.25,0,0",
    "sg13g2_dlhrq_1,qint,1,39,11.2,11.48,100,97,0.025,-0.03",
    "sg13g2_dfrbp_1,net6,0,300,14.08,14.05,412,414.6,-0.00213068,0.00631068",
]


class LoadclaimPlot(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.dir = Path(scratch.name)

    def write(self, lines):
        path = self.dir / "loadclaim.csv"
        path.write_text("\n".join([HEADER] + lines) + "\n")
        return path

    def test_differences_and_errors(self):
        differences, errors = loadclaim_plot.read(self.write(ROWS))
        self.assertEqual(len(differences), 3)
        self.assertAlmostEqual(differences[1], 0.28)
        self.assertAlmostEqual(errors[1], -3.0)

    def test_garbled_line_fails_with_its_number(self):
        cases = [
            (ROWS[1].replace(",39,", ",39,,"), r"loadclaim.csv:3: 11 fields where 10"),
            (ROWS[1].replace(",11.48,", ",many,"), r"loadclaim.csv:3: qcrit_reused_fc 'many' is not a number"),
            (ROWS[1].replace(",1,39,", ",2,39,"), r"loadclaim.csv:3: state '2'"),
            (ROWS[1].replace(",0.025,", ",-0.025,"), r"loadclaim.csv:3: qcrit_error is -0.025"),
            (ROWS[1].replace(",-0.03", ",-0.0309278"), r"loadclaim.csv:3: delay_error is"),
        ]
        for line, expected in cases:
            path = self.write([ROWS[0], line, ROWS[2]])
            with self.assertRaisesRegex(loadclaim_plot.Garbled, expected):
                loadclaim_plot.read(path)

    def test_wrong_header_fails(self):
        path = self.dir / "loadclaim.csv"
        path.write_text(HEADER.replace("load_ff", "load_pf") + "\n" + ROWS[0] + "\n")
        with self.assertRaisesRegex(loadclaim_plot.Garbled, r"loadclaim.csv:1: the column line"):
            loadclaim_plot.read(path)

    def test_empty_sample_fails(self):
        with self.assertRaisesRegex(loadclaim_plot.Garbled, r"no rows"):
            loadclaim_plot.read(self.write([]))
        path = self.dir / "empty.csv"
        path.write_text("")
        with self.assertRaisesRegex(loadclaim_plot.Garbled, r"empty.csv is empty"):
            loadclaim_plot.read(path)

    def test_value_just_past_a_bin_edge_lands_in_the_next_bin(self):
        bins = loadclaim_plot.edges([0.1, 0.3000001, -0.1], 0.1)
        self.assertEqual([round(e, 6) for e in bins], [-0.1, 0.0, 0.1, 0.2, 0.3, 0.4])
        bins = loadclaim_plot.edges([0.1, 0.2999999, -0.1000001], 0.1)
        self.assertEqual([round(e, 6) for e in bins], [-0.2, -0.1, 0.0, 0.1, 0.2, 0.3])

    def test_bins_widen_past_forty(self):
        self.assertEqual(len(loadclaim_plot.edges([0.0, 0.395], 0.01)), 41)
        self.assertAlmostEqual(loadclaim_plot.edges([0.405, 0.0], 0.01)[1], 0.02)

    def test_small_table_writes_a_png(self):
        png = self.dir / "plots" / "loadclaim.png"
        png.parent.mkdir()
        run = subprocess.run(
            [sys.executable, str(Path(loadclaim_plot.__file__)), str(self.write(ROWS)), str(png)],
            capture_output=True,
            text=True,
            timeout=120,
        )
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(png.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def test_missing_file_fails(self):
        run = subprocess.run(
            [sys.executable, str(Path(loadclaim_plot.__file__)), str(self.dir / "none.csv"), str(self.dir / "x.png")],
            capture_output=True,
            text=True,
            timeout=120,
        )
        self.assertEqual(run.returncode, 1)
        self.assertIn("none.csv", run.stderr)
        self.assertFalse((self.dir / "x.png").exists())


if __name__ == "__main__":
    unittest.main()
