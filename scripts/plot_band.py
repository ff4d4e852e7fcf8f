#!/usr/bin/env python3
"""Plot the calibrated conversion gain over the band, one curve per corner, from a signoff run's band bench."""

import re
import sys
from pathlib import Path

from plotting import new_figure, save

POINTS = (("3g1", 3.1), ("4g5", 4.5), ("6g0", 6.0), ("7g5", 7.5), ("8g7", 8.7))


def band_gains(post_log):
    """The five gains a band run printed, in dB by RF frequency in GHz; a missing or garbled one fails."""
    text = Path(post_log).read_text()
    gains = []
    for tag, frequency in POINTS:
        match = re.search(rf"(?m)^gain_{tag}_db = (\S+)$", text)
        if not match:
            raise ValueError(f"{post_log} has no gain_{tag}_db")
        gains.append((frequency, float(match[1])))
    return gains


def main(argv):
    if len(argv) != 3:
        print("usage: plot_band.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    logs = sorted(Path(argv[1]).glob("spec/band/*/post.log"))
    logs = [log for log in logs if "sample" not in log.parent.name]
    if not logs:
        print(f"Error: no band run under {argv[1]}", file=sys.stderr)
        return 1
    figure, axes = new_figure((5, 3.2))
    for log in logs:
        points = band_gains(log)
        axes.plot([f for f, _ in points], [g for _, g in points], marker="o", label=log.parent.name)
    axes.axhline(-2.0, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("RF frequency (GHz), LO 0.5 GHz below")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Calibrated gain, extracted core, band bench")
    save(figure, axes, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
