"""Tests for histories_table.py on small tables written here."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import histories_table  # noqa: E402

COLUMNS = "cell,node,kind,state,pins,holds,history,duty,periods,corner,temperature,vdd,load,tau_rise,tau_fall,charge,step,iterations"


def row(node, history, charge, kind="storage"):
    return f"sg13g2_dlhrq_1,{node},{kind},1,D=0 GATE=0 RESET_B=1,qint=1 qint_b=0,{history},,,mos_tt,27,1.2,10,10,100,{charge},0.0977,7"


def placed(node, history, charge, kind="storage"):
    """A row with the strike and left-out columns of the newer table."""
    return row(node, history, charge, kind) + ",6.7679,net89=0.7778 net60=1.4431"


class HistoriesTable(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.dir = Path(scratch.name)

    def write(self, lines):
        path = self.dir / "qcrit.csv"
        path.write_text("# header\n" + COLUMNS + "\n" + "\n".join(lines) + "\n")
        return path

    def test_spread_in_either_order(self):
        for charges in ([11.38, 11.20, 11.29], [11.29, 11.20, 11.38]):
            lines = [row("qint", h, c) for h, c in zip(("first", "second", "dss-50"), charges)]
            ((_, got),) = histories_table.read(self.write(lines))
            self.assertAlmostEqual(histories_table.spread(got), 0.18)

    def test_missing_history_and_other_kinds(self):
        lines = [row("qint", "first", 11.38), row("GATE_B", "first", 31.49, kind="upset")]
        text = histories_table.table(histories_table.read(self.write(lines)))
        self.assertIn("| sg13g2_dlhrq_1 | qint | 1 | 11.38 | miss | miss | miss | miss |  |", text)
        self.assertNotIn("GATE_B", text)

    def test_garbled_line_fails_with_its_number(self):
        path = self.write([row("qint", "first", 11.38), row("qint", "second", "many")])
        with self.assertRaisesRegex(histories_table.Garbled, r"qcrit.csv:4: charge 'many'"):
            histories_table.read(path)
        path = self.write([row("qint", "first", 11.38) + ",extra"])
        with self.assertRaisesRegex(histories_table.Garbled, r"qcrit.csv:3: 19 fields"):
            histories_table.read(path)

    def write_as(self, name, columns, lines):
        path = self.dir / name
        path.write_text("# header\n" + columns + "\n" + "\n".join(lines) + "\n")
        return path

    def test_moves_against_an_older_table(self):
        old = self.write_as("old.csv", COLUMNS, [row("qint", "first", 11.38), row("qint", "second", 11.20), row("GATE_B", "first", 31.49, kind="upset")])
        newer = COLUMNS + ",strike,left_out"
        new = self.write_as("new.csv", newer, [placed("qint", "first", 11.38), placed("qint", "second", 11.15), placed("qint", "dss-50", 11.15)])
        both, only_new, only_old = histories_table.moves(histories_table.read_all(new), histories_table.read_all(old))
        self.assertEqual(len(both), 2)
        self.assertEqual([k[6] for k in only_new], ["dss-50"])
        self.assertEqual([k[1] for k in only_old], ["GATE_B"])
        text = histories_table.moved_table(histories_table.read(new), both)
        self.assertIn("| sg13g2_dlhrq_1 | qint | 1 | +0.00 | -0.05 | miss | new | miss |", text)

    def test_largest_move_either_way_and_order(self):
        up = ("c", "a", "upset", "1", "p", "h", "first")
        down = ("c", "b", "upset", "1", "p", "h", "first")
        for pairs in ([(up, 0.30), (down, -0.31)], [(down, -0.31), (up, 0.30)]):
            self.assertEqual(histories_table.largest_move(dict(pairs), "upset"), (down, -0.31))
        self.assertIsNone(histories_table.largest_move({up: 0.3}, "glitch"))
        text = histories_table.summary({up: 0.0, down: -0.31}, [], [])
        self.assertIn("- upset: 2 rows in both tables, the largest move -0.3100 fC at c b=1 [p] first", text)
        self.assertIn("- storage: no row in both tables", text)
        self.assertIn("- upset: 1 rows in both tables, none moved", histories_table.summary({up: 0.0}, [], []))

    def test_repeated_row_or_garbled_older_table_fails(self):
        path = self.write_as("old.csv", COLUMNS, [row("qint", "first", 11.38), row("qint", "first", 11.40)])
        with self.assertRaisesRegex(histories_table.Garbled, r"old.csv:4: a second row"):
            histories_table.read_all(path)
        path = self.write_as("old.csv", COLUMNS, [row("qint", "first", "x")])
        with self.assertRaisesRegex(histories_table.Garbled, r"old.csv:3: charge 'x'"):
            histories_table.read_all(path)
        path = self.write_as("old.csv", "cell,node,charge", ["a,b,1"])
        with self.assertRaisesRegex(histories_table.Garbled, r"no column kind"):
            histories_table.read_all(path)

    def test_missing_older_table_fails(self):
        new = self.write([row("qint", "first", 11.38)])
        run = subprocess.run(
            [sys.executable, str(Path(histories_table.__file__)), str(new), "--against", str(self.dir / "none.csv")],
            capture_output=True,
            text=True,
            timeout=60,
        )
        self.assertEqual(run.returncode, 1)
        self.assertIn("none.csv", run.stderr)

    def test_missing_file_fails(self):
        run = subprocess.run(
            [sys.executable, str(Path(histories_table.__file__)), str(self.dir / "none.csv")],
            capture_output=True,
            text=True,
            timeout=60,
        )
        self.assertEqual(run.returncode, 1)
        self.assertIn("none.csv", run.stderr)


if __name__ == "__main__":
    unittest.main()
