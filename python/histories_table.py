"""Print the Qcrit of each storage node and state under every history as a markdown table."""

import csv
import sys

HISTORIES = ("first", "second", "dss-2", "dss-50", "dss-98")


class Garbled(Exception):
    pass


def read(path):
    """Storage rows by (cell, node, state), each a map from history to charge or None for a miss."""
    rows = {}
    order = []
    with open(path, newline="") as f:
        lines = [(n, line) for n, line in enumerate(f, start=1) if not line.startswith("#")]
    if not lines:
        raise Garbled(f"{path}: no column line")
    header = next(csv.reader([lines[0][1]]))
    for name in ("cell", "node", "kind", "state", "history", "charge"):
        if name not in header:
            raise Garbled(f"{path}: no column {name}")
    for n, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise Garbled(f"{path}:{n}: {len(fields)} fields where {len(header)} columns are named")
        row = dict(zip(header, fields))
        if row["kind"] != "storage":
            continue
        if row["history"] not in HISTORIES:
            raise Garbled(f"{path}:{n}: history {row['history']!r}")
        try:
            charge = float(row["charge"])
        except ValueError:
            raise Garbled(f"{path}:{n}: charge {row['charge']!r} is not a number") from None
        key = (row["cell"], row["node"], row["state"])
        if key not in rows:
            rows[key] = {}
            order.append(key)
        rows[key][row["history"]] = charge
    return [(key, rows[key]) for key in order]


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
    if len(argv) != 2:
        print("usage: histories_table.py QCRIT_CSV", file=sys.stderr)
        return 2
    try:
        print(table(read(argv[1])))
    except (OSError, Garbled) as e:
        print(f"histories_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
