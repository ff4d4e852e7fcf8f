#!/usr/bin/env python3
"""Tap capacitance, ladder cutoff and section delay of the three lines in operation."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, checked_window, read_wrdata, tone

SECTION_H = 1.06e-9

# Line, its own fundamental in the lines bench, and the two taps of each side. A tap is read from
# its voltage and the current through the 0 V probe into the core. Differential lines are read in
# differential mode, so a tap reads the mean of its two sides.
LINES = {
    "rf": (5.05e9, [("rf_1", "rf_2")]),
    "lo": (4.5e9, [("lo_1p", "lo_2p"), ("lo_1n", "lo_2n")]),
    "if": (0.5e9, [("if_1p", "if_2p"), ("if_1n", "if_2n")]),
}


def columns(tap):
    return f"v({tap})", f"i(vp{tap})"


def tap_admittances(time, waves, frequency, sides, start, length):
    """Complex admittance I / V of each tap of a line at its fundamental, a differential line in differential mode."""
    found = []
    for index in range(2):
        voltage = current = 0
        for sign, side in zip((1, -1), sides):
            node, probe = columns(side[index])
            voltage += sign * tone(time, waves[node], frequency, start, length)
            current += sign * tone(time, waves[probe], frequency, start, length)
        if abs(voltage) < 1e-6:
            raise MeasureError(f"tap {sides[0][index]} holds no tone at {frequency:g} Hz")
        found.append(current / voltage)
    return found


def tap_capacitances(time, waves, frequency, sides, start, length):
    """Capacitance of each tap of a line, Im(I / V) / omega at the line's fundamental."""
    return [admittance.imag / (2 * math.pi * frequency)
            for admittance in tap_admittances(time, waves, frequency, sides, start, length)]


def lines_figures(time, waves, start, length):
    figures = {}
    delays = []
    cutoffs = []
    for name, (frequency, sides) in LINES.items():
        taps = tap_capacitances(time, waves, frequency, sides, start, length)
        if min(taps) <= 0:
            raise MeasureError(f"the {name} line reads a tap of {min(taps):g} F")
        cutoff = 1 / (math.pi * math.sqrt(SECTION_H * max(taps)))
        cutoffs.append(cutoff)
        figures[f"cutoff_{name}_ghz"] = cutoff / 1e9
        for index, capacitance in enumerate(taps, 1):
            delay = math.sqrt(SECTION_H * capacitance)
            delays.append(delay)
            figures[f"tap_{name}_{index}_ff"] = capacitance * 1e15
            figures[f"delay_{name}_{index}_ps"] = delay * 1e12
    figures["cutoff_ghz"] = min(cutoffs) / 1e9
    figures["delay_mean_ps"] = 1e12 * sum(delays) / len(delays)
    figures["delay_spread_pct"] = 100 * (max(delays) - min(delays)) / (sum(delays) / len(delays))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--length", type=float, required=True)
    parser.add_argument("--max-step", type=float, required=True, help="largest simulation step allowed in the window, s")
    args = parser.parse_args(argv)
    names = [name for _, sides in LINES.values() for side in sides for tap in side for name in columns(tap)]
    try:
        time, values = read_wrdata(args.data, names)
        step = checked_window(time, args.start, args.length, args.max_step)
        figures = lines_figures(time, dict(zip(names, values)), args.start, args.length)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"step_ps = {1e12 * step:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
