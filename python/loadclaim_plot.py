"""Draw the load claim histograms of Qcrit difference and clock-to-Q error from the study's CSV."""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = (
    "cell",
    "node",
    "state",
    "load_ff",
    "qcrit_full_fc",
    "qcrit_reused_fc",
    "delay_full_ps",
    "delay_reused_ps",
    "qcrit_error",
    "delay_error",
)

# the bounds of src/study/loadclaim.rs
QCRIT_BOUND_FC = 0.2
DELAY_BOUND_PCT = 2.0
MOST_BINS = 40


class Garbled(Exception):
    pass


def read(path):
    """Qcrit differences in fC and clock-to-Q errors in percent, one pair per row."""
    with open(path, newline="") as f:
        lines = f.read().splitlines()
    if not lines:
        raise Garbled(f"{path} is empty, with no column line")
    if lines[0] != ",".join(COLUMNS):
        raise Garbled(f"{path}:1: the column line is {lines[0]!r}, but must be {','.join(COLUMNS)}")

    differences, errors = [], []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise Garbled(f"{path}:{n}: {len(fields)} fields where {len(COLUMNS)} columns are named")
        row = dict(zip(COLUMNS, fields))
        values = {}
        for name in COLUMNS[3:]:
            try:
                values[name] = float(row[name])
            except ValueError:
                raise Garbled(f"{path}:{n}: {name} {row[name]!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise Garbled(f"{path}:{n}: {name} {row[name]!r} is not a finite number")
        if row["state"] not in ("0", "1"):
            raise Garbled(f"{path}:{n}: state {row['state']!r} is not 0 or 1")
        if values["qcrit_full_fc"] <= 0 or values["delay_full_ps"] <= 0:
            raise Garbled(f"{path}:{n}: the full-history Qcrit and delay must be positive")

        # error columns against the values they come from, as the Rust reader checks them
        for column, full, reused in (
            ("qcrit_error", "qcrit_full_fc", "qcrit_reused_fc"),
            ("delay_error", "delay_full_ps", "delay_reused_ps"),
        ):
            printed = values[column]
            computed = (values[reused] - values[full]) / values[full]
            slack = 2e-5 * abs(values[reused] / values[full]) + 1e-5 * abs(printed) + 1e-12
            if abs(printed - computed) > slack:
                raise Garbled(f"{path}:{n}: {column} is {printed:g}, but the values beside it give {computed:.6g}")

        differences.append(values["qcrit_reused_fc"] - values["qcrit_full_fc"])
        errors.append(100.0 * values["delay_error"])
    if not differences:
        raise Garbled(f"{path}: no rows, so there is nothing to plot")
    return differences, errors


def bin_index(value, width):
    # a value within a billionth of a bin below an edge counts as on the edge, as in the report
    return math.floor(value / width + 1e-9)


def edges(values, least):
    """Bin edges aligned at zero, in the narrowest 1, 2 or 5 step from `least` with at most MOST_BINS bins."""
    decade = least
    while True:
        for step in (1, 2, 5):
            width = step * decade
            first = min(bin_index(v, width) for v in values)
            last = max(bin_index(v, width) for v in values)
            if last - first < MOST_BINS:
                return [(first + k) * width for k in range(last - first + 2)]
        decade *= 10


def draw(axes, values, bound, least, label, unit):
    bins = edges(values, least)
    axes.hist(values, bins=bins, color="tab:blue", edgecolor="black")
    for x in (-bound, bound):
        axes.axvline(x, color="tab:red", linestyle="--")
    low = min(bins[0], -bound)
    high = max(bins[-1], bound)
    margin = 0.05 * (high - low)
    axes.set_xlim(low - margin, high + margin)
    axes.set_xlabel(f"{label} ({unit})")
    axes.set_ylabel("rows")
    axes.yaxis.get_major_locator().set_params(integer=True)


def plot(csv_path, png_path):
    differences, errors = read(csv_path)
    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
    draw(left, np.array(differences), QCRIT_BOUND_FC, QCRIT_BOUND_FC / 20, "Qcrit, saved state less full history", "fC")
    draw(right, np.array(errors), DELAY_BOUND_PCT, DELAY_BOUND_PCT / 20, "Clock-to-Q error of the saved state", "%")
    figure.suptitle(f"Load claim study, {len(differences)} rows, bounds dashed")
    figure.tight_layout()
    figure.savefig(png_path, dpi=120)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: loadclaim_plot.py CSV PNG", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except (OSError, Garbled) as e:
        print(f"loadclaim_plot: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
