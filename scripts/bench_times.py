#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run, from its files: deck or header written at the start, log at the end."""

import sys
from pathlib import Path


def run_times(folder):
    rows = []
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        start = log.parent / ("run.sp" if log.name == "run.log" else "header.spice")
        if not start.exists():
            continue
        rows.append((log.parent.parent.name, log.parent.name, log.stat().st_mtime - start.stat().st_mtime))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    rows = run_times(argv[1])
    if not rows:
        print(f"Error: no bench run under {argv[1]}/spec", file=sys.stderr)
        return 1
    total = {}
    for bench, point, seconds in rows:
        print(f"{bench:12s} {point:24s} {seconds:8.1f} s")
        total[bench] = total.get(bench, 0.0) + seconds
    for bench, seconds in sorted(total.items(), key=lambda item: -item[1]):
        print(f"total {bench:12s} {seconds:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
