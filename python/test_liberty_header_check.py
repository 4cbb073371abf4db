"""Tests for liberty_header_check.py on the reader's test header and edits of it."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "liberty_header_check.py"
HEADER = ROOT / "tests" / "cases" / "liberty" / "good_header.lib"


def check(shipped, written):
    return subprocess.run([sys.executable, str(SCRIPT), str(shipped), str(written)], capture_output=True, text=True, timeout=120)


class HeaderCheck(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.dir = Path(scratch.name)
        self.text = HEADER.read_text()

    def written(self, text):
        path = self.dir / "written.lib"
        path.write_text(text)
        return path

    def test_the_same_header_passes(self):
        run = check(HEADER, self.written(self.text))
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("0 disagree", run.stdout)

    def test_an_extra_template_of_ours_passes(self):
        ours = self.text.replace("  lu_table_template (width_3) {", "  lu_table_template (ours_2) {\n    variable_1 : related_pin_transition;\n    index_1 (\"0.1, 0.2\");\n  }\n  lu_table_template (width_3) {")
        self.assertEqual(check(HEADER, self.written(ours)).returncode, 0)

    def test_our_own_comment_and_no_date_pass(self):
        shipped = self.written(self.text.replace("  delay_model : table_lookup;", "  comment : \"casework\";\n  date : \"today\";\n  delay_model : table_lookup;"))
        ours = self.dir / "ours.lib"
        ours.write_text(self.text.replace("  delay_model : table_lookup;", "  comment : \"ours\";\n  delay_model : table_lookup;"))
        run = check(shipped, ours)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_a_threshold_just_off_fails(self):
        run = check(HEADER, self.written(self.text.replace("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 90.1;")))
        self.assertEqual(run.returncode, 1)
        self.assertIn("slew_upper_threshold_pct_rise is '90.1'", run.stdout)

    def test_another_corners_header_fails(self):
        # the cold operating conditions made the default, as in a library of the other corner
        cold = self.text.replace("default_operating_conditions : casework_typ;", "default_operating_conditions : casework_cold;")
        cold = cold.replace("nom_temperature : 25;", "nom_temperature : -40;").replace("nom_voltage : 1.2;", "nom_voltage : 1.32;")
        run = check(HEADER, self.written(cold))
        self.assertEqual(run.returncode, 1)
        self.assertIn("nom_temperature is '-40'", run.stdout)
        self.assertIn("default_operating_conditions is 'casework_cold'", run.stdout)

    def test_an_operating_condition_changed_or_missing_fails(self):
        changed = self.text.replace("    voltage : 1.32;", "    voltage : 1.3;")
        self.assertIn("operating_conditions (casework_cold): voltage", check(HEADER, self.written(changed)).stdout)
        start = self.text.index("  operating_conditions (casework_cold)")
        missing = self.text[:start] + self.text[self.text.index("  default_operating_conditions"):]
        run = check(HEADER, self.written(missing))
        self.assertEqual(run.returncode, 1)
        self.assertIn("operating_conditions (casework_cold) is missing", run.stdout)

    def test_a_missing_attribute_fails(self):
        run = check(HEADER, self.written(self.text.replace("  slew_derate_from_library : 0.5;\n", "")))
        self.assertEqual(run.returncode, 1)
        self.assertIn("slew_derate_from_library is missing", run.stdout)

    def test_missing_garbled_or_empty_files_fail(self):
        self.assertEqual(check(HEADER, self.dir / "none.lib").returncode, 1)
        garbled = check(HEADER, self.written(self.text.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"")[:-20]))
        self.assertEqual(garbled.returncode, 1)
        self.assertIn("cannot read", garbled.stderr)
        empty = self.dir / "empty.lib"
        empty.write_text("library (empty) {\n}\n")
        run = check(empty, self.written(self.text))
        self.assertEqual(run.returncode, 1)
        self.assertIn("no header attribute", run.stderr)


if __name__ == "__main__":
    unittest.main()
