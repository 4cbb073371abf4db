"""Tests for liberty_crosscheck.py on a two-cell library and its dump."""

import json
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "liberty_crosscheck.py"
CASES = ROOT / "tests" / "cases" / "crosscheck"
LIBERTY = CASES / "casework.lib"
DUMP = CASES / "casework.json"


def crosscheck(liberty, dump):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(liberty), str(dump)],
        capture_output=True,
        text=True,
        timeout=120,
    )


class Crosscheck(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = Path(scratch.name)

    def planted(self, change):
        """The case dump with `change` applied, written to a scratch file."""
        dump = json.loads(DUMP.read_text(encoding="utf-8"))
        change(dump["cells"])
        path = self.scratch / "planted.json"
        path.write_text(json.dumps(dump, indent=2), encoding="utf-8")
        return path

    def assert_disagrees(self, result, line):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(line, result.stdout.splitlines())
        self.assertRegex(result.stdout, r"crosscheck: \d+ attributes compared, 1 disagree\n$")

    def test_matching_pair_passes(self):
        result = crosscheck(LIBERTY, DUMP)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "crosscheck: 220 attributes compared, 0 disagree\n")

    def test_numeric_difference_fails(self):
        def area(cells):
            cells["casework_dfrbp"]["area"] = 41.5

        # One step to the next float is the smallest difference there is.
        def capacitance(cells):
            clock = cells["casework_dfrbp"]["pins"][1]
            clock["capacitance"] = math.nextafter(clock["capacitance"], 1.0)

        plants = {
            "cell casework_dfrbp area: dump has 41.5, liberty-parser has '41.25'": area,
            "cell casework_dfrbp pin CLK capacitance: dump has 0.0031000000000000003, "
            "liberty-parser has '0.0031'": capacitance,
        }
        for line, change in plants.items():
            with self.subTest(line=line):
                self.assert_disagrees(crosscheck(LIBERTY, self.planted(change)), line)

    def test_string_difference_fails(self):
        def data_in(cells):
            cells["casework_dlhq"]["storage"]["data_in"] = "!D"

        result = crosscheck(LIBERTY, self.planted(data_in))
        self.assert_disagrees(result, "cell casework_dlhq latch data_in: dump has '!D', liberty-parser has 'D'")

    def test_null_cell_fails(self):
        def drop(cells):
            cells["casework_dlhq"] = None

        result = crosscheck(LIBERTY, self.planted(drop))
        self.assert_disagrees(result, "cell casework_dlhq: the dump has no such cell")

    def test_dump_without_cells_fails(self):
        def empty(cells):
            cells.clear()

        result = crosscheck(LIBERTY, self.planted(empty))
        self.assertEqual(result.returncode, 1)
        self.assertIn("holds no cell", result.stderr)

    def test_missing_liberty_fails(self):
        missing = self.scratch / "absent.lib"
        result = crosscheck(missing, DUMP)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith(f"crosscheck: {missing}: cannot read"), result.stderr)

    def test_missing_dump_fails(self):
        missing = self.scratch / "absent.json"
        result = crosscheck(LIBERTY, missing)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(result.stderr, f"crosscheck: {missing}: cannot read: No such file or directory\n")

    def test_truncated_dump_fails_at_its_line(self):
        text = DUMP.read_text(encoding="utf-8")
        cut = text.index('"area": 41.25') + len('"area": 41')
        line = text[:cut].count("\n") + 1
        truncated = self.scratch / "truncated.json"
        truncated.write_text(text[:cut], encoding="utf-8")

        result = crosscheck(LIBERTY, truncated)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith(f"crosscheck: {truncated}:{line}: not JSON"), result.stderr)

    def test_truncated_liberty_fails_at_its_line(self):
        text = LIBERTY.read_text(encoding="utf-8")
        cut = text.index('clocked_on : "CLK";') + len("clocked_on : ")
        line = text[:cut].count("\n") + 1
        truncated = self.scratch / "truncated.lib"
        truncated.write_text(text[:cut], encoding="utf-8")

        result = crosscheck(truncated, DUMP)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith(f"crosscheck: {truncated}:{line}: liberty-parser cannot read"),
                        result.stderr)


if __name__ == "__main__":
    unittest.main()
