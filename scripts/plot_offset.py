#!/usr/bin/env python3
"""Histogram of the sense chain offset over the samples of an offset mismatch run."""

import argparse
import re
import statistics
import sys
from pathlib import Path
from plotting import new_figure, save

FIGURES = ("offset_mv", "raw_offset_mv")


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match[1]) if match else None


def samples(run):
    """offset_mv and raw_offset_mv of every sample's command.log, in sample order; a sample without them fails."""
    folders = sorted((folder for folder in Path(run).glob("spec/offset/*") if sample_number(folder) is not None), key=sample_number)
    if not folders:
        raise ValueError(f"no offset samples under {run}")
    values = {name: [] for name in FIGURES}
    for folder in folders:
        log = folder / "command.log"
        text = log.read_text() if log.exists() else ""
        for name in FIGURES:
            match = re.search(rf"(?m)^{name} = (\S+)$", text)
            if not match:
                raise ValueError(f"{folder.name} printed no {name}")
            try:
                values[name].append(float(match[1]))
            except ValueError:
                raise ValueError(f"{folder.name}: {name} is not a number") from None
    return values


def sigma(values):
    return statistics.stdev(values) if len(values) > 1 else float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the offset bench with mismatch samples")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        values = samples(args.run)
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    count = len(values["offset_mv"])
    for name in FIGURES:
        print(f"{name}_sigma = {sigma(values[name]):.4g}")
        print(f"{name}_mean = {statistics.fmean(values[name]):.4g}")
    print(f"samples = {count}")

    figure, axes = new_figure()
    low = min(min(v) for v in values.values())
    high = max(max(v) for v in values.values())
    bins = [low + (high - low) * i / 40 for i in range(41)] if high > low else 10
    axes.hist(values["raw_offset_mv"], bins=bins, alpha=0.5, label=f"before the null, sigma {sigma(values['raw_offset_mv']):.2f} mV")
    axes.hist(values["offset_mv"], bins=bins, alpha=0.7, label=f"after the null, sigma {sigma(values['offset_mv']):.2f} mV")
    axes.set_xlabel("offset referred to the replica gates (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Sense chain offset, {count} mismatch samples at tt, extracted core")
    save(figure, axes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
