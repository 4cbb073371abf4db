"""Compare the tables of two folders of cell models, the CELL.json files that nipcharge liberty
writes beside each CELL.lib, and print the worst difference per cell and table kind.

Both folders must hold the same cells, each with the same tables on the same axes. Axes are
compared exactly, since both runs read them from the same committed grid or wrote them from
the same floats. Anything else fails with the table or file named.
"""

import json
import math
import sys
from pathlib import Path

# Time tables print in ps and energy tables in fJ.
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
ENERGY_KINDS = ("rise_power", "fall_power")
UNITS = {**{k: ("ps", 1e12) for k in TIME_KINDS}, **{k: ("fJ", 1e15) for k in ENERGY_KINDS}}


class Mismatch(Exception):
    pass


def related(group):
    return f" from {group['related_pin']}" if group.get("related_pin") else ""


def when(group):
    return f" when {group['when']}" if group.get("when") else ""


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Mismatch(f"{where}: {value!r} is no number")
    return float(value)


def table(named, where):
    """Axes and values of one named table, checked for shape."""
    kind = named["kind"]
    if kind not in UNITS:
        raise Mismatch(f"{where}: unknown table kind {kind!r}")
    t = named["table"]
    index_1 = [number(x, where) for x in t["index_1"]]
    index_2 = [number(x, where) for x in t["index_2"]]
    rows = t["values"]
    if len(rows) != len(index_1) or any(len(row) != max(len(index_2), 1) for row in rows):
        raise Mismatch(f"{where}: values do not fit {len(index_1)} by {len(index_2)} points")
    values = [[number(v, where) for v in row] for row in rows]
    return kind, index_1, index_2, values


def read(path):
    """Every table of one cell model by (group, kind). A timing group is named as nipcharge names
    it (`D from CLK setup_rising`), a power group as `Q power from CLK`, or `D power` for an
    input pin's own."""
    try:
        model = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as e:
        raise Mismatch(f"{path}: garbled at line {e.lineno}: {e.msg}") from e
    except (OSError, UnicodeDecodeError) as e:
        raise Mismatch(f"{path}: {e}") from e
    tables = {}
    try:
        if model["cell"] != path.stem:
            raise Mismatch(f"{path}: the model of cell {model['cell']}")
        for pin in model["pins"]:
            groups = [(f"{pin['name']} from {g['related_pin']} {g['timing_type']}{when(g)}", g) for g in pin["timing"]]
            groups += [(f"{pin['name']} power{related(g)}{when(g)}", g) for g in pin["internal_power"]]
            for name, group in groups:
                for named in group["tables"]:
                    kind, index_1, index_2, values = table(named, f"{path}: {name} {named['kind']}")
                    if (name, kind) in tables:
                        raise Mismatch(f"{path}: {name} {kind} is there twice")
                    tables[(name, kind)] = (index_1, index_2, values)
    except (KeyError, TypeError, AttributeError) as e:
        raise Mismatch(f"{path}: the model is garbled here ({type(e).__name__}: {e})") from e
    return tables


def models(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise Mismatch(f"{folder}: no such folder")
    found = {p.stem: p for p in sorted(folder.glob("*.json"))}
    if not found:
        raise Mismatch(f"{folder}: no cell model (CELL.json)")
    return found


def compare(a_dir, b_dir):
    """Lines of the worst absolute difference per cell and kind, cells and kinds in name order."""
    a, b = models(a_dir), models(b_dir)
    for cell in sorted(a.keys() ^ b.keys()):
        there, missing = (a_dir, b_dir) if cell in a else (b_dir, a_dir)
        raise Mismatch(f"{cell}: in {there} and missing from {missing}")
    lines = []
    for cell in sorted(a):
        ta, tb = read(a[cell]), read(b[cell])
        for name, kind in sorted(ta.keys() ^ tb.keys()):
            there = a_dir if (name, kind) in ta else b_dir
            raise Mismatch(f"{cell}: table {name} {kind} is only in {there}")
        # the first of equal differences stands
        worst = {}
        for (name, kind), (index_1, index_2, values) in sorted(ta.items()):
            other_1, other_2, other = tb[(name, kind)]
            if index_1 != other_1 or index_2 != other_2:
                raise Mismatch(f"{cell}: table {name} {kind} has other axes in {b_dir}")
            entry = worst.setdefault(kind, [-1.0, None, 0])
            entry[2] += 1
            for i, (row, other_row) in enumerate(zip(values, other)):
                for j, (x, y) in enumerate(zip(row, other_row)):
                    if abs(x - y) > entry[0]:
                        entry[0], entry[1] = abs(x - y), f"{name} [{i}][{j}]"
        for kind in sorted(worst):
            difference, at, count = worst[kind]
            unit, scale = UNITS[kind]
            lines.append(f"{cell} {kind}: {difference * scale:.4f} {unit} worst of {count} tables, at {at}")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: compare_tables.py A_DIR B_DIR", file=sys.stderr)
        return 2
    try:
        lines = compare(argv[1], argv[2])
    except Mismatch as e:
        print(f"compare tables: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
