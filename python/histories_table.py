"""Print the Qcrit of each storage node and state under every history as a markdown table."""

import csv
import sys

HISTORIES = ("first", "second", "dss-2", "dss-50", "dss-98")


class Garbled(Exception):
    pass


def records(path, needed):
    """Each data line of a table as (line number, row by column), the column line checked for `needed`."""
    with open(path, newline="") as f:
        lines = [(n, line) for n, line in enumerate(f, start=1) if not line.startswith("#")]
    if not lines:
        raise Garbled(f"{path}: no column line")
    header = next(csv.reader([lines[0][1]]))
    for name in needed:
        if name not in header:
            raise Garbled(f"{path}: no column {name}")
    out = []
    for n, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise Garbled(f"{path}:{n}: {len(fields)} fields where {len(header)} columns are named")
        out.append((n, dict(zip(header, fields))))
    return out


def charge_of(path, n, row):
    try:
        return float(row["charge"])
    except ValueError:
        raise Garbled(f"{path}:{n}: charge {row['charge']!r} is not a number") from None


def read(path):
    """Storage rows by (cell, node, state), each a map from history to charge or None for a miss."""
    rows = {}
    order = []
    for n, row in records(path, ("cell", "node", "kind", "state", "history", "charge")):
        if row["kind"] != "storage":
            continue
        if row["history"] not in HISTORIES:
            raise Garbled(f"{path}:{n}: history {row['history']!r}")
        charge = charge_of(path, n, row)
        key = (row["cell"], row["node"], row["state"])
        if key not in rows:
            rows[key] = {}
            order.append(key)
        rows[key][row["history"]] = charge
    return [(key, rows[key]) for key in order]


KEY_COLUMNS = ("cell", "node", "kind", "state", "pins", "holds", "history")


def read_all(path):
    """Every row by (cell, node, kind, state, pins, holds, history), each with its charge."""
    rows = {}
    for n, row in records(path, KEY_COLUMNS + ("charge",)):
        key = tuple(row[name] for name in KEY_COLUMNS)
        if key in rows:
            raise Garbled(f"{path}:{n}: a second row of {' '.join(key)}")
        rows[key] = charge_of(path, n, row)
    return rows


def moves(new, old):
    """New less old charge of every row in both tables, and the keys found in one table only."""
    both = {key: new[key] - old[key] for key in new if key in old}
    return both, sorted(set(new) - set(old)), sorted(set(old) - set(new))


def largest_move(both, kind):
    """The row of a kind whose charge moved most either way, as (key, move), or None."""
    found = None
    for key, move in both.items():
        if key[2] == kind and (found is None or abs(move) > abs(found[1])):
            found = (key, move)
    return found


def moved_table(rows, both):
    """The storage table again, each cell the move against the older table."""
    out = ["| Cell | Node | Stores | " + " | ".join(HISTORIES) + " |", "|---" * (len(HISTORIES) + 3) + "|"]
    for (cell, node, state), charges in rows:
        cells = []
        for h in HISTORIES:
            moved = [m for k, m in both.items() if k[:4] == (cell, node, "storage", state) and k[6] == h]
            cells.append(f"{moved[0]:+.2f}" if len(moved) == 1 else "new" if h in charges else "miss")
        out.append(f"| {cell} | {node} | {state} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def summary(both, only_new, only_old):
    lines = []
    for kind in ("storage", "upset", "glitch"):
        count = sum(1 for k in both if k[2] == kind)
        found = largest_move(both, kind)
        if found is None:
            lines.append(f"- {kind}: no row in both tables")
            continue
        key, move = found
        if move == 0:
            lines.append(f"- {kind}: {count} rows in both tables, none moved")
            continue
        lines.append(f"- {kind}: {count} rows in both tables, the largest move {move:+.4f} fC at {key[0]} {key[1]}={key[3]} [{key[4]}] {key[6]}")
    lines.append(f"- rows in the new table only: {len(only_new)}; in the older table only: {len(only_old)}")
    return "\n".join(lines)


def spread(charges):
    """Greatest less least charge over the histories that gave one, or None with fewer than two."""
    values = [c for c in charges.values() if c is not None]
    if len(values) < 2:
        return None
    return max(values) - min(values)


def table(rows):
    out = ["| Cell | Node | Stores | " + " | ".join(HISTORIES) + " | Spread |", "|---" * (len(HISTORIES) + 4) + "|"]
    for (cell, node, state), charges in rows:
        cells = [f"{charges[h]:.2f}" if h in charges else "miss" for h in HISTORIES]
        s = spread(charges)
        out.append(f"| {cell} | {node} | {state} | " + " | ".join(cells) + f" | {'' if s is None else f'{s:.2f}'} |")
    return "\n".join(out)


def main(argv):
    if len(argv) == 2:
        against = None
    elif len(argv) == 4 and argv[2] == "--against":
        against = argv[3]
    else:
        print("usage: histories_table.py QCRIT_CSV [--against OLDER_QCRIT_CSV]", file=sys.stderr)
        return 2
    try:
        rows = read(argv[1])
        print(table(rows))
        if against is not None:
            both, only_new, only_old = moves(read_all(argv[1]), read_all(against))
            print()
            print(moved_table(rows, both))
            print()
            print(summary(both, only_new, only_old))
    except (OSError, Garbled) as e:
        print(f"histories_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
