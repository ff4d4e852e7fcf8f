#!/usr/bin/env python3
"""The gain model in Icarus on parameters from block runs at the corner, against the whole circuit at 5 GHz."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibration import (BITS, COUNT_ORIGIN_S, CLOCK_S, MARKER, PINS, BenchError, bits_value,  # noqa: E402
                         calibration_body, check_sweep_codes, circuit_text, signoff_paths, figures, hold, iref_amps, need,
                         replica_error, run_deck, sweep_body, trim_value, word_pins)
from headroom import (flatten, held_code, plain_net, schematic_tail, check_size, spice_number, subcircuits,  # noqa: E402
                      tail_fingers, with_includes)
from lines import SECTION_H, columns, tap_admittances  # noqa: E402
from measure import MeasureError, checked_window, differential, gain_db, read_wrdata, tone, whole_cycles  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model/lawmix_model.sv"
CORE = "lawmix_core"

# gm target 8 k / R_s
STEER_RATIO = 12
REPLICA_SCALE = 8
STEP_HALVES = (("xreplica_gate_a", "vbias"), ("vbias", "xreplica_gate_b"))
STEP_TEST_AMPS = 57e-6  # about I_s at tt, so each half carries its working voltage

# spiral as cells/spiral.spice draws it
SPIRAL_Q = 8.0
SPIRAL_PEAK_HZ = 5.2e9

# RF pin to the 96 gate fingers of each tail, RC run of the committed layout
GATE_OHM = 1.59

# line ends: the bench's RF source, the rppd terminations a side, the DC block and the next stage
SOURCE_OHM = 50.0
NEXT_STAGE_F = 150e-15
TERMINATIONS = {"r_term_rf": [("rf_b", "vrf")], "r_term_if_near": [("vdd", "if_ap"), ("vdd", "if_an")],
                "r_term_if_far": [("vdd", "if_p"), ("vdd", "if_n")]}
BLOCK_NETS = ("rf_a", "rf_in")
END_NETS = {"c_end_rf_in": ["rf_in"], "c_end_rf_a": ["rf_a"], "c_end_rf_b": ["rf_b"],
            "c_end_if_near": ["if_ap", "if_an"], "c_end_if_far": ["if_p", "if_n"]}
TERMINATION_TEST_AMPS = 1e-3

# Operating point of the block run. The RF sits at 5.25 GHz so that a 4 ns window holds whole
# cycles of it, of the LO, of the 0.5 GHz test current and of the cells' own 0.75 GHz product,
# which then stays out of the IF bin.
OPERATION_RF_HZ = 5.25e9
OPERATION_LO_HZ = 4.5e9
IF_HZ = 0.5e9
SETTLE_S = 4e-9
WINDOW_S = 4e-9
MAX_STEP_S = 2.2e-12
RF_AMPLITUDE_V = 0.0632456  # -20 dBm available from 50 ohm
LO_AMPLITUDE_V = 1.0  # 7 dBm from 100 ohm differential
LO_DBM = 7.0
RF_DBM = -20.0
LINE_HZ = {"rf": OPERATION_RF_HZ, "lo": OPERATION_LO_HZ, "if": IF_HZ}
LINE_TAPS = {
    "rf": [("rf_1", "rf_2")],
    "lo": [("lo_1p", "lo_2p"), ("lo_1n", "lo_2n")],
    "if": [("if_1p", "if_2p"), ("if_1n", "if_2n")],
}

# whole circuit: calibration from reset, then one burst 1.68 us after cal_done, read over 4 ns
# from 2 ns after its start
RF_HZ, LO_HZ = 5e9, 4.5e9
BURST_S = 4e-6
BURST_SETTLE_S = 2e-9
BURST_WINDOW_S = 4e-9
GAIN_OPTIONS = "method=gear reltol=1e-3"

BAND_GHZ = [round(3.1 + 0.1 * step, 1) for step in range(57)]


def label(ghz):
    return f"{ghz:.1f}".replace(".", "g")


# step resistor

def step_resistors(text, folder):
    """The rppd halves of R_s, found by their nets: xreplica_gate_a to vbias and vbias to xreplica_gate_b."""
    cells = subcircuits(with_includes(text, folder))
    if CORE not in cells:
        raise BenchError(f"the netlist holds no subcircuit {CORE}")
    halves = {pair: [] for pair in STEP_HALVES}
    for path, child, nodes, params in flatten(cells, CORE):
        if child != "rppd" or len(nodes) != 3:
            continue
        ends = sorted(plain_net(node) for node in nodes[:2])
        for pair in STEP_HALVES:
            if ends == sorted(pair):
                halves[pair].append(params)
    for pair, found in halves.items():
        if len(found) != 1:
            raise BenchError(f"{len(found)} rppd devices sit between {pair[0]} and {pair[1]}, not one")
    return [halves[pair][0] for pair in STEP_HALVES]


def end_devices(text, folder):
    """The rppd terminations of the RF and IF lines and the cap_cmim pieces of the RF DC block, found by their nets."""
    cells = subcircuits(with_includes(text, folder))
    if CORE not in cells:
        raise BenchError(f"the netlist holds no subcircuit {CORE}")
    wanted = {tuple(sorted(pair)): name for name, pairs in TERMINATIONS.items() for pair in pairs}
    terminations = {pair: [] for pair in wanted}
    block = []
    for path, child, nodes, params in flatten(cells, CORE):
        ends = tuple(sorted(plain_net(node) for node in nodes[:2]))
        if child == "rppd" and len(nodes) == 3 and ends in terminations:
            terminations[ends].append(params)
        elif child == "cap_cmim" and len(nodes) == 2 and ends == tuple(sorted(BLOCK_NETS)):
            block.append(params)
    for pair, found in terminations.items():
        if len(found) != 1:
            raise BenchError(f"{len(found)} rppd devices sit between {pair[0]} and {pair[1]}, not one")
    if not block:
        raise BenchError(f"no cap_cmim sits between {BLOCK_NETS[0]} and {BLOCK_NETS[1]}")
    for params in [found[0] for found in terminations.values()] + block:
        if "w" not in params or "l" not in params:
            raise BenchError("a line termination or DC block has no w or l")
    return {name: [terminations[tuple(sorted(pair))][0] for pair in pairs] for name, pairs in TERMINATIONS.items()}, block


def end_capacitances(text, folder):
    """Extracted wiring capacitance on each line end, every capacitor on the net counted to ground, the
    two sides of the IF line averaged. A core drawn without wiring reads 0. Wiring from rf_a to rf_in
    sits across the DC block and is left out."""
    cells = subcircuits(with_includes(text, folder))
    if CORE not in cells:
        raise BenchError(f"the netlist holds no subcircuit {CORE}")
    totals = {}
    for words in cells[CORE]["lines"]:
        if not words[0].startswith("c") or len(words) < 4:
            continue
        nodes = {plain_net(node) for node in words[1:3]}
        if nodes == set(BLOCK_NETS):
            continue
        value = spice_number(words[3])
        for node in nodes:
            totals[node] = totals.get(node, 0.0) + value
    return {name: sum(totals.get(net, 0.0) for net in nets) / len(nets) for name, nets in END_NETS.items()}


def end_lines(terminations, block):
    """Copies of the line ends, each termination on its own test current and each block piece on a 0 V
    source, with the mean termination of each end and the block's total capacitance printed."""
    lines, readout = [], []
    for name, devices in terminations.items():
        copies = []
        for index, params in enumerate(devices):
            node = f"{name}{index}"
            sizes = " ".join(f"{key}={params[key]}" for key in ("w", "l", "b") if key in params)
            lines += [f"x{node} {node} 0 0 rppd {sizes}", f"i{node} 0 {node} {TERMINATION_TEST_AMPS:g}"]
            copies.append(f"v({node})[0]")
        readout += [f"let {name} = ({' + '.join(copies)}) / {len(copies)} / {TERMINATION_TEST_AMPS:g}", f"print {name}"]
    pieces = []
    for index, params in enumerate(block):
        sizes = " ".join(f"{key}={params[key]}" for key in ("w", "l") if key in params)
        lines += [f"xblock{index} block{index} 0 cap_cmim {sizes}", f"vblock{index} block{index} 0 0"]
        pieces.append(f"@c.xblock{index}.c1[capacitance]")
    readout += [f"let c_block_rf = {' + '.join(pieces)}", "print c_block_rf"]
    return lines, readout


def resistor_lines(halves):
    """Copies of the two halves, each on its own test current, so that an .op reads R_s at the corner."""
    lines = []
    for index, params in enumerate(halves):
        sizes = " ".join(f"{name}={params[name]}" for name in ("w", "l", "b") if name in params)
        if "w" not in params or "l" not in params:
            raise BenchError("an R_s half has no w or l")
        lines += [f"xrstep{index} rstep{index} 0 0 rppd {sizes}", f"irstep{index} 0 rstep{index} {STEP_TEST_AMPS:g}"]
    return lines


# block runs

def sweep_deck(supply, halves, ends):
    """The code sweep of the headroom and lines benches, with R_s and the line ends read at its first point."""
    body = sweep_body(0, supply)
    lines, readout = end_lines(*ends)
    readout = [f"let r_s_ohm = (v(rstep0)[0] + v(rstep1)[0]) / {STEP_TEST_AMPS:g}", "print r_s_ohm"] + readout
    body = body[:body.rindex(".endc")] + "\n".join(readout) + "\n.endc"
    return "\n".join(resistor_lines(halves) + lines) + "\n" + body


def tail_node(cells, path):
    """ngspice name of the tail net that a tail device's drain or source sits on, below xcore."""
    parent = CORE
    for part in path[:-1]:
        line = next((words for words in cells[parent]["lines"] if words[0] == part), None)
        if line is None:
            raise BenchError(f"{'.'.join(path)} is not found in the netlist")
        parent = [word for word in line[1:] if "=" not in word and word != "params:"][-1]
    words = next((words for words in cells[parent]["lines"] if words[0] == path[-1]), None)
    if words is None:
        raise BenchError(f"{'.'.join(path)} is not found in the netlist")
    ends = [node for node in (words[1], words[3]) if plain_net(node) != "vss" and node != "0"]
    if len(ends) != 1:
        raise BenchError(f"the tail device {'.'.join(path)} has no single node off vss")
    return ".".join(["xcore", *path[:-1], ends[0]])


def device_probe(path, model, quantity):
    return f"@n.xcore.{'.'.join(path)}.n{model}[{quantity}]"


def operation_deck(code, supply, probes, nodes):
    """The analog circuit at the held code with LO, RF and an IF test current on, and a 0 V probe between each tap and the core."""
    taps = [tap for sides in LINE_TAPS.values() for side in sides for tap in side]
    core_taps = {tap: f"core_{tap}" for tap in taps}
    ports = ("vdd iref rf_in lo_p lo_n vlocm vcas code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 chop step_on "
             "rf_a rf_1 rf_2 rf_b lo_ap lo_an lo_1p lo_1n lo_2p lo_2n lo_bp lo_bn "
             "if_ap if_an if_1p if_1n if_2p if_2n if_p if_n sense_p sense_n 0").split()
    lines = ["xcore " + " ".join(core_taps.get(port, port) for port in ports) + f" {CORE}"]
    lines += [f"vp{tap} {tap} {core} 0" for tap, core in core_taps.items()]
    lines += [".subckt model_ladder near tap1 tap2 far", "xhalf_near near tap1 spiral l=0.53n", "xfull tap1 tap2 spiral l=1.06n",
              "xhalf_far tap2 far spiral l=0.53n", ".ends",
              "xlrf rf_a rf_1 rf_2 rf_b model_ladder", "xllo_p lo_ap lo_1p lo_2p lo_bp model_ladder",
              "xllo_n lo_an lo_1n lo_2n lo_bn model_ladder", "xlif_p if_ap if_1p if_2p if_p model_ladder",
              "xlif_n if_an if_1n if_2n if_n model_ladder",
              "xlobias vdd vlocm vcas 0 lo_bias", "xcmp vdd sense_p sense_n clk cmp 0 strongarm",
              "xcw_vlocm vlocm 0 cparasitic C=20f", "xcw_vcas vcas 0 cparasitic C=20f",
              "xcw_sense_p sense_p 0 cparasitic C=15f", "xcw_sense_n sense_n 0 cparasitic C=15f", "ccmp cmp 0 10f"]

    # supply, reference, controls; the clock rests high so the comparator sits in reset
    lines += ["vdd vdd 0 {vdd}", f"iiref 0 iref {iref_amps():g}", "riref iref 0 10meg", "vclk clk 0 {vdd}"]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]

    # tones and the IF test current
    lines += [f"vsrf srf 0 sin(0 {RF_AMPLITUDE_V:g} {OPERATION_RF_HZ:g})", "rsrf srf rf_in 50",
              f"vslop slop 0 sin(0 {LO_AMPLITUDE_V:g} {OPERATION_LO_HZ:g})", "rslop slop lo_p 50",
              f"vslon slon 0 sin(0 {-LO_AMPLITUDE_V:g} {OPERATION_LO_HZ:g})", "rslon slon lo_n 50",
              f"iifp 0 if_ap sin(0 0.5m {IF_HZ:g})", f"iifn 0 if_an sin(0 -0.5m {IF_HZ:g})",
              "cnextp if_p 0 150f", "cnextn if_n 0 150f"]
    lines += [f"vgate gate 0 pwl(0 0 {SETTLE_S - 10e-12:g} 0 {SETTLE_S:g} 1)", *MARKER[1:]]

    saves = [name for tap in taps for name in columns(tap)] + [f"v({node})" for node in nodes] + probes
    lines += [".options method=gear reltol=1e-3", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12"]
    lines += hold(word_pins(code=code, trim=0, chop=0, step_on=0), supply)
    lines += ["save " + " ".join(saves),
              f"tran 10p {SETTLE_S + WINDOW_S + 10e-12:g} {SETTLE_S - 0.1e-9:g} 50n",
              "wrdata operation.txt " + " ".join(saves), ".endc"]
    return "\n".join(lines), saves


def line_admittances(time, waves, line, start=SETTLE_S, length=WINDOW_S):
    """Complex admittance I / V of each tap of a line at its own frequency."""
    return tap_admittances(time, waves, LINE_HZ[line], LINE_TAPS[line], start, length)


def window_mean(time, wave, start=SETTLE_S, length=WINDOW_S):
    """Mean over a window of whole LO cycles, on a fine uniform grid."""
    whole_cycles(OPERATION_LO_HZ, length)
    grid = start + np.arange(16384) * (length / 16384)
    samples = np.interp(grid, time, wave)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a device waveform holds a value that is not a number")
    return float(np.mean(samples))


def tail_node_admittance(gm, tap_voltage, node_voltage):
    """Admittance that the tail node offers the tail current, -gm V_gate / V_node at the RF; its real part is
    the switch transconductance seen from the node and its imaginary part omega C_p."""
    if abs(node_voltage) < 1e-9:
        raise MeasureError("the tail node holds no RF tone")
    return -gm * tap_voltage / node_voltage


def cell_parameters(time, waves, found, model, nodes):
    """gm, tail current and node admittance of each cell in operation."""
    cells = {}
    for number, devices in found.items():
        gm = sum(abs(window_mean(time, waves[device_probe(device[0], model, "gm")])) for device in devices)
        current = sum(abs(window_mean(time, waves[device_probe(device[0], model, "ids")])) for device in devices)
        gate = tone(time, waves[f"v(rf_{number})"], OPERATION_RF_HZ, SETTLE_S, WINDOW_S)
        node = tone(time, waves[f"v({nodes[number]})"], OPERATION_RF_HZ, SETTLE_S, WINDOW_S)
        admittance = tail_node_admittance(gm, gate, node)
        cells[number] = {"gm": gm, "ids": current,
                         "gm_lo": admittance.real, "cp": admittance.imag / (2 * math.pi * OPERATION_RF_HZ)}
        if cells[number]["gm_lo"] <= 0 or cells[number]["cp"] <= 0:
            raise MeasureError(f"the tail node of cell {number} reads {admittance:.4g} S, not a conductance and a capacitance")
    return cells


def lo_amplitude(time, waves):
    """Mean differential LO peak at the two cells."""
    peaks = [abs(tone(time, waves[f"v(lo_{index}p)"] - waves[f"v(lo_{index}n)"], OPERATION_LO_HZ, SETTLE_S, WINDOW_S))
             for index in (1, 2)]
    return sum(peaks) / 2


def model_parameters(cells, lines, lo_peak, ends):
    """Parameters of model/lawmix_model.sv: the two cells as one mean cell, each line as its mean tap."""
    mean = {key: sum(cell[key] for cell in cells.values()) / len(cells) for key in ("gm", "ids", "gm_lo", "cp")}
    params = {"gm": mean["gm"], "gm_lo": mean["gm_lo"], "cp": mean["cp"], "rg": GATE_OHM,
              "l_section": SECTION_H, "spiral_q": SPIRAL_Q, "spiral_f": SPIRAL_PEAK_HZ,
              "r_source": SOURCE_OHM, "c_next_if": NEXT_STAGE_F}
    for name in (*TERMINATIONS, "c_block_rf"):
        if not ends.get(name, 0) > 0:
            raise BenchError(f"the line end {name} reads {ends.get(name)}")
        params[name] = ends[name]
    for name in END_NETS:
        if not ends.get(name, -1) >= 0:
            raise BenchError(f"the line end {name} reads {ends.get(name)}")
        params[name] = ends[name]
    for line, taps in lines.items():
        omega = 2 * math.pi * LINE_HZ[line]
        params[f"c_{line}"] = sum(tap.imag for tap in taps) / len(taps) / omega
        params[f"g_{line}"] = sum(tap.real for tap in taps) / len(taps)
        params[f"f_read_{line}"] = LINE_HZ[line]
    # The whole RF tap stands for the gate capacitance behind r_g, an upper bound on the gate pole.
    params["cgs"] = params["c_rf"]
    # Hard switching for the bench. The LO power records read p11 from equation (6), with V_x
    # taken from square law as the differential LO that steers the whole tail current into one
    # switch, 2 I / gm_lo.
    params.update({"p11": 2 / math.pi, "lo_dbm_ref": 0.0, "lo_tap_v": lo_peak, "v_x": 2 * mean["ids"] / mean["gm_lo"]})
    return params


# model in Icarus

def write_parameters(path, params):
    lines = []
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"the model parameter {name} is {value}")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_points(path, points):
    Path(path).write_text("".join(f"{name} {rf:.6e} {lo:.6e} {lo_dbm:.4f} {rf_dbm:.4f}\n" for name, rf, lo, lo_dbm, rf_dbm in points))


def parse_model(output, names):
    """Gains and line constants of each point; a missing point, a failure flag or a value that is not finite fails."""
    if not re.search(r"(?m)^model_failed = 0$", output):
        errors = [line for line in output.split("\n") if line.startswith("Error")]
        raise BenchError(f"the model failed: {(errors or ['no verdict printed'])[0]}")
    found = {}
    for name, values in re.findall(r"(?m)^(\w+) = (.+)$", output):
        try:
            numbers = [float(value) for value in values.split()]
        except ValueError:
            raise BenchError(f"the model printed {name} = {values}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"the model printed {name} = {values}, not a finite number")
        found[name] = numbers if len(numbers) > 1 else numbers[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the model printed no {missing[0]}")
    if found.get("points") != len(names):
        raise BenchError(f"the model ran {found.get('points', 0):g} points of {len(names)}")
    return found


def run_model(folder, params, points):
    folder = Path(folder)
    write_parameters(folder / "params.txt", params)
    write_points(folder / "points.txt", points)
    build = subprocess.run(["iverilog", "-g2012", "-s", "lawmix_model_run", "-o", str(folder / "model.vvp"), str(MODEL_SOURCE)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {MODEL_SOURCE}: {(build.stderr or build.stdout).strip()}")
    done = subprocess.run(["vvp", "-n", "model.vvp", "+params=params.txt", "+points=points.txt"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "VVP ERROR" in done.stdout + done.stderr:
        raise BenchError(f"vvp failed on the model (exit {done.returncode}); see {folder / 'model.log'}")
    return parse_model(done.stdout, [point[0] for point in points])


def bench_points():
    points = [("model_5g0", RF_HZ, LO_HZ, LO_DBM, RF_DBM)]
    points += [(f"band_{label(ghz)}", ghz * 1e9, ghz * 1e9 - IF_HZ, LO_DBM, RF_DBM) for ghz in BAND_GHZ]
    return points


# whole circuit

def transient_body(stop):
    """The calibration deck of the trim bench with the RF and LO on from BURST_S, a marker over the
    burst and the IF saved; each line changed must be found exactly once."""
    body = calibration_body(stop)
    on = f"{BURST_S:g}"
    changes = [
        ("rrf rf_in 0 50", f"vrfb rf_s 0 sin(0 {RF_AMPLITUDE_V:g} {RF_HZ:g} {on})\nrrf rf_s rf_in 50"),
        ("rlop lo_p 0 50", f"vlopb lop_s 0 sin(0 {LO_AMPLITUDE_V:g} {LO_HZ:g} {on})\nrlop lop_s lo_p 50"),
        ("rlon lo_n 0 50", f"vlonb lon_s 0 sin(0 {-LO_AMPLITUDE_V:g} {LO_HZ:g} {on})\nrlon lon_s lo_n 50\n"
         + "\n".join([f"vgate gate 0 pwl(0 0 {BURST_S:.9g} 0 {BURST_S + 1e-12:.9g} 1)", *MARKER[1:]])),
    ]
    for old, new in changes:
        body = replace_line(body, old, new)
    body = replace_line(body, next(line for line in body.split("\n") if line.startswith(".options")), f".options {GAIN_OPTIONS}")
    save = next((line for line in body.split("\n") if line.startswith("save ")), None)
    wrdata = next((line for line in body.split("\n") if line.startswith("wrdata calibration.txt")), None)
    if save is None or wrdata is None:
        raise BenchError("the calibration deck has no save or wrdata line")
    body = replace_line(body, save, save + " v(if_p) v(if_n)")
    return replace_line(body, wrdata, wrdata + "\nwrdata if.txt v(if_p) v(if_n)")


def replace_line(text, old, new):
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise BenchError(f"the calibration deck holds {len(found)} lines '{old}', not one")
    lines[found[0]] = new
    return "\n".join(lines)


def transistor_gain(folder, header, text):
    stop = BURST_S + BURST_SETTLE_S + BURST_WINDOW_S + 0.5e-9
    log = run_deck(folder, "transient", header, text + transient_body(stop))
    t_done, supply = need(figures(log), "t_done", "vdd_level")
    names = [f"v(xdut.code{bit})" for bit in BITS] + [f"v(xdut.trim{bit})" for bit in BITS] + ["v(cal_error)"]
    _, columns_read = read_wrdata(Path(folder) / "calibration.txt", names)
    end = {name: float(wave[-1]) for name, wave in zip(names, columns_read)}
    if t_done > BURST_S - 1.5e-6:
        raise BenchError(f"cal_done rose at {t_done:g} s, too late for the vrf network to settle before the burst")

    start = BURST_S + BURST_SETTLE_S
    for frequency in (IF_HZ, LO_HZ, RF_HZ):
        whole_cycles(frequency, BURST_WINDOW_S)
    time, value = differential(Path(folder) / "if.txt", "v(if_p)", "v(if_n)")
    checked_window(time, start, BURST_WINDOW_S, MAX_STEP_S)
    return {
        "gain_db": gain_db(abs(tone(time, value, IF_HZ, start, BURST_WINDOW_S)), RF_DBM),
        "cycles": (t_done - COUNT_ORIGIN_S) / CLOCK_S,
        "code": bits_value([end[f"v(xdut.code{bit})"] for bit in BITS], supply),
        "trim": trim_value([end[f"v(xdut.trim{bit})"] for bit in BITS], supply),
        "cal_error": int(end["v(cal_error)"] > supply / 2),
    }


# bench

def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def block_runs(folder, header, text, code):
    """R_s and the line ends by a dc sweep, then the cells and lines in operation at the calibrated code."""
    supply = supply_volts()
    model, fingers, width = schematic_tail()
    found = tail_fingers(text, model, folder)
    check_size(found, fingers, width)
    netlist_cells = subcircuits(with_includes(text, folder))
    nodes = {number: tail_node(netlist_cells, devices[0][0]) for number, devices in found.items()}
    for number, devices in found.items():
        if any(tail_node(netlist_cells, device[0]) != nodes[number] for device in devices):
            raise BenchError(f"the tail devices of cell {number} sit on more than one node")

    deck = sweep_deck(supply, step_resistors(text, folder), end_devices(text, folder))
    read = figures(run_deck(folder, "sweep", header, text + "\n" + deck))
    check_sweep_codes(read)
    sweep_code = held_code(replica_error({index: need(read, f"d_{index}_0", f"d_{index}_1") for index in range(32)}))
    r_s = need(read, "r_s_ohm")[0]
    if not r_s > 0:
        raise BenchError(f"R_s reads {r_s:g} ohm")

    probes = [device_probe(device[0], model, quantity) for devices in found.values() for device in devices
              for quantity in ("gm", "ids")]
    body, saves = operation_deck(code, supply, probes, nodes.values())
    run_deck(folder, "operation", header, text + "\n" + body)
    time, columns_read = read_wrdata(Path(folder) / "operation.txt", saves)
    waves = dict(zip(saves, columns_read))
    checked_window(time, SETTLE_S, WINDOW_S, MAX_STEP_S)
    lines = {line: line_admittances(time, waves, line) for line in LINE_TAPS}
    cells = cell_parameters(time, waves, found, model, nodes)
    ends = dict(zip((*TERMINATIONS, "c_block_rf"), need(read, *TERMINATIONS, "c_block_rf")))
    ends.update(end_capacitances(text, folder))
    return {"code": code, "sweep_code": sweep_code, "r_s": r_s, "cells": cells, "lines": lines, "lo_peak": lo_amplitude(time, waves), "ends": ends}


def command_bench(folder, header, netlist):
    text = circuit_text(netlist, folder)
    measured = transistor_gain(folder, header, text)
    blocks = block_runs(folder, header, text, measured["code"])
    params = model_parameters(blocks["cells"], blocks["lines"], blocks["lo_peak"], blocks["ends"])
    result = run_model(folder, params, bench_points())

    gm_target = REPLICA_SCALE * STEER_RATIO / blocks["r_s"]
    band = {ghz: result[f"band_{label(ghz)}"] for ghz in BAND_GHZ}
    lowest = min(band, key=band.get)
    alpha, beta = result["model_5g0_alpha"], result["model_5g0_beta"]

    print(f"code = {measured['code']}")
    print(f"code_sweep = {blocks['sweep_code']}")
    print(f"trim = {measured['trim']}")
    print(f"cal_error = {measured['cal_error']}")
    print(f"cycles = {measured['cycles']:.4g}")
    print(f"r_s_ohm = {blocks['r_s']:.5g}")
    print(f"gm_target_ms = {1e3 * gm_target:.5g}")
    for number, cell in blocks["cells"].items():
        print(f"gm_cell{number}_ms = {1e3 * cell['gm']:.5g}")
        print(f"tail_cell{number}_ma = {1e3 * cell['ids']:.5g}")
        print(f"gm_lo_cell{number}_ms = {1e3 * cell['gm_lo']:.5g}")
        print(f"cp_cell{number}_ff = {1e15 * cell['cp']:.5g}")
    print(f"gm_ms = {1e3 * params['gm']:.5g}")
    print(f"gm_ratio = {params['gm'] / gm_target:.4f}")
    print(f"lo_peak_v = {params['lo_tap_v']:.4g}")
    for line in LINE_TAPS:
        for index, tap in enumerate(blocks["lines"][line], 1):
            print(f"tap_{line}_{index}_ff = {1e15 * tap.imag / (2 * math.pi * LINE_HZ[line]):.5g}")
            print(f"tap_{line}_{index}_us = {1e6 * tap.real:.5g}")
    for index, line in enumerate(("rf", "lo", "if")):
        print(f"alpha_{line}_np = {alpha[index]:.5g}")
        print(f"beta_{line}_rad = {beta[index]:.5g}")
    for name in TERMINATIONS:
        print(f"{name}_ohm = {params[name]:.5g}")
    print(f"c_block_rf_pf = {1e12 * params['c_block_rf']:.5g}")
    for name in END_NETS:
        print(f"{name}_ff = {1e15 * params[name]:.5g}")
    terms = dict(zip(("tail_pole", "gate_pole", "ladder_factor", "line_loss", "array_factor", "termination_factor"),
                     result["model_5g0_terms"]))
    for name, value in terms.items():
        sign = -1 if name.endswith("pole") else 1
        print(f"{name}_db = {sign * 20 * math.log10(value):.4f}")
    print(f"model_gain_db = {result['model_5g0']:.4f}")
    print(f"transistor_gain_db = {measured['gain_db']:.4f}")
    print(f"error_db = {result['model_5g0'] - measured['gain_db']:.4f}")
    for ghz, value in band.items():
        print(f"model_gain_{label(ghz)}_db = {value:.4f}")
    print(f"gain_min_ghz = {lowest:.1f}")
    print(f"gain_min_db = {band[lowest]:.4f}")


# records outside CI

RECORD_RF_GHZ = [round(3.1 + 0.05 * step, 2) for step in range(113)]
RECORD_IF_GHZ = [round(0.1 + 0.05 * step, 2) for step in range(19)]
RECORD_LO_DBM = [round(-5 + 0.5 * step, 1) for step in range(37)]
RECORD_RF_DBM = [round(-30 + 0.5 * step, 1) for step in range(67)]
# The model's compression is a cubic tail fitted to the transistors' IIP3 at tt (+3.1 dBm, iip3
# bench in the CI run of 65e560e). The switches, lines and IF swing add none of their own.
TRANSISTOR_IIP3_DBM = 3.1


def read_parameters(path):
    params = {}
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path} holds the line '{line}'")
        params[words[0]] = float(words[1])
    return params


def write_csv(path, header, rows):
    Path(path).write_text(",".join(header) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows))


def command_records(run, out, corner, iip3_dbm):
    found = sorted(Path(run).glob(f"spec/model/{corner}/params.txt"))
    if len(found) != 1:
        raise BenchError(f"no model run at {corner} under {run}")
    params = read_parameters(found[0])
    params.update({"lo_dbm_ref": LO_DBM, "iip3_dbm": iip3_dbm})
    work = Path(out) / "work"
    work.mkdir(parents=True, exist_ok=True)

    grid = [(f"grid_{index}", rf * 1e9, (rf - offset) * 1e9, LO_DBM, RF_DBM)
            for index, (rf, offset) in enumerate((rf, offset) for rf in RECORD_RF_GHZ for offset in RECORD_IF_GHZ)]
    power = [(f"lo_{index}", rf * 1e9, (rf - 0.5) * 1e9, lo_dbm, RF_DBM)
             for index, (rf, lo_dbm) in enumerate((rf, lo_dbm) for rf in (3.1, 5.0, 8.7) for lo_dbm in RECORD_LO_DBM)]
    compression = [(f"rf_{index}", RF_HZ, LO_HZ, LO_DBM, rf_dbm) for index, rf_dbm in enumerate(RECORD_RF_DBM)]
    result = run_model(work, params, grid + power + compression)

    write_csv(Path(out) / "model_gain_rf_lo.csv", ["rf_ghz", "lo_ghz", "gain_db"],
              [(rf / 1e9, lo / 1e9, result[name]) for name, rf, lo, _, _ in grid])
    write_csv(Path(out) / "model_gain_lo_power.csv", ["rf_ghz", "lo_dbm", "gain_db"],
              [(rf / 1e9, lo_dbm, result[name]) for name, rf, _, lo_dbm, _ in power])
    write_csv(Path(out) / "model_gain_compression.csv", ["rf_dbm", "gain_db"],
              [(rf_dbm, result[name]) for name, _, _, _, rf_dbm in compression])

    small = result[compression[0][0]]
    one_db = next((rf_dbm for name, _, _, _, rf_dbm in compression if result[name] <= small - 1.0), None)
    gains = [result[name] for name, *_ in grid]
    print(f"corner = {corner}")
    print(f"grid_points = {len(grid)}")
    print(f"grid_min_db = {min(gains):.4f}")
    print(f"grid_max_db = {max(gains):.4f}")
    for lo_dbm in (0.0, 4.0, 7.0, 10.0, 13.0):
        name = next(name for name, rf, _, level, _ in power if rf == RF_HZ and level == lo_dbm)
        print(f"gain_lo_{lo_dbm:+.0f}dbm_db = {result[name]:.4f}")
    print(f"p1db_in_dbm = {one_db if one_db is not None else float('nan')}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command")
    records = sub.add_parser("records", help="the model on fine grids from the parameters of a model run, as CSV files")
    records.add_argument("run", help="folder of a signoff sim run of the model bench")
    records.add_argument("out", help="folder for the CSV files")
    records.add_argument("--corner", default="tt")
    records.add_argument("--iip3-dbm", type=float, default=TRANSISTOR_IIP3_DBM)
    args = parser.parse_args(argv)
    if args.command == "records":
        try:
            command_records(args.run, args.out, args.corner, args.iip3_dbm)
        except (BenchError, OSError, ValueError) as error:
            print(f"Error: {error}", file=sys.stderr)
            return 1
        return 0
    paths = signoff_paths()
    if paths is None:
        return 2
    folder, header, netlist = paths
    try:
        command_bench(folder, header, netlist)
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
