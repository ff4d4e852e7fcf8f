#!/usr/bin/env python3
"""Tail headroom at the LO crossing, read on every tail finger that the simulated netlist holds."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibration import (BenchError, analog_only, circuit_text, figures, hold, need,  # noqa: E402
                         replica_error, run_deck, signoff_paths, sweep_body, check_sweep_codes, word_pins)
from measure import MeasureError, checked_window, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build/xschem/mixer_cell.spice"
CORE = "lawmix_core"
CORE_PATH = "xdut.xcore"
TAPS = {1: "rf_1", 2: "rf_2"}

RF_HZ, LO_HZ = 5e9, 4.5e9
RF_AMPLITUDE_V = 0.0632456  # -20 dBm available from 50 ohm
LO_AMPLITUDE_V = 1.0  # 7 dBm from 100 ohm differential
SETTLE_S = 4e-9
WINDOW_S = 4e-9  # 18 LO cycles
MAX_STEP_S = 2e-12
PROBES_PER_FILE = 32

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


# netlist reading

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text} is not a plain number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(text):
    """Netlist lines as words, lower case, with continuations joined and comments and control blocks dropped."""
    joined, control = [], False
    for raw in text.lower().split("\n"):
        line = re.split(r"\s[$;]", raw)[0].strip()
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    return [line.split() for line in joined]


def with_includes(text, folder, depth=0):
    """The text with each .include replaced by the file it names, as ngspice reads it."""
    if depth > 8:
        raise BenchError("the .include files nest too deep")
    lines = []
    for line in text.split("\n"):
        match = re.match(r"(?i)\s*\.include\s+[\"']?([^\"'\s]+)", line)
        if not match:
            lines.append(line)
            continue
        path = next((place for place in (Path(folder) / match.group(1), ROOT / match.group(1)) if place.is_file()), None)
        if path is None:
            raise BenchError(f"the netlist includes {match.group(1)}, which is missing")
        lines.append(with_includes(path.read_text(), path.parent, depth + 1))
    return "\n".join(lines)


def subcircuits(text):
    """Ports and lines of each .subckt. Like ngspice, the first definition of a name holds and later ones are ignored."""
    cells, body = {}, None
    for words in statements(text):
        if words[0] == ".subckt" and len(words) > 1:
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            body = {"ports": ports, "lines": []}
            cells.setdefault(words[1], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(words)
    return cells


def instance(words):
    """Nodes, cell and parameters of an X line."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise BenchError(f"{words[0]} names no nodes and cell")
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], params


def flatten(cells, name, path=(), nets=None):
    """Every instance of a cell that the text does not define (a kit device), with its path and its
    nets named at the level of the top cell, inner nets as Magic names them (xcell1_tail)."""
    if len(path) > 16:
        raise BenchError(f"{'.'.join(path)} nests too deep")
    cell = cells[name]
    if nets is None:
        nets = {port: port for port in cell["ports"]}
    prefix = "".join(f"{part}_" for part in path)
    for words in cell["lines"]:
        if not words[0].startswith("x"):
            continue
        nodes, child, params = instance(words)
        named = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
        if child in cells:
            ports = cells[child]["ports"]
            if len(ports) != len(nodes):
                raise BenchError(f"{words[0]} gives {len(nodes)} nodes to {child}, which has {len(ports)} ports")
            yield from flatten(cells, child, path + (words[0],), dict(zip(ports, named)))
        else:
            yield path + (words[0],), child, named, params


def plain_net(name):
    """A net without the piece suffix of an RC extraction (vss__label40xt283 is vss)."""
    return name.replace("/", "_").split("__")[0]


def size(params):
    """Fingers and total width of a kit MOS instance."""
    if "w" not in params:
        raise BenchError("a tail device has no w")
    copies = spice_number(params.get("m", "1"))
    return spice_number(params.get("ng", "1")) * copies, spice_number(params["w"]) * copies


def tail_fingers(text, model, folder="."):
    """The tail devices of each cell: gate on its RF tap, one side on vss and the other on its tail."""
    cells = subcircuits(with_includes(text, folder))
    if CORE not in cells:
        raise BenchError(f"the netlist holds no subcircuit {CORE}")
    found = {number: [] for number in TAPS}
    for path, child, nodes, params in flatten(cells, CORE):
        if child != model or len(nodes) != 4:
            continue
        drain, gate, source = (plain_net(node) for node in nodes[:3])
        for number, tap in TAPS.items():
            if gate == tap and sorted([drain, source]) == sorted(["vss", f"xcell{number}_tail"]):
                found[number].append((path, *size(params)))
    return found


def schematic_tail(path=SCHEMATIC):
    """Model, fingers and total width of the tail in the mixer cell's schematic netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    cell = subcircuits(text).get("mixer_cell")
    if cell is None:
        raise BenchError(f"{path} holds no subcircuit mixer_cell")
    tails = []
    for words in cell["lines"]:
        if not words[0].startswith("x"):
            continue
        nodes, child, params = instance(words)
        if len(nodes) == 4 and nodes[1] == "rf" and sorted(nodes[0:3:2]) == ["tail", "vss"]:
            tails.append((child, *size(params)))
    if not tails:
        raise BenchError(f"{path} holds no tail device")
    if len({model for model, _, _ in tails}) != 1:
        raise BenchError(f"the tail in {path} mixes device models")
    return tails[0][0], sum(fingers for _, fingers, _ in tails), sum(width for _, _, width in tails)


def check_size(found, fingers, width):
    for number, devices in found.items():
        if not devices:
            raise BenchError(f"no tail device of cell {number} was found (gate on {TAPS[number]}, vss to xcell{number}_tail)")
        count = sum(device[1] for device in devices)
        total = sum(device[2] for device in devices)
        if abs(count - fingers) > 1e-6 or abs(total - width) > 1e-3 * width:
            raise BenchError(f"cell {number} has {count:g} tail fingers of {total * 1e6:g} um in all, "
                             f"the schematic {fingers:g} of {width * 1e6:g} um")


def probe(path, model):
    return f"@n.{CORE_PATH}.{'.'.join(path)}.n{model}[vsat]"


# code and window

def held_code(errors):
    """The code where the search lands: the last code whose replica error is still positive, or 0."""
    if sorted(errors) != list(range(32)):
        raise BenchError("the sweep does not hold all 32 codes")
    return max((code for code, error in errors.items() if error > 0), default=0)


def window_body(code, supply, probes):
    """Tones on from the start with the code held and the step off; vsat of every finger saved."""
    lines = [line for line in analog_only() if not line.startswith(("rrf ", "rlop ", "rlon "))]
    lines += [f"vsrf rf_s 0 sin(0 {RF_AMPLITUDE_V:g} {RF_HZ:g})", "rrf rf_s rf_in 50",
              f"vslop lop_s 0 sin(0 {LO_AMPLITUDE_V:g} {LO_HZ:g})", "rlop lop_s lo_p 50",
              f"vslon lon_s 0 sin(0 {-LO_AMPLITUDE_V:g} {LO_HZ:g})", "rlon lon_s lo_n 50",
              ".options method=gear reltol=1e-3",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    lines += hold(word_pins(code=code, trim=0, chop=0, step_on=0), supply)
    lines += [f"save {name}" for name in probes]
    # only the window and a little before it is stored, to keep the files small
    lines.append(f"tran {MAX_STEP_S:g} {SETTLE_S + WINDOW_S + 10e-12:g} {SETTLE_S - 0.1e-9:g} {MAX_STEP_S:g}")
    for index, group in enumerate(probe_files(probes)):
        lines.append(f"wrdata tail{index}.txt {' '.join(group)}")
    lines.append(".endc")
    return "\n".join(lines)


def probe_check(probes):
    """Print every probe once after the sweep. ngspice says nothing about a probe that names a missing
    device, and a transient that saves one only fails at its end, so the names are checked here first."""
    return "\n".join(f"let probe_{index} = {name}\nprint probe_{index}" for index, name in enumerate(probes))


def check_probes(read, probes):
    missing = [name for index, name in enumerate(probes) if f"probe_{index}" not in read]
    if missing:
        raise BenchError(f"ngspice knows no {missing[0]} ({len(missing)} of {len(probes)} tail probes are missing)")


def probe_files(probes):
    return [probes[start:start + PROBES_PER_FILE] for start in range(0, len(probes), PROBES_PER_FILE)]


def window_minimum(time, waves, start=SETTLE_S, length=WINDOW_S):
    """Lowest value of each waveform within the window, which the run must cover."""
    stop = start + length
    if time[0] > start or time[-1] < stop - 1e-15:
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not cover the window {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    lows = []
    for wave in waves:
        if not np.all(np.isfinite(wave[inside])):
            raise MeasureError("a vsat waveform holds a value that is not a number")
        lows.append(float(np.min(wave[inside])))
    return lows


def read_lows(folder, probes):
    lows = {}
    for index, group in enumerate(probe_files(probes)):
        time, waves = read_wrdata(Path(folder) / f"tail{index}.txt", group)
        checked_window(time, SETTLE_S, WINDOW_S, MAX_STEP_S)
        lows.update(zip(group, window_minimum(time, waves)))
    return lows


def cell_headroom(found, lows, model):
    """Lowest vsat over every finger of each cell, in mV."""
    return {number: 1e3 * min(lows[probe(device[0], model)] for device in devices) for number, devices in found.items()}


# bench

def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def command_bench(folder, header, netlist):
    text = circuit_text(netlist, folder)
    model, fingers, width = schematic_tail()
    found = tail_fingers(text, model, folder)
    check_size(found, fingers, width)
    supply = supply_volts()

    probes = [probe(device[0], model) for number in TAPS for device in found[number]]
    sweep = sweep_body(0, supply)
    sweep = sweep[:sweep.rindex(".endc")] + probe_check(probes) + "\n.endc"
    log = run_deck(folder, "sweep", header, text + "\n" + sweep)
    read = figures(log)
    check_sweep_codes(read)
    check_probes(read, probes)
    errors = replica_error({code: need(read, f"d_{code}_0", f"d_{code}_1") for code in range(32)})
    code = held_code(errors)

    run_deck(folder, "window", header, text + "\n" + window_body(code, supply, probes))
    lows = cell_headroom(found, read_lows(folder, probes), model)

    print(f"code = {code}")
    print(f"headroom_mv = {min(lows.values()):.4g}")
    for number in TAPS:
        print(f"headroom_cell{number}_mv = {lows[number]:.4g}")
        print(f"fingers_cell{number} = {sum(device[1] for device in found[number]):g}")


def command_list(paths, schematic=SCHEMATIC):
    """Print the tail devices found in netlist files, checked against the schematic, without simulating."""
    text = "\n".join(with_includes(Path(path).read_text(), Path(path).parent) for path in paths)
    model, fingers, width = schematic_tail(schematic)
    found = tail_fingers(text, model)
    for number, devices in found.items():
        names = " ".join(".".join(device[0]) for device in devices[:6])
        more = f" and {len(devices) - 6} more" if len(devices) > 6 else ""
        print(f"cell {number}: {len(devices)} devices, {sum(device[1] for device in devices):g} fingers, "
              f"{sum(device[2] for device in devices) * 1e6:g} um ({names}{more})")
    print(f"schematic: {fingers:g} fingers, {width * 1e6:g} um of {model}")
    check_size(found, fingers, width)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--list", nargs="+", metavar="NETLIST", help="only find the tail devices in these files")
    args = parser.parse_args(argv)
    try:
        if args.list:
            command_list(args.list)
            return 0
        paths = signoff_paths()
        if paths is None:
            return 2
        folder, header, netlist = paths
        command_bench(folder, header, netlist)
    except (BenchError, MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
