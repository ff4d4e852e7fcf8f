#!/usr/bin/env python3
"""Calibrated gain against RF frequency at every corner, from band runs, with the model's curve when given."""

import argparse
import csv
import re
import sys
from pathlib import Path

from plot_band import band_gains
from plotting import new_figure, save

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold")


def corner_logs(folders, bench, name="post.log"):
    """A file of every corner run of the bench under the folders, by corner name; mismatch samples are left out."""
    logs = {}
    for folder in folders:
        found = [log for log in sorted(Path(folder).glob(f"spec/{bench}/*/{name}")) if "sample" not in log.parent.name]
        if not found:
            raise ValueError(f"no {bench} run with {name} under {folder}")
        for log in found:
            logs[log.parent.name] = log
    return dict(sorted(logs.items(), key=lambda item: (CORNER_ORDER.index(item[0]) if item[0] in CORNER_ORDER else 99, item[0])))


def model_curves(path):
    """The model's gain from a CSV with columns rf_ghz and gain_db, and optionally corner; by corner ('' when none)."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"rf_ghz", "gain_db"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no rf_ghz and gain_db columns")
        for row in reader:
            try:
                point = (float(row["rf_ghz"]), float(row["gain_db"]))
            except (TypeError, ValueError):
                raise ValueError(f"{path} holds a row that is not numbers: {row}") from None
            curves.setdefault(row.get("corner") or "", []).append(point)
    if not curves:
        raise ValueError(f"{path} holds no rows")
    return {corner: sorted(points) for corner, points in curves.items()}


def model_run_curves(folders):
    """The model's gain grid printed by model bench runs (model_gain_3g1_db = ...), by corner."""
    curves = {}
    for corner, log in corner_logs(folders, "model", "command.log").items():
        points = [(float(f"{whole}.{tenth}"), float(value))
                  for whole, tenth, value in re.findall(r"(?m)^model_gain_(\d+)g(\d)_db = (\S+)$", log.read_text())]
        if not points:
            raise ValueError(f"{log} holds no model_gain_*_db lines")
        curves[corner] = sorted(points)
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders holding spec/BENCH/CORNER/post.log")
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", default="band")
    parser.add_argument("--model", help="CSV of the model's gain (rf_ghz, gain_db, optional corner)")
    parser.add_argument("--model-runs", nargs="+", default=[], help="signoff run folders holding spec/model/CORNER/command.log")
    parser.add_argument("--title", default="Calibrated conversion gain, extracted core")
    args = parser.parse_args(argv)
    try:
        logs = corner_logs(args.folders, args.bench)
        points = {corner: band_gains(log) for corner, log in logs.items()}
        model = model_curves(args.model) if args.model else {}
        if args.model_runs:
            model.update(model_run_curves(args.model_runs))
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    figure, axes = new_figure()
    colours = {}
    for corner, gains in points.items():
        line, = axes.plot([f for f, _ in gains], [g for _, g in gains], marker="o", linestyle=":", linewidth=1, label=f"{corner}, transistors")
        colours[corner] = line.get_color()
    for corner, curve in model.items():
        label = f"{corner}, model" if corner else "model"
        axes.plot([f for f, _ in curve], [g for _, g in curve], color=colours.get(corner, "black"), linewidth=1, label=label)
    axes.axhline(-2.0, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("RF frequency (GHz), LO 0.5 GHz below")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(args.title)
    save(figure, axes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
