#!/usr/bin/env python3
"""RF port S11 against frequency: the s11 bench with the LO off, and the band runs' readings in operation."""

import argparse
import re
import sys

import numpy as np

from plot_gain import corner_logs
from plotting import new_figure, save

POINTS = (("3g1", 3.1), ("4g5", 4.5), ("6g0", 6.0), ("7g5", 7.5), ("8g7", 8.7))


def curve(path):
    """Frequency in GHz and S11 in dB from a wrdata file with the columns frequency and s11_db."""
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) < 3 or lines[0] != ["frequency", "s11_db"]:
        raise ValueError(f"{path} is not a frequency and s11_db table")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"{path} has rows of unequal length")
    return table[:, 0] / 1e9, table[:, 1]


def lo_off(run):
    """The worse of codes 0 and 31 at each frequency of one s11 run."""
    frequency, code0 = curve(run / "s11_code0.txt")
    other, code31 = curve(run / "s11_code31.txt")
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
        raise ValueError(f"{run}: the two codes were swept over different frequencies")
    return frequency, np.maximum(code0, code31)


def operating(post_log):
    """The five S11 readings in operation that a band run printed, as (RF GHz, dB); a missing or garbled one fails."""
    text = open(post_log).read()
    points = []
    for tag, frequency in POINTS:
        match = re.search(rf"(?m)^s11_{tag}_db = (\S+)$", text)
        if not match:
            raise ValueError(f"{post_log} has no s11_{tag}_db")
        points.append((frequency, float(match[1])))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lo-off", nargs="+", required=True, help="run folders of the s11 bench")
    parser.add_argument("--operating", nargs="+", default=[], help="run folders of a band bench that prints s11_*_db")
    parser.add_argument("--bench", default="band", help="name of that band bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        curves = {corner: lo_off(log.parent) for corner, log in corner_logs(args.lo_off, "s11", "s11_code0.txt").items()}
        points = {corner: operating(log) for corner, log in corner_logs(args.operating, args.bench).items()} if args.operating else {}
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    figure, axes = new_figure()
    colours = {}
    for corner, (frequency, s11) in curves.items():
        line, = axes.plot(frequency, s11, linewidth=1, label=f"{corner}, LO off")
        colours[corner] = line.get_color()
    for corner, readings in points.items():
        axes.plot([f for f, _ in readings], [s for _, s in readings], marker="o", linestyle="none",
                  color=colours.get(corner), label=f"{corner}, in operation")
    axes.axhline(-7.0, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    low = min([float(min(s11)) for _, s11 in curves.values()] + [s for readings in points.values() for _, s in readings])
    axes.set_ylim(low - 8, -5)
    axes.set_title("RF port S11, extracted core (LO off: the worse of codes 0 and 31)", fontsize=10)
    save(figure, axes, args.out, ncol=2, loc="lower center")
    return 0


if __name__ == "__main__":
    sys.exit(main())
