"""Tests for compare_tables.py on copies of the two case cell models."""

import json
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "compare_tables.py"
CASES = ROOT / "tests" / "cases" / "liberty"
CELLS = ("casework_dfrbp", "casework_dlhrq")


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True, timeout=60)


class CompareTables(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.a = Path(scratch.name) / "a"
        self.b = Path(scratch.name) / "b"
        for folder in (self.a, self.b):
            folder.mkdir()
            for cell in CELLS:
                shutil.copy(CASES / f"{cell}.model.json", folder / f"{cell}.json")

    def edit(self, cell, change, folder=None):
        """Applies `change` to the latch's or flip-flop's model in folder b."""
        path = (folder or self.b) / f"{cell}.json"
        model = json.loads(path.read_text(encoding="utf-8"))
        change(model)
        path.write_text(json.dumps(model, indent=2), encoding="utf-8")

    def passes(self):
        result = run(self.a, self.b)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return result.stdout.splitlines()

    def fails(self, *texts):
        result = run(self.a, self.b)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        for text in texts:
            self.assertIn(text, result.stderr)
        return result.stderr

    def line(self, lines, start):
        found = [line for line in lines if line.startswith(start)]
        self.assertEqual(len(found), 1, lines)
        return found[0]

    def test_equal_folders_differ_by_nothing(self):
        lines = self.passes()
        # dfrbp: 4 delay kinds, 2 constraint kinds, 2 power kinds; dlhrq: 4 and 2
        self.assertEqual(len(lines), 14, lines)
        self.assertTrue(all(" 0.0000 " in line for line in lines), lines)
        self.assertEqual(
            self.line(lines, "casework_dlhrq cell_rise:"),
            "casework_dlhrq cell_rise: 0.0000 ps worst of 2 tables, at Q from D combinational [0][0]",
        )
        self.assertIn("worst of 2 tables, at CLK power when D [0][0]", self.line(lines, "casework_dfrbp rise_power:"))

    def test_the_worst_difference_is_taken_in_either_order(self):
        # cell_rise of Q from D and of Q from GATE, 1 and 2 ps apart, then 2 and 1 ps
        def shift(first, second):
            def change(model):
                timing = model["pins"][0]["timing"]
                timing[0]["tables"][0]["table"]["values"][3][4] += first
                timing[1]["tables"][0]["table"]["values"][1][2] -= second
            return change

        self.edit("casework_dlhrq", shift(1e-12, 2e-12))
        self.assertEqual(
            self.line(self.passes(), "casework_dlhrq cell_rise:"),
            "casework_dlhrq cell_rise: 2.0000 ps worst of 2 tables, at Q from GATE rising_edge [1][2]",
        )
        shutil.copy(CASES / "casework_dlhrq.model.json", self.b / "casework_dlhrq.json")
        self.edit("casework_dlhrq", shift(2e-12, 1e-12))
        self.assertEqual(
            self.line(self.passes(), "casework_dlhrq cell_rise:"),
            "casework_dlhrq cell_rise: 2.0000 ps worst of 2 tables, at Q from D combinational [3][4]",
        )

    def test_energy_prints_in_femtojoules(self):
        def change(model):
            model["pins"][0]["internal_power"][0]["tables"][1]["table"]["values"][0][1] += 0.25e-15

        self.edit("casework_dfrbp", change)
        line = self.line(self.passes(), "casework_dfrbp fall_power:")
        self.assertEqual(line, "casework_dfrbp fall_power: 0.2500 fJ worst of 2 tables, at Q power from CLK [0][1]")

    def test_axes_one_step_apart_fail(self):
        def change(model):
            axis = model["pins"][0]["timing"][2]["tables"][1]["table"]["index_2"]
            axis[3] = math.nextafter(axis[3], math.inf)

        self.edit("casework_dlhrq", change)
        self.fails("casework_dlhrq: table Q from RESET_B clear fall_transition has other axes in")

    def test_a_table_in_one_folder_only_fails(self):
        def drop(model):
            del model["pins"][1]["timing"][1]["tables"][1]

        self.edit("casework_dlhrq", drop)
        self.fails("table D from GATE hold_falling fall_constraint is only in", str(self.a))

        def add(model):
            model["pins"][1]["timing"][1]["tables"].append(dict(model["pins"][1]["timing"][1]["tables"][0], kind="fall_constraint"))

        self.edit("casework_dlhrq", add)
        self.passes()
        self.edit("casework_dlhrq", add)
        self.fails("D from GATE hold_falling fall_constraint is there twice")

    def test_a_table_under_another_when_is_another_table(self):
        def when(model):
            model["pins"][1]["timing"][0]["when"] = "RESET_B"

        self.edit("casework_dlhrq", when)
        self.fails("table D from GATE setup_falling fall_constraint is only in", str(self.a))
        self.edit("casework_dlhrq", when, self.a)
        self.passes()

    def test_a_cell_in_one_folder_only_fails(self):
        (self.b / "casework_dfrbp.json").unlink()
        self.fails("casework_dfrbp: in", f"missing from {self.b}")
        shutil.copy(CASES / "casework_dfrbp.model.json", self.b / "casework_dfrbp.json")
        (self.a / "casework_dlhrq.json").unlink()
        self.fails("casework_dlhrq: in", f"missing from {self.a}")

    def test_an_empty_or_missing_folder_fails(self):
        for cell in CELLS:
            (self.a / f"{cell}.json").unlink()
        self.fails("no cell model")
        shutil.rmtree(self.a)
        self.fails("no such folder")

    def test_garbled_models_fail(self):
        path = self.b / "casework_dfrbp.json"
        text = (CASES / "casework_dfrbp.model.json").read_text(encoding="utf-8").splitlines()
        text[9] = text[9].rstrip(",")
        path.write_text("\n".join(text), encoding="utf-8")
        self.fails(f"{path}: garbled at line 11")

        shutil.copy(CASES / "casework_dfrbp.model.json", path)
        self.edit("casework_dfrbp", lambda m: m["pins"][0].pop("timing"))
        self.fails("the model is garbled here (KeyError: 'timing')")

        shutil.copy(CASES / "casework_dfrbp.model.json", path)
        self.edit("casework_dfrbp", lambda m: m["pins"][0]["timing"][0]["tables"][0]["table"]["values"][2].pop())
        self.fails("Q from CLK rising_edge cell_rise: values do not fit 8 by 7 points")

        shutil.copy(CASES / "casework_dfrbp.model.json", path)
        self.edit("casework_dfrbp", lambda m: m["pins"][0]["timing"][0]["tables"][0]["table"]["values"][2].__setitem__(1, None))
        self.fails("Q from CLK rising_edge cell_rise: None is no number")

        shutil.copy(CASES / "casework_dfrbp.model.json", path)
        self.edit("casework_dfrbp", lambda m: m.__setitem__("cell", "casework_dlhrq"))
        self.fails("the model of cell casework_dlhrq")

        shutil.copy(CASES / "casework_dfrbp.model.json", path)
        self.edit("casework_dfrbp", lambda m: m["pins"][0]["timing"][0]["tables"][0].__setitem__("kind", "cell_rose"))
        self.fails("unknown table kind 'cell_rose'")

    def test_usage(self):
        result = run(self.a)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
