#!/usr/bin/env python3
"""NF estimate against RF frequency at the calibrated code, from nf runs, with the bracket of nf_bracket runs."""

import argparse
import sys

import numpy as np

from plot_gain import corner_logs
from plotting import new_figure, save


def table(path, columns):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames, frequency first."""
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) < 3 or lines[0][0] != "frequency":
        raise ValueError(f"{path} is not a table over frequency")
    missing = [name for name in columns if name not in lines[0]]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(lines[0]):
        raise ValueError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data[:, 0] / 1e9, [data[:, lines[0].index(name)] for name in columns]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--estimate", nargs="+", required=True, help="run folders of the nf bench")
    parser.add_argument("--bracket", nargs="+", default=[], help="run folders of the nf_bracket bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        estimates = {corner: table(path, ["nf"]) for corner, path in corner_logs(args.estimate, "nf", "nf.txt").items()}
        brackets = {corner: table(path, ["nf_cross"])
                    for corner, path in corner_logs(args.bracket, "nf_bracket", "nf_bracket.txt").items()} if args.bracket else {}
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    figure, axes = new_figure()
    colours = {}
    for corner, (frequency, (nf,)) in estimates.items():
        line, = axes.plot(frequency, nf, label=f"{corner}, switches on")
        colours[corner] = line.get_color()
    for corner, (frequency, (nf,)) in brackets.items():
        axes.plot(frequency, nf, linestyle="--", color=colours.get(corner), label=f"{corner}, gates at vlocm")
    axes.axhline(12.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("SSB noise figure estimate (dB)")
    axes.set_title("NF estimate from .noise at the calibrated code, extracted core")
    low = min(float(min(nf)) for _, (nf,) in [*estimates.values(), *brackets.values()])
    axes.set_ylim(min(low, 12.0) - 2.5, 12.5)
    save(figure, axes, args.out, ncol=2, loc="lower center")
    return 0


if __name__ == "__main__":
    sys.exit(main())
