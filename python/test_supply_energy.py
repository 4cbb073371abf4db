"""Tests for supply_energy.py on waveforms whose integral is known by hand."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "supply_energy.py"


def run(text, *extra):
    with tempfile.TemporaryDirectory() as scratch:
        wave = Path(scratch) / "wave.txt"
        wave.write_text(text)
        args = ["--vdd", "1.2", "--start", "1e-9", "--end", "3e-9", "--quiet", "0.5e-9", "--load", "1e-14", *extra]
        return subprocess.run([sys.executable, str(SCRIPT), str(wave), *args], capture_output=True, text=True, timeout=60)


# 1 uA of leakage throughout, and a 1 mA square pulse from 1.5 to 2 ns on uneven time points
WAVE = """time v(q) i(vdd)
0 0 -1e-6
0.7e-9 0 -1e-6
1.5e-9 0 -1e-6
1.5e-9 0 -1.001e-3
1.8e-9 0.5 -1.001e-3
2e-9 1.2 -1.001e-3
2e-9 1.2 -1e-6
4e-9 1.2 -1e-6
"""


class SupplyEnergy(unittest.TestCase):
    def test_a_square_pulse_beyond_leakage(self):
        # 1 mA for 0.5 ns at 1.2 V is 6e-13 J; one rising output at 10 fF takes 1.44e-14 J
        done = run(WAVE, "--rising", "1")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(float(done.stdout) / (6e-13 - 1.44e-14), 1.0, places=9)

    def test_no_rising_output_keeps_the_load(self):
        done = run(WAVE, "--rising", "0")
        self.assertAlmostEqual(float(done.stdout) / 6e-13, 1.0, places=9)

    def test_a_missing_column_fails(self):
        done = run(WAVE.replace("i(vdd)", "i(vss)"), "--rising", "0")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no column i(vdd)", done.stderr)

    def test_a_garbled_row_fails(self):
        done = run(WAVE.replace("0.7e-9 0 -1e-6", "0.7e-9 0"), "--rising", "0")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("2 fields for 3 names", done.stderr)

    def test_a_window_past_the_waveform_fails(self):
        done = run(WAVE.replace("4e-9 1.2 -1e-6\n", ""), "--rising", "0")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("outside the waveform", done.stderr)


if __name__ == "__main__":
    unittest.main()
