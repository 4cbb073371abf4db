"""Tests for liberty_written_check.py on the written case library and its three cell models."""

import json
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "liberty_written_check.py"
CASES = ROOT / "tests" / "cases" / "liberty"
LIBERTY = CASES / "casework_written.lib"
MODELS = [CASES / "casework_dfrbp.model.json", CASES / "casework_dlhrq.model.json",
          CASES / "casework_madeup_slgcp.model.json"]


def check(liberty, models):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(liberty), *map(str, models)],
        capture_output=True,
        text=True,
        timeout=120,
    )


class WrittenCheck(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = Path(scratch.name)

    def planted(self, change, which=0):
        """The models with `change` applied to the one at `which`, written to a scratch file."""
        model = json.loads(MODELS[which].read_text(encoding="utf-8"))
        change(model)
        path = self.scratch / "planted.model.json"
        path.write_text(json.dumps(model), encoding="utf-8")
        return [path if i == which else m for i, m in enumerate(MODELS)]

    def edited_liberty(self, old, new):
        text = LIBERTY.read_text(encoding="utf-8")
        self.assertIn(old, text)
        path = self.scratch / "edited.lib"
        path.write_text(text.replace(old, new, 1), encoding="utf-8")
        return path

    def assert_disagrees(self, result, start, count=1):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertTrue(any(line.startswith(start) for line in lines), result.stdout)
        self.assertTrue(lines[-1].endswith(f"compared, {count} disagree"), lines[-1])

    def test_matching_pair_passes(self):
        result = check(LIBERTY, MODELS)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(
            result.stdout,
            "written check: 3 cells, 334 scalars and 55 tables at the middle of their middle intervals compared, "
            "0 disagree\n",
        )

    def test_table_value_at_the_point_fails(self):
        # The middle of the 8x7 table lies between rows 3 and 4 and columns 3 and 4.
        def thousandfold(model):
            model["pins"][0]["timing"][0]["tables"][0]["table"]["values"][4][3] *= 1000

        # One corner of four carries a quarter of the weight at the point, so 6e-6 on it is
        # about 1.5e-6 there, past the limit, and 2e-6 about 0.5e-6, within it.
        def past(model):
            model["pins"][0]["timing"][0]["tables"][2]["table"]["values"][3][4] *= 1 + 6e-6

        def within(model):
            model["pins"][0]["timing"][0]["tables"][2]["table"]["values"][3][4] *= 1 + 2e-6

        result = check(LIBERTY, self.planted(thousandfold))
        self.assert_disagrees(result, "cell casework_dfrbp pin Q rising_edge from CLK cell_rise: at (")
        result = check(LIBERTY, self.planted(past))
        self.assert_disagrees(result, "cell casework_dfrbp pin Q rising_edge from CLK cell_fall: at (")
        result = check(LIBERTY, self.planted(within))
        self.assertEqual(result.returncode, 0, result.stdout)

    def test_one_axis_table_fails(self):
        def power(model):
            model["pins"][1]["internal_power"][0]["tables"][1]["table"]["values"][3][0] *= 1.01

        result = check(LIBERTY, self.planted(power))
        self.assert_disagrees(result, "cell casework_dfrbp pin CLK internal_power 0 fall_power: at (")

    def test_table_shape_fails(self):
        def shorter(model):
            table = model["pins"][2]["timing"][0]["tables"][0]["table"]
            table["index_1"].pop()
            table["values"].pop()

        result = check(LIBERTY, self.planted(shorter))
        self.assert_disagrees(result, "cell casework_dfrbp pin D setup_rising from CLK rise_constraint: model is 4x4")

    def test_scalar_differences_fail(self):
        def capacitance(model):
            pin = model["pins"][1]
            pin["rise_capacitance"] = pin["rise_capacitance"] * (1 + 2e-6)

        def area(model):
            model["area"] *= 1000

        def function(model):
            model["pins"][0]["function"] = "IQN"

        def when(model):
            model["leakage"][2]["when"] = "CLK&D&!RESET_B&Q"

        plants = {
            "cell casework_dfrbp pin CLK rise_capacitance: model has": capacitance,
            "cell casework_dfrbp area: model has": area,
            "cell casework_dfrbp pin Q function: model has 'IQN', the library 'IQ'": function,
            "cell casework_dfrbp leakage_power 1 when": when,
        }
        for start, change in plants.items():
            with self.subTest(start=start):
                self.assert_disagrees(check(LIBERTY, self.planted(change)), start)

    def test_clock_gate_attributes_fail_where_model_and_library_differ(self):
        gate = "cell casework_madeup_slgcp"

        def row(model):
            model["statetable"]["rows"][4] = "H - - : - : L"

        def node(model):
            model["statetable"]["internal"] = "int_CLK"

        def kind(model):
            model["clock_gating_integrated_cell"] = "latch_posedge"

        def state_function(model):
            model["pins"][1]["state_function"] = "CLK*GATE"

        def internal_node(model):
            model["pins"][0]["internal_node"] = "net6"

        def test_pin(model):
            model["pins"][4]["clock_gate_test_pin"] = False

        plants = {
            f"{gate} statetable row 4: model has 'H - - : - : L', the library 'H - - : - : N'": row,
            f"{gate} statetable: model names ['CLK GATE SCE', 'int_CLK']": node,
            f"{gate} clock_gating_integrated_cell: model has 'latch_posedge'": kind,
            f"{gate} pin GCLK state_function: model has 'CLK*GATE', the library 'CLK*int_GATE'": state_function,
            f"{gate} pin int_GATE internal_node: model has 'net6'": internal_node,
            f"{gate} pin SCE clock_gate_test_pin: model has None, the library 'true'": test_pin,
        }
        for start, change in plants.items():
            with self.subTest(start=start):
                self.assert_disagrees(check(LIBERTY, self.planted(change, which=2)), start)

        edits = {
            f"{gate} statetable row 1: model has 'L L H : - : H', the library 'L L H : - : L'":
                ("L L H : - : H", "L L H : - : L"),
            f"{gate} pin GATE clock_gate_enable_pin: model has 'true', the library None":
                ("      clock_gate_enable_pin : true;\n", ""),
            f"{gate} statetable: model has 5 rows, the library 4": (",\\\n               H - - : - : N", ""),
            f"{gate} pin int_GATE direction: model has 'internal', the library 'input'":
                ("direction : internal;", "direction : input;"),
        }
        for start, (old, new) in edits.items():
            with self.subTest(start=start):
                self.assert_disagrees(check(self.edited_liberty(old, new), MODELS), start)

    def test_unit_factor_of_1000_fails(self):
        result = check(self.edited_liberty('time_unit : "1ns"', 'time_unit : "1ps"'), MODELS)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cell casework_dfrbp pin CLK max_transition: model has", result.stdout)
        result = check(self.edited_liberty('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'), MODELS)
        self.assert_disagrees(result, "cell casework_dfrbp cell_leakage_power", count=7)

    def test_missing_pin_and_cell_fail(self):
        def extra(model):
            model["pins"].append(dict(model["pins"][-1], name="SET_B"))

        self.assert_disagrees(check(LIBERTY, self.planted(extra)), "cell casework_dfrbp pins: model has")

        def renamed(model):
            model["cell"] = "nokit_dfrbp"

        self.assert_disagrees(check(LIBERTY, self.planted(renamed)),
                              "cell nokit_dfrbp: the library holds 0 cells of that name")

    def test_unreadable_inputs_fail(self):
        missing = self.scratch / "absent.lib"
        result = check(missing, MODELS)
        self.assertEqual((result.returncode, result.stdout), (1, ""))
        self.assertTrue(result.stderr.startswith(f"written check: {missing}: cannot read"), result.stderr)

        truncated = self.scratch / "truncated.model.json"
        truncated.write_text(MODELS[0].read_text(encoding="utf-8")[:200], encoding="utf-8")
        result = check(LIBERTY, [truncated])
        self.assertEqual((result.returncode, result.stdout), (1, ""))
        self.assertIn("not JSON", result.stderr)

        empty = self.scratch / "empty.model.json"
        empty.write_text("{}", encoding="utf-8")
        result = check(LIBERTY, [empty])
        self.assertEqual(result.returncode, 1)
        self.assertIn("holds no cell model", result.stderr)

        result = check(self.edited_liberty('voltage_unit : "1V"', 'voltage_unit : "1A"'), MODELS)
        self.assertEqual(result.returncode, 1)
        self.assertIn("unit A is not a unit of v", result.stderr)

        result = check(LIBERTY, [])
        self.assertEqual(result.returncode, 1)
        self.assertIn("usage", result.stderr)

    def test_interpolation_off_the_grid_in_both_axes(self):
        sys.path.insert(0, str(ROOT / "python"))
        from liberty_written_check import interpolate, middle

        # x = 1.5 is halfway, y = 12.5 a quarter of the way: rows give 1.5 and 3.25, mean 2.375
        values = [[1.0, 3.0, 4.0], [2.0, 7.0, 9.0], [5.0, 6.0, 20.0]]
        self.assertTrue(math.isclose(interpolate([1, 2, 4], [10, 20, 50], values, 1.5, 12.5), 2.375))
        # x = 3 and y = 41 in the last intervals: rows give 8.4 and 15.8, mean 12.1
        self.assertTrue(math.isclose(interpolate([1, 2, 4], [10, 20, 50], values, 3.0, 41.0), 12.1))
        self.assertTrue(math.isclose(interpolate([1, 3], [], [[10.0], [30.0]], 2.5, 0.0), 25.0))
        self.assertEqual(middle([1, 2, 4, 8]), 3.0)
        self.assertEqual(middle([1, 2, 4]), 3.0)


if __name__ == "__main__":
    unittest.main()
