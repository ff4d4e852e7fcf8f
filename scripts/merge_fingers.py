#!/usr/bin/env python3
"""Merge the parallel MOS fingers of Magic's extracted netlist into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix (2.38u, 0.88632n, 5m, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def joined_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, equal, text = word.partition("=")
        if not equal:
            raise NetlistError(f"{words[0]}: {word!r} is not key=value")
        params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{words[0]} has no w or l")
    drain, gate, source, body = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": words[5].lower(), "params": params}


def merge(lines, keep=()):
    """The lines with every group of parallel fingers replaced by one device; returns (lines, counts).

    Fingers whose gate is on a net in keep stay apart, so that each keeps its own mismatch draw of
    L, which the kit's model gives per instance and not per unit of area."""
    groups, order, out = {}, [], []
    fingers = dummies = 0
    for line in lines:
        device = parse_mos(line) if line[:1] in ("X", "x") else None
        if device is None:
            out.append(line)
            continue
        fingers += 1
        nets = {device["drain"], device["gate"], device["source"], device["body"]}
        if len(nets) == 1:
            dummies += 1
            continue
        if device["gate"] in keep:
            out.append(line)
            order.append(device["name"])
            continue
        first, second = sorted((device["drain"], device["source"]))
        params = device["params"]
        key = (device["model"], device["gate"], device["body"], first, second, value(params["l"]))
        if key not in groups:
            groups[key] = {"name": device["name"], "w": 0.0, "ng": 0, "area": [0.0, 0.0], "perimeter": [0.0, 0.0],
                           "extra": {k: v for k, v in params.items() if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")},
                           "l": params["l"]}
            order.append(key)
            out.append(key)
        group = groups[key]
        count = int(round(value(params.get("m", "1"))))
        group["w"] += value(params["w"]) * count
        group["ng"] += int(round(value(params.get("ng", "1")))) * count
        at_first = device["drain"] == first
        for index, (area, perimeter) in enumerate((("ad", "pd"), ("as", "ps"))):
            slot = index if at_first else 1 - index
            group["area"][slot] += value(params.get(area, "0")) * count
            group["perimeter"][slot] += value(params.get(perimeter, "0")) * count
    merged = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, body, first, second, _ = item
            group = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
            merged.append(f"{group['name']} {first} {gate} {second} {body} {model} w={group['w']:.6g} l={group['l']} ng={group['ng']} "
                          f"ad={group['area'][0]:.6g} as={group['area'][1]:.6g} pd={group['perimeter'][0]:.6g} "
                          f"ps={group['perimeter'][1]:.6g} {extra}".rstrip())
        else:
            merged.append(item)
    return merged, {"fingers": fingers, "dummies": dummies, "devices": len(order)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output")
    parser.add_argument("--keep", action="append", default=[], help="gate net whose fingers stay apart")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {args.netlist}: {error.strerror}") from None
        lines = joined_lines(text)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.netlist} holds no subcircuit")
        merged, counts = merge(lines, set(args.keep))
        for net in args.keep:
            if not any((parse_mos(line) or {}).get("gate") == net for line in lines if line[:1] in ("X", "x")):
                raise NetlistError(f"no device has its gate on {net}")
        if counts["devices"] == 0:
            raise NetlistError(f"{args.netlist} holds no MOS device")
    except NetlistError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    header = f"* {Path(args.netlist).name} with parallel fingers merged by scripts/merge_fingers.py (generated)\n"
    Path(args.output).write_text(header + "\n".join(merged) + "\n")
    print(f"{counts['fingers']} fingers, {counts['dummies']} shorted dummies dropped, {counts['devices']} devices written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
