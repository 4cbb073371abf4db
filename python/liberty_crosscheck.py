"""Compare nipcharge's reading of a Liberty file with liberty-parser's.

Every attribute of the dump that `liberty::dump` writes, the ones it marks absent included,
is looked up in liberty-parser's tree of the same file, and any disagreement or unreadable
input fails the run.
"""

import json
import sys

from liberty.parser import LibertyParser
from liberty.types import EscapedString, Group, WithUnit

HEADER_GROUPS = ("operating_conditions", "lu_table_template", "power_lut_template")
STORAGE_GROUPS = ("ff", "latch")


class Unreadable(Exception):
    pass


class Check:
    def __init__(self):
        self.compared = 0
        self.disagreements = []

    def record(self, where, ours, theirs, same):
        self.compared += 1
        if not same:
            self.disagreements.append(f"{where}: dump has {ours!r}, liberty-parser has {theirs!r}")

    def refuse(self, where, message):
        self.compared += 1
        self.disagreements.append(f"{where}: {message}")


def text(value):
    """A liberty-parser value as the text it was written with, quotes and continuations dropped."""
    if isinstance(value, EscapedString):
        return value.value.replace("\\\r\n", "").replace("\\\n", "")
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def number(value):
    if isinstance(value, bool):
        raise ValueError("a flag is not a number")
    if isinstance(value, (int, float)):
        return float(value)
    return float(text(value))


def split_unit(value):
    """`1ns` or (1, pf) as (1.0, 'ns') or (1.0, 'pf')."""
    if isinstance(value, list):
        if len(value) != 2:
            raise ValueError("a unit needs a value and a name")
        return number(value[0]), text(value[1])
    if isinstance(value, WithUnit):
        return float(value.value), value.unit
    written = text(value).strip()
    at = next((i for i, c in enumerate(written) if c.isalpha()), len(written))
    return float(written[:at]), written[at:].strip()


def same_leaf(ours, theirs):
    """Whether a JSON leaf equals a liberty-parser attribute value."""
    if isinstance(ours, bool):
        return text(theirs) == ("true" if ours else "false")
    if isinstance(ours, (int, float)):
        try:
            return number(theirs) == float(ours)
        except ValueError:
            return False
    if isinstance(ours, str):
        return text(theirs) == ours
    if isinstance(ours, dict) and set(ours) == {"value", "unit"}:
        try:
            return split_unit(theirs) == (float(ours["value"]), ours["unit"])
        except ValueError:
            return False
    if isinstance(ours, list):
        try:
            values = [float(v) for item in theirs for v in text(item).split(",")]
        except (TypeError, ValueError):
            return False
        return values == [float(v) for v in ours]
    return False


def attribute(check, group, name, ours, where):
    """One attribute of `group`, present in the dump or marked absent with null."""
    found = group.get_attributes(name)
    if ours is None:
        check.record(where, None, [text(v) for v in found] or None, not found)
    elif not found:
        check.refuse(where, f"dump has {ours!r}, liberty-parser lacks the attribute")
    elif len(found) > 1:
        check.refuse(where, f"liberty-parser holds {len(found)} values {[text(v) for v in found]}")
    else:
        theirs = found[0]
        shown = [text(v) for v in theirs] if isinstance(theirs, list) else text(theirs)
        check.record(where, ours, shown, same_leaf(ours, theirs))


def name_of(group):
    return text(group.args[0]) if group.args else None


def expect_keys(check, ours, keys, where):
    """Refuses keys that this script does not know how to compare."""
    for key in sorted(set(ours) - set(keys)):
        check.refuse(f"{where} {key}", "the cross-check does not know this attribute")


def header(check, lib, ours):
    where = "header"
    known = {"name", *HEADER_GROUPS}
    check.record(f"{where} name", ours.get("name"), name_of(lib), ours.get("name") == name_of(lib))
    for key, value in sorted(ours.items()):
        if key not in known:
            attribute(check, lib, key, value, f"{where} {key}")

    for kind in HEADER_GROUPS:
        groups = lib.get_groups(kind)
        listed = ours.get(kind) or []
        names = [g["name"] for g in listed]
        theirs = [name_of(g) for g in groups]
        check.record(f"{where} {kind} names", names, theirs, names == theirs)
        for entry, group in zip(listed, groups):
            for key, value in sorted(entry.items()):
                if key != "name":
                    attribute(check, group, key, value, f"{where} {kind} {entry['name']} {key}")


def pin(check, group, ours, where):
    keys = [k for k in ours if k not in ("name", "timing")]
    for key in sorted(keys):
        attribute(check, group, key, ours[key], f"{where} {key}")

    timings = group.get_groups("timing")
    check.record(f"{where} timing groups", len(ours["timing"]), len(timings), len(ours["timing"]) == len(timings))
    for index, (timing, theirs) in enumerate(zip(ours["timing"], timings)):
        place = f"{where} timing {index} ({timing.get('related_pin')})"
        tables = [g.group_name for g in theirs.groups]
        check.record(f"{place} tables", timing.get("tables"), tables, timing.get("tables") == tables)
        for key in sorted(k for k in timing if k != "tables"):
            attribute(check, theirs, key, timing[key], f"{place} {key}")


def pins(check, group, ours, where):
    groups = group.get_groups("pin")
    names = [p["name"] for p in ours]
    theirs = [name_of(g) for g in groups]
    check.record(f"{where} pins", names, theirs, names == theirs)
    for entry in ours:
        found = [g for g in groups if name_of(g) == entry["name"]]
        if len(found) != 1:
            check.refuse(f"{where} pin {entry['name']}", f"liberty-parser holds {len(found)} such pins")
            continue
        pin(check, found[0], entry, f"{where} pin {entry['name']}")


def storage(check, group, ours, where):
    groups = [g for g in group.groups if g.group_name in STORAGE_GROUPS]
    if ours is None:
        check.record(f"{where} ff or latch", None, [g.group_name for g in groups] or None, not groups)
        return
    if len(groups) != 1:
        check.refuse(f"{where} {ours.get('group')}", f"liberty-parser holds {len(groups)} ff or latch groups")
        return
    theirs = groups[0]
    place = f"{where} {ours['group']}"
    check.record(f"{place} group", ours["group"], theirs.group_name, ours["group"] == theirs.group_name)
    variables = [text(a) for a in theirs.args]
    check.record(f"{place} variables", ours["variables"], variables, ours["variables"] == variables)
    for key in sorted(k for k in ours if k not in ("group", "variables")):
        attribute(check, theirs, key, ours[key], f"{place} {key}")


def rows_of(table):
    """Statetable rows as liberty-parser holds them, split the way the dump splits them."""
    rows = []
    for row in text(table).split(","):
        written = " ".join(row.split())
        fields = [field.split() for field in written.split(":")]
        rows.append({"text": written, "fields": fields})
    return rows


def statetable(check, group, ours, where):
    groups = group.get_groups("statetable")
    if ours is None:
        check.record(f"{where} statetable", None, len(groups) or None, not groups)
        return
    if len(groups) != 1:
        check.refuse(f"{where} statetable", f"liberty-parser holds {len(groups)} statetable groups")
        return
    theirs = groups[0]
    place = f"{where} statetable"
    args = [text(a).split() for a in theirs.args]
    check.record(f"{place} inputs and internals", [ours["inputs"], ours["internals"]], args,
                 [ours["inputs"], ours["internals"]] == args)

    tables = theirs.get_attributes("table")
    if len(tables) != 1:
        check.refuse(f"{place} table", f"liberty-parser holds {len(tables)} table attributes")
        return
    rows = rows_of(tables[0])
    check.record(f"{place} rows", len(ours["rows"]), len(rows), len(ours["rows"]) == len(rows))
    for index, (row, their) in enumerate(zip(ours["rows"], rows)):
        check.record(f"{place} row {index} text", row["text"], their["text"], row["text"] == their["text"])
        fields = [row["input"], row["current"], row["next"]]
        check.record(f"{place} row {index} fields", fields, their["fields"], fields == their["fields"])


CELL_KEYS = ("name", "area", "cell_leakage_power", "clock_gating_integrated_cell", "dont_use", "pins", "storage", "statetable",
             "test_cell")


def cell(check, lib, name, ours):
    where = f"cell {name}"
    if ours is None:
        check.refuse(where, "the dump has no such cell")
        return
    found = lib.get_groups("cell", name)
    if len(found) != 1:
        check.refuse(where, f"liberty-parser holds {len(found)} cells of that name")
        return
    theirs = found[0]
    expect_keys(check, ours, CELL_KEYS, where)
    check.record(f"{where} name", ours["name"], name_of(theirs), ours["name"] == name_of(theirs))
    for key in ("area", "cell_leakage_power", "clock_gating_integrated_cell", "dont_use"):
        attribute(check, theirs, key, ours[key], f"{where} {key}")
    pins(check, theirs, ours["pins"], where)
    storage(check, theirs, ours["storage"], where)
    statetable(check, theirs, ours["statetable"], where)

    tests = theirs.get_groups("test_cell")
    if ours["test_cell"] is None:
        check.record(f"{where} test_cell", None, len(tests) or None, not tests)
    elif len(tests) != 1:
        check.refuse(f"{where} test_cell", f"liberty-parser holds {len(tests)} test_cell groups")
    else:
        test = ours["test_cell"]
        place = f"{where} test_cell"
        expect_keys(check, test, ("pins", "storage", "statetable"), place)
        pins(check, tests[0], test["pins"], place)
        storage(check, tests[0], test["storage"], place)
        statetable(check, tests[0], test["statetable"], place)


def load(liberty_path, json_path):
    try:
        with open(json_path, encoding="utf-8") as f:
            dump = json.load(f)
    except OSError as e:
        raise Unreadable(f"{json_path}: cannot read: {e.strerror}")
    except json.JSONDecodeError as e:
        raise Unreadable(f"{json_path}:{e.lineno}: not JSON: {e.msg}")
    if not isinstance(dump, dict) or not isinstance(dump.get("header"), dict) or not isinstance(dump.get("cells"), dict):
        raise Unreadable(f"{json_path}: holds no header and cells objects")
    if not dump["cells"]:
        raise Unreadable(f"{json_path}: holds no cell, so nothing of the cells would be compared")

    wanted = set(dump["cells"])
    return read_library(liberty_path, lambda name: text(name) in wanted), dump


def read_library(liberty_path, cells):
    """liberty-parser's tree of a library, with the cells whose names `cells` accepts."""
    try:
        with open(liberty_path, encoding="utf-8") as f:
            source = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise Unreadable(f"{liberty_path}: cannot read: {e}")
    parser = LibertyParser()
    parser.set_cell_name_filter(cells)
    try:
        lib = parser.parse_liberty(source)
    except Exception as e:
        # liberty-parser counts lines from 0
        line = getattr(e, "line_num", None)
        place = f"{liberty_path}:{line + 1}" if line is not None else liberty_path
        raise Unreadable(f"{place}: liberty-parser cannot read it: {getattr(e, 'e', e)!r}")
    if not isinstance(lib, Group) or lib.group_name != "library":
        raise Unreadable(f"{liberty_path}: does not hold a library group")
    return lib


def main(argv):
    if len(argv) != 3:
        print("usage: liberty_crosscheck.py LIBERTY JSON", file=sys.stderr)
        return 1
    try:
        lib, dump = load(argv[1], argv[2])
    except Unreadable as e:
        print(f"crosscheck: {e}", file=sys.stderr)
        return 1

    check = Check()
    header(check, lib, dump["header"])
    for name, ours in sorted(dump["cells"].items()):
        try:
            cell(check, lib, name, ours)
        except (KeyError, TypeError, AttributeError) as e:
            check.refuse(f"cell {name}", f"the dump is garbled here ({type(e).__name__}: {e})")

    for line in check.disagreements:
        print(line)
    print(f"crosscheck: {check.compared} attributes compared, {len(check.disagreements)} disagree")
    return 1 if check.disagreements else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
