"""Compare a library that nipcharge wrote with the cell models it was written from.

liberty-parser reads the library. Each model JSON is a `CellModel` in SI units, and every scalar
of it must agree with the library within 1e-6 relative. Every table must have the model's kind,
sizes and place, and agree at one point off the grid in both axes: the middle of the middle
interval of each axis, where both sides are interpolated bilinearly. A clock gate's statetable
rows are compared as text with single spaces.
"""

import json
import sys

import numpy as np
from liberty.parser import LibertyParser
from liberty.types import Group

from liberty_crosscheck import Unreadable, number, split_unit, text

TOLERANCE = 1e-6
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# Liberty's area is in square micrometres, the model's in square metres.
AREA_UNIT = 1e-12
TIME_VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition",
                  "related_pin_transition")
STORAGE_FIELDS = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset", "clear_preset_var1",
                  "clear_preset_var2")
CLOCK_GATE_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")
PIN_SCALARS = (("capacitance", "capacitance"), ("rise_capacitance", "capacitance"),
               ("fall_capacitance", "capacitance"), ("max_transition", "time"), ("min_capacitance", "capacitance"),
               ("max_capacitance", "capacitance"))


class Check:
    def __init__(self):
        self.scalars = 0
        self.tables = 0
        self.disagreements = []

    def fail(self, where, message):
        self.disagreements.append(f"{where}: {message}")

    def same_text(self, where, ours, group, name):
        """A text attribute, or its absence where the model has None."""
        found = group.get_attributes(name)
        self.scalars += 1
        theirs = text(found[0]) if len(found) == 1 else None
        if len(found) > 1:
            self.fail(where, f"the library gives {name} {len(found)} times")
        elif ours != theirs:
            self.fail(where, f"model has {ours!r}, the library {theirs!r}")

    def same_number(self, where, ours, group, name, scale):
        """A number attribute in the library's units against the model's SI value."""
        found = group.get_attributes(name)
        self.scalars += 1
        if ours is None:
            if found:
                self.fail(where, f"model has none, the library {text(found[0])!r}")
            return
        if len(found) != 1:
            self.fail(where, f"model has {ours!r}, the library gives {name} {len(found)} times")
            return
        try:
            theirs = number(found[0]) * scale
        except ValueError:
            self.fail(where, f"the library's {text(found[0])!r} is not a number")
            return
        if not close(ours, theirs):
            self.fail(where, f"model has {ours!r}, the library {theirs!r}")


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def si(value, base):
    """A unit such as `1ns` or (1, pf) in SI, whose base must be `base`."""
    amount, unit = split_unit(value)
    if not unit.lower().endswith(base) or unit[: len(unit) - len(base)] not in PREFIXES:
        raise Unreadable(f"unit {unit} is not a unit of {base}")
    return amount * PREFIXES[unit[: len(unit) - len(base)]]


def scales(lib):
    found = {}
    for name, base in (("time_unit", "s"), ("leakage_power_unit", "w"), ("voltage_unit", "v")):
        values = lib.get_attributes(name)
        if len(values) != 1:
            raise Unreadable(f"the library gives {name} {len(values)} times")
        found[name] = si(values[0], base)
    loads = lib.get_attributes("capacitive_load_unit")
    if len(loads) != 1:
        raise Unreadable(f"the library gives capacitive_load_unit {len(loads)} times")
    amount, unit = split_unit(loads[0])
    if unit.lower() not in ("ff", "pf"):
        raise Unreadable(f"capacitive_load_unit {unit} is not ff or pf")
    capacitance = amount * PREFIXES[unit[0].lower()]
    return {
        "time": found["time_unit"],
        "capacitance": capacitance,
        "leakage": found["leakage_power_unit"],
        # energy in the voltage unit times the capacitive load unit
        "energy": found["voltage_unit"] * capacitance,
    }


def variable_scale(variable, units):
    if variable in TIME_VARIABLES:
        return units["time"]
    if variable == "total_output_net_capacitance":
        return units["capacitance"]
    raise ValueError(f"table variable {variable} has no known unit")


def middle(axis):
    """The middle of the middle interval of an axis."""
    i = (len(axis) - 1) // 2
    return (axis[i] + axis[i + 1]) / 2


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation; a one-axis table has an empty index_2 and one value per row."""
    index_1 = np.asarray(index_1, dtype=float)
    values = np.asarray(values, dtype=float)
    i = min(max(int(np.searchsorted(index_1, x)) - 1, 0), len(index_1) - 2)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    if len(index_2) == 0:
        column = values.reshape(-1)
        return column[i] * (1 - tx) + column[i + 1] * tx
    index_2 = np.asarray(index_2, dtype=float)
    j = min(max(int(np.searchsorted(index_2, y)) - 1, 0), len(index_2) - 2)
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = values[i, j] * (1 - ty) + values[i, j + 1] * ty
    high = values[i + 1, j] * (1 - ty) + values[i + 1, j + 1] * ty
    return low * (1 - tx) + high * tx


def tables(check, where, ours, group, units):
    """The model's tables of one timing or internal_power group against the library's."""
    theirs = group.groups
    kinds = [t["kind"] for t in ours]
    found = [g.group_name for g in theirs]
    if kinds != found:
        check.fail(where, f"model has tables {kinds}, the library {found}")
        return
    for named, table in zip(ours, theirs):
        place = f"{where} {named['kind']}"
        check.tables += 1
        model = named["table"]
        value_scale = units["energy"] if named["kind"].endswith("_power") else units["time"]
        try:
            scale_1 = variable_scale(named["variable_1"], units)
            scale_2 = variable_scale(named["variable_2"], units) if named["variable_2"] else 1.0
            index_1 = np.asarray(table.get_array("index_1"), dtype=float).reshape(-1) * scale_1
            index_2 = (np.asarray(table.get_array("index_2"), dtype=float).reshape(-1) * scale_2
                       if named["variable_2"] else np.array([]))
            values = np.asarray(table.get_array("values"), dtype=float) * value_scale
        except (KeyError, ValueError, TypeError) as e:
            check.fail(place, f"the library's table cannot be read: {e}")
            continue
        rows = len(model["index_1"])
        columns = len(model["index_2"])
        shape = (rows, columns) if columns else (1, rows)
        if len(index_1) != rows or len(index_2) != columns or values.shape != shape:
            check.fail(place, f"model is {rows}x{columns}, the library {len(index_1)}x{len(index_2)} "
                              f"with values {values.shape}")
            continue
        x = middle(model["index_1"])
        y = middle(model["index_2"]) if columns else 0.0
        expected = interpolate(model["index_1"], model["index_2"], model["values"], x, y)
        got = interpolate(index_1, index_2, values if columns else values.reshape(-1, 1), x, y)
        if not close(expected, got):
            check.fail(place, f"at ({x:g}, {y:g}) model has {expected!r}, the library {got!r}")


def cell(check, lib, model, units):
    name = model["cell"]
    where = f"cell {name}"
    found = lib.get_groups("cell", name)
    if len(found) != 1:
        check.fail(where, f"the library holds {len(found)} cells of that name")
        return
    group = found[0]
    check.same_number(f"{where} area", model["area"], group, "area", AREA_UNIT)

    means = [entry["watts"] for entry in model["leakage"] if entry["when"] is None]
    check.same_number(f"{where} cell_leakage_power", means[0] if means else None, group, "cell_leakage_power",
                      units["leakage"])
    states = [entry for entry in model["leakage"] if entry["when"] is not None]
    written = group.get_groups("leakage_power")
    if len(states) != len(written):
        check.fail(f"{where} leakage_power", f"model has {len(states)} states, the library {len(written)}")
    for index, (state, theirs) in enumerate(zip(states, written)):
        place = f"{where} leakage_power {index}"
        check.same_text(f"{place} when", state["when"], theirs, "when")
        check.same_number(f"{place} value", state["watts"], theirs, "value", units["leakage"])

    storage = model["group"]
    stored = [g for g in group.groups if g.group_name in ("ff", "latch")]
    if storage is None:
        if stored:
            check.fail(f"{where} storage", "model has none, the library has one")
    elif len(stored) != 1 or stored[0].group_name != storage["kind"]:
        check.fail(f"{where} {storage['kind']}", f"the library has {[g.group_name for g in stored]}")
    else:
        variables = [text(a) for a in stored[0].args]
        check.scalars += 1
        if variables != storage["variables"]:
            check.fail(f"{where} {storage['kind']} variables", f"model has {storage['variables']}, the library {variables}")
        for field in STORAGE_FIELDS:
            check.same_text(f"{where} {storage['kind']} {field}", storage[field], stored[0], field)

    check.same_text(f"{where} clock_gating_integrated_cell", model.get("clock_gating_integrated_cell"), group,
                    "clock_gating_integrated_cell")
    statetable(check, f"{where} statetable", model.get("statetable"), group)

    pins = group.get_groups("pin")
    names = [text(p.args[0]) for p in pins]
    ours = [p["name"] for p in model["pins"]]
    if names != ours:
        check.fail(f"{where} pins", f"model has {ours}, the library {names}")
        return
    for pin, theirs in zip(model["pins"], pins):
        place = f"{where} pin {pin['name']}"
        check.same_text(f"{place} direction", pin["direction"], theirs, "direction")
        check.same_text(f"{place} function", pin["function"], theirs, "function")
        check.same_text(f"{place} state_function", pin.get("state_function"), theirs, "state_function")
        check.same_text(f"{place} internal_node", pin.get("internal_node"), theirs, "internal_node")
        check.same_text(f"{place} clock", "true" if pin["clock"] else None, theirs, "clock")
        for name in CLOCK_GATE_FLAGS:
            check.same_text(f"{place} {name}", "true" if pin.get(name) else None, theirs, name)
        check.same_text(f"{place} nextstate_type", pin["nextstate_type"], theirs, "nextstate_type")
        for name, kind in PIN_SCALARS:
            check.same_number(f"{place} {name}", pin[name], theirs, name, units[kind])
        arcs(check, place, pin, theirs, units)


def single_spaced(row):
    return " ".join(row.split())


def statetable(check, where, ours, group):
    found = group.get_groups("statetable")
    check.scalars += 1
    if ours is None:
        if found:
            check.fail(where, "model has none, the library has one")
        return
    if len(found) != 1:
        check.fail(where, f"the library has {len(found)}")
        return
    names = [text(a) for a in found[0].args]
    expected = [" ".join(ours["inputs"]), ours["internal"]]
    if names != expected:
        check.fail(where, f"model names {expected}, the library {names}")
    tables = found[0].get_attributes("table")
    if len(tables) != 1:
        check.fail(where, f"the library gives table {len(tables)} times")
        return
    rows = [single_spaced(row) for row in text(tables[0]).split(",")]
    expected = [single_spaced(row) for row in ours["rows"]]
    if len(rows) != len(expected):
        check.fail(where, f"model has {len(expected)} rows, the library {len(rows)}")
    for index, (row, theirs) in enumerate(zip(expected, rows)):
        if row != theirs:
            check.fail(f"{where} row {index}", f"model has {row!r}, the library {theirs!r}")


def arcs(check, place, pin, theirs, units):
    timings = theirs.get_groups("timing")
    if len(timings) != len(pin["timing"]):
        check.fail(f"{place} timing", f"model has {len(pin['timing'])} groups, the library {len(timings)}")
    for timing, group in zip(pin["timing"], timings):
        where = f"{place} {timing['timing_type']} from {timing['related_pin']}"
        for key in ("related_pin", "timing_type", "timing_sense", "when"):
            check.same_text(f"{where} {key}", timing[key], group, key)
        tables(check, where, timing["tables"], group, units)

    powers = theirs.get_groups("internal_power")
    if len(powers) != len(pin["internal_power"]):
        check.fail(f"{place} internal_power", f"model has {len(pin['internal_power'])} groups, the library {len(powers)}")
    for index, (power, group) in enumerate(zip(pin["internal_power"], powers)):
        where = f"{place} internal_power {index}"
        for key in ("related_pin", "when"):
            check.same_text(f"{where} {key}", power[key], group, key)
        tables(check, where, power["tables"], group, units)


def load(liberty_path, model_paths):
    models = []
    for path in model_paths:
        try:
            with open(path, encoding="utf-8") as f:
                model = json.load(f)
        except OSError as e:
            raise Unreadable(f"{path}: cannot read: {e.strerror}")
        except json.JSONDecodeError as e:
            raise Unreadable(f"{path}:{e.lineno}: not JSON: {e.msg}")
        if not isinstance(model, dict) or not isinstance(model.get("cell"), str) or not isinstance(model.get("pins"), list):
            raise Unreadable(f"{path}: holds no cell model")
        models.append((path, model))
    try:
        with open(liberty_path, encoding="utf-8") as f:
            source = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise Unreadable(f"{liberty_path}: cannot read: {e}")
    try:
        lib = LibertyParser().parse_liberty(source)
    except Exception as e:
        # liberty-parser counts lines from 0
        line = getattr(e, "line_num", None)
        place = f"{liberty_path}:{line + 1}" if line is not None else liberty_path
        raise Unreadable(f"{place}: liberty-parser cannot read it: {getattr(e, 'e', e)!r}")
    if not isinstance(lib, Group) or lib.group_name != "library":
        raise Unreadable(f"{liberty_path}: does not hold a library group")
    return lib, models


def main(argv):
    if len(argv) < 3:
        print("usage: liberty_written_check.py LIBERTY MODEL_JSON...", file=sys.stderr)
        return 1
    try:
        lib, models = load(argv[1], argv[2:])
        units = scales(lib)
    except (Unreadable, ValueError) as e:
        print(f"written check: {e}", file=sys.stderr)
        return 1

    check = Check()
    for path, model in models:
        try:
            cell(check, lib, model, units)
        except (KeyError, TypeError, IndexError, AttributeError) as e:
            check.fail(f"{path}", f"the model is garbled here ({type(e).__name__}: {e})")

    for line in check.disagreements:
        print(line)
    print(f"written check: {len(models)} cells, {check.scalars} scalars and {check.tables} tables at the middle "
          f"of their middle intervals compared, {len(check.disagreements)} disagree")
    return 1 if check.disagreements else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
