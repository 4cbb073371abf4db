"""Energy that the VDD source gives over one window of an ngspice `wrdata` waveform, beyond
leakage and the loads' CV2, integrated here by the trapezoid rule as a check on the deck's
own `meas integ`.

    python3 supply_energy.py WAVE --vdd 1.2 --start T0 --end T1 --quiet T --load C --rising N

WAVE holds a header of vector names (`set wr_vecnames`, `set wr_singlescale`) and one row per
time point, with a column named i(vdd). Leakage is the mean supply current from --quiet to
--start, and N outputs that rose each take C times VDD squared. The result is printed in
joules.
"""

import argparse
import sys

import numpy as np


def read(path):
    with open(path) as f:
        names = f.readline().split()
        rows = []
        for number, line in enumerate(f, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
            rows.append([float(x) for x in fields])
    if not rows:
        raise ValueError(f"{path}: no time points")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def integral(t, y, start, end):
    """Trapezoid integral of y over [start, end], the ends interpolated."""
    if not (t[0] <= start < end <= t[-1]):
        raise ValueError(f"window {start:g} to {end:g} lies outside the waveform, {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < end)
    ts = np.concatenate(([start], t[inside], [end]))
    ys = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) / 2))


def energy(wave, vdd, start, end, quiet, load, rising):
    t, i = wave["time"], wave["i(vdd)"]
    drawn = -vdd * integral(t, i, start, end)
    leakage = -vdd * integral(t, i, quiet, start) / (start - quiet) * (end - start)
    return drawn - leakage - rising * load * vdd * vdd


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave")
    for name in ("vdd", "start", "end", "quiet", "load"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--rising", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        wave = read(args.wave)
        for name in ("time", "i(vdd)"):
            if name not in wave:
                raise ValueError(f"{args.wave}: no column {name}")
        print(f"{energy(wave, args.vdd, args.start, args.end, args.quiet, args.load, args.rising):.9e}")
    except (OSError, ValueError) as e:
        print(f"supply_energy: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
