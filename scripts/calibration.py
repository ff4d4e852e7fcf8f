#!/usr/bin/env python3
"""Calibration benches run as commands: the whole circuit calibrates in one deck, the sense chain is read by .op in another."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CLOCK_S = 20e-9
CLOCK_START_S = 1.55e-6
RELEASE_S = 1.605e-6
# rising clock edges come at 1.56 + 20 k ns, so the first after the release is at 1.62 us and
# the edge that raises cal_done is number (t_done - 1.6 us) / 20 ns
COUNT_ORIGIN_S = 1.6e-6
BITS = ("4", "3", "2", "1", "0")
VBIAS = "v(xdut.xanalog.xcore.vbias)"


class BenchError(Exception):
    pass


# netlist assembly

def without_subcircuits(text, names):
    """Drop the .subckt blocks of the listed cells, so that the netlist given to the bench is the one simulated."""
    kept, skipping = [], False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and words and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return "\n".join(kept)


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def circuit_text(netlist, folder):
    """The bench's cells, then the levels above them: the core's schematic and the top level with its logic."""
    cells = Path(netlist).read_text()
    own = subcircuit_names(cells)
    core = without_subcircuits((ROOT / "build/xschem/lawmix_core.spice").read_text(), own)
    parts = [cells, core]
    for name in ("lawmix_analog.spice", "lawmix_cal.spice", "lawmix.spice"):
        text = (ROOT / "top" / name).read_text()
        text = re.sub(r"(?im)^\.include\s.*$", "", text)
        parts.append(text)
    text = "\n".join(parts)
    # ngspice lowers the case of sim_args, so the logic is linked into the run folder
    model = ROOT / "build/rtl/lawmix_cal.vvp"
    if not model.exists():
        raise BenchError(f"{model} is missing: run make rtl")
    link = Path(folder) / "lawmix_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    return re.sub(r"\$ROOT/build/rtl/lawmix_cal\.vvp", "./lawmix_cal.vvp", text)


def run_deck(folder, name, header, body, minutes=20):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* lawmix {name}\n{Path(header).read_text()}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|failed!", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def figures(log):
    """name = number lines of an ngspice log; a line that names a figure with no number fails."""
    found = {}
    for name, value in re.findall(r"(?m)^([a-z_]\w*)\s*=\s*(\S+)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log has no {', '.join(missing)}")
    return [found[name] for name in names]


# stimulus

# The calibration decks of the trim, offset and drift benches run at reltol 2e-3: at ss_hot the
# code, trim and cycles are the same at 2e-3, 1e-3, 1e-4 and 1e-5, and settle reads 0.0586,
# 0.0602, 0.0639 and 0.0653 LSB (doc/results.md), while 2e-3 takes about 18% less time.
CALIBRATION_OPTIONS = "method=gear reltol=2e-3"
# One offset sample in 300 at tt (seed 286) stalled its step at 1.97 us with "timestep too small"
# at 2e-3 and at 2e-3 with trtol 1, and ran at 1e-3. Such a run is repeated once at 1e-3, and
# the bench prints calibration_retried = 1.
CALIBRATION_RETRY_OPTIONS = "method=gear reltol=1e-3"


def calibration_body(stop_s):
    """The whole circuit from reset with the tones off; the logic in d_cosim.

    Reset is held for 1.6 us so that vrf settles at the reset code, since the operating point
    sees the logic's outputs before reset reaches them. The clock stops high once cal_done rises,
    as the port allows: after cal_done the sense chain sits nulled with the step off, and a latch
    that kept deciding on that balance stopped a system run (timestep too small)."""
    saves = " ".join([VBIAS, "v(clk)", "v(cal_done)", "v(xdut.chop)", "v(xdut.step_on)"]
                     + [f"v(xdut.code{bit})" for bit in BITS] + [f"v(xdut.trim{bit})" for bit in BITS]
                     + ["v(xdut.xanalog.sense_p)", "v(xdut.xanalog.sense_n)"])
    return f"""
xdut vdd 0 rf_in lo_p lo_n if_p if_n iref clk rst_n cal_done cal_error lawmix
vdd vdd 0 {{vdd}}
iiref 0 iref {iref_amps():g}
riref iref 0 10meg
vclk clk_pulse 0 pulse({{vdd}} 0 {CLOCK_START_S:g} 0.1n 0.1n 9.9n 20n)
bclk clk_source 0 v = max(v(clk_pulse), v(cal_done))
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 0.1e-9:g} {{vdd}})
rrst rst_source rst_n 1k
rrf rf_in 0 50
rlop lo_p 0 50
rlon lo_n 0 50
cifp if_p 0 150f
cifn if_n 0 150f
cdone cal_done 0 10f
cerror cal_error 0 10f
.options {CALIBRATION_OPTIONS}
.control
set wr_singlescale
set numdgt=12
set wr_vecnames
save {saves} v(vdd) v(cal_error)
tran 10p {stop_s:g} 0 50n
meas tran vdd_level find v(vdd) at={stop_s - 1e-9:g}
let half = vdd_level / 2
meas tran t_done when v(cal_done)=$&half rise=1
wrdata calibration.txt {saves} v(cal_error)
.endc
"""


PINS = [f"code{bit}" for bit in BITS] + [f"trim{bit}" for bit in BITS] + ["chop", "step_on"]


def analog_only(iref=None, clock="{vdd}"):
    """The analog circuit with its control pins on sources, so that a bench can hold any code, trim and chop."""
    lines = ["xdut vdd 0 rf_in lo_p lo_n if_p if_n iref clk cmp code4 code3 code2 code1 code0",
             "+ trim4 trim3 trim2 trim1 trim0 chop step_on lawmix_analog",
             "vdd vdd 0 {vdd}", f"iiref 0 iref {iref or f'{iref_amps():g}'}", "riref iref 0 10meg",
             f"vclk clk_source 0 {clock}", "rclk clk_source clk 50", "rrf rf_in 0 50", "rlop lo_p 0 50", "rlon lo_n 0 50",
             "cifp if_p 0 150f", "cifn if_n 0 150f", "ccmp cmp 0 10f"]
    return lines + [f"v{pin} {pin} 0 0" for pin in PINS]


def hold(pins, supply):
    """alter lines that set control pins to logic levels."""
    return [f"alter v{pin} dc = {level * supply:g}" for pin, level in pins.items()]


def word_pins(code=None, trim=None, chop=None, step_on=None):
    pins = {}
    if code is not None:
        pins.update(zip([f"code{bit}" for bit in BITS], code_to_bits(code)))
    if trim is not None:
        pins.update(zip([f"trim{bit}" for bit in BITS], trim_to_bits(trim)))
    if chop is not None:
        pins["chop"] = int(chop)
    if step_on is not None:
        pins["step_on"] = int(step_on)
    return pins


def code_select(supply_param="{vdd}"):
    """The code pins on B sources that decode the voltage of vsel (0 to 31), so that one dc sweep steps the code.

    Each point of a dc sweep starts from the one before, where 64 separate .op each stepped gmin from scratch."""
    lines = ["vsel sel 0 0"]
    for bit in BITS:
        weight = 2 ** int(bit)
        lines.append(f"bcode{bit} code{bit} 0 v = {supply_param} * (floor(v(sel) / {weight} + 0.01) - 2 * floor(v(sel) / {2 * weight} + 0.01))")
    return lines


def sweep_body(trim, supply, codes=range(32)):
    """The replica chain at every code in both chop states, step on, at the calibrated trim: one dc sweep of the code per chop state."""
    codes = list(codes)
    if codes != list(range(codes[0], codes[-1] + 1)) or not 0 <= codes[0] <= codes[-1] <= 31:
        raise BenchError("the sweep takes a run of consecutive codes within 0 to 31")
    lines = [line for line in analog_only() if not line.startswith(tuple(f"vcode{bit} " for bit in BITS))]
    lines += code_select()
    lines += [".control"]
    lines += hold(word_pins(trim=trim, step_on=1), supply)
    for chop in (0, 1):
        lines += hold(word_pins(chop=chop), supply)
        lines += [f"dc vsel {codes[0]} {codes[-1]} 1",
                  f"let d_all = 1e3 * (v(xdut.sense_p) - v(xdut.sense_n))",
                  f"let vb_all = v(xdut.xcore.vbias)",
                  "let code_all = " + " + ".join(f"{2 ** int(bit)} * (v(code{bit}) gt {supply / 2:g})" for bit in BITS)]
        # read in the plot of this sweep, before the next one makes its own
        for index, code in enumerate(codes):
            lines += [f"let d_{code}_{chop} = d_all[{index}]", f"let vb_{code}_{chop} = vb_all[{index}]",
                      f"let code_read_{code}_{chop} = code_all[{index}]",
                      f"print d_{code}_{chop} vb_{code}_{chop} code_read_{code}_{chop}"]
    lines += [".endc"]
    return "\n".join(lines)


def check_sweep_codes(found, codes=range(32)):
    """The code that the decoder set at each point of the sweep must be the code that the point is named for."""
    for code in codes:
        for chop in (0, 1):
            read = need(found, f"code_read_{code}_{chop}")[0]
            if read != code:
                raise BenchError(f"the sweep point of code {code} (chop {chop}) held code {read:g}")


def code_to_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    return [(code >> shift) & 1 for shift in (4, 3, 2, 1, 0)]


def trim_to_bits(trim):
    """Sign and magnitude: trim4 set for a negative value."""
    if not -15 <= trim <= 15:
        raise BenchError(f"trim {trim} is outside -15 to 15")
    magnitude = abs(trim)
    return [int(trim < 0)] + [(magnitude >> shift) & 1 for shift in (3, 2, 1, 0)]


def bits_value(levels, supply):
    """A word from its bit levels, most significant first; a level between the rails fails."""
    word = 0
    for level in levels:
        if 0.2 * supply < level < 0.8 * supply:
            raise BenchError(f"a logic level of {level:.3f} V is neither 0 nor 1")
        word = 2 * word + int(level > supply / 2)
    return word


def trim_value(levels, supply):
    sign, magnitude = bits_value(levels[:1], supply), bits_value(levels[1:], supply)
    return -magnitude if sign else magnitude


# figures from the sweep

def replica_error(sweep):
    """Half the difference of the drain differences in the two chop states, by code (mV)."""
    return {code: (chops[0] - chops[1]) / 2 for code, chops in sorted(sweep.items())}


def best_code(errors):
    """The code whose replica error is smallest in magnitude; ties go to the lower code."""
    if not errors:
        raise BenchError("no replica error was read")
    return min(errors, key=lambda code: (abs(errors[code]), code))


def crossings(errors):
    values = [errors[code] for code in sorted(errors)]
    return sum(1 for a, b in zip(values, values[1:]) if (a > 0) != (b > 0))


def settle_lsb(strobes, vbias_static):
    """Worst distance of vbias at a strobe from its settled value for the code then held, in LSB of vbias."""
    worst = 0.0
    for code, level in strobes:
        neighbour = code + 1 if code + 1 in vbias_static else code - 1
        lsb = abs(vbias_static[neighbour] - vbias_static[code])
        if lsb <= 0:
            raise BenchError(f"vbias does not move between codes {code} and {neighbour}")
        worst = max(worst, abs(level - vbias_static[code]) / lsb)
    return worst


def strobe_samples(time, values, supply, first, last):
    """Sample the words and vbias just before each falling clock edge between first and last (seconds)."""
    clock = values["v(clk)"]
    falling = np.where((clock[:-1] > supply / 2) & (clock[1:] <= supply / 2))[0]
    samples = []
    for index in falling:
        moment = time[index] - 0.05e-9
        if not first <= moment <= last:
            continue
        level = {name: float(np.interp(moment, time, wave)) for name, wave in values.items()}
        samples.append(level)
    if not samples:
        raise BenchError("no clock strobe was found in the calibration run")
    return samples


# offset from the chain's trip points

RAMP_START_S = 40e-9
RAMP_CLOCK_DELAY_S = 10e-9
RAMP_OPTIONS = "method=gear reltol=1e-3 trtol=1"
# The ramp covers the replica error e from +SPAN to -SPAN mV at the drains about the iref where the
# .op reading puts e at zero, in RAMP_CYCLES strobes (0.5 mV apart). 4 mV at the drains is 2.4 mV
# at the replica gates, four times the chain's offset sigma after the null; a chain whose trip
# falls outside the ramp fails the bench.
RAMP_CYCLES = 16
RAMP_SPAN_MV = 4.0
PREDICT_SHARE = 0.03  # iref moved by 3% either way for the .op reading of e against iref


def iref_amps():
    """iref of the calibration, 20 uA unless the corner sets iref_ua."""
    return float(os.environ.get("SIGNOFF_IREF_UA", "20")) * 1e-6


def ramp_iref(time, cycles, low, high):
    """iref of the offset ramp in amps: held at low, then linear to high over the given number of cycles."""
    stop = RAMP_START_S + cycles * CLOCK_S
    share = np.clip((np.asarray(time) - RAMP_START_S) / (stop - RAMP_START_S), 0.0, 1.0)
    return low + (high - low) * share


def predict_body(code, trim, supply):
    """.op of the chain with the step on at the held code and trim, in both chop states, at iref moved either way."""
    base = iref_amps()
    lines = analog_only()
    lines += [".control"]
    lines += hold(word_pins(code=code, trim=trim, step_on=1), supply)
    for index, share in enumerate((-PREDICT_SHARE, PREDICT_SHARE)):
        lines.append(f"alter iiref dc = {base * (1 + share):g}")
        for chop in (0, 1):
            lines += hold(word_pins(chop=chop), supply)
            lines += ["op", f"let d_{index}_{chop} = 1e3 * (v(xdut.sense_p) - v(xdut.sense_n))", f"print d_{index}_{chop}"]
    lines += [".endc"]
    return "\n".join(lines)


def ramp_range(drains):
    """iref range (A) of the ramp from the .op reading {(index, chop): drain difference in mV}.

    e = (D0 - D1) / 2 is taken as linear in iref between the two readings; the range spans
    e = +RAMP_SPAN_MV to -RAMP_SPAN_MV about its zero."""
    base = iref_amps()
    irefs = [base * (1 - PREDICT_SHARE), base * (1 + PREDICT_SHARE)]
    errors = [(drains[(index, 0)] - drains[(index, 1)]) / 2 for index in (0, 1)]
    slope = (errors[1] - errors[0]) / (irefs[1] - irefs[0])  # mV per A
    if not np.isfinite(slope) or abs(slope) * base < 1.0:
        raise BenchError(f"the replica error moves {slope * base:.3g} mV for a 100% change of iref, too little to ramp")
    zero = irefs[0] - errors[0] / slope
    half = RAMP_SPAN_MV / abs(slope)
    low, high = zero - half, zero + half
    if low <= 0:
        raise BenchError(f"the ramp would start at {low:g} A")
    return low, high


def ramp_body(code, trim, supply, cycles, low, high):
    stop = RAMP_START_S + (cycles + 2) * CLOCK_S
    base = iref_amps()
    ramp = (f"pwl(0 0 2n {low - base:g} {RAMP_START_S:g} {low - base:g} "
            f"{RAMP_START_S + cycles * CLOCK_S:g} {high - base:g})")
    lines = analog_only(clock="pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)")
    # Some strobes of the ramp meet the comparator within a millivolt of its trip point. With the
    # default trtol the step grew to 0.17 ns into such a decision, the Newton iteration failed and
    # the transient stopped (timestep too small). reltol 1e-4 only moved the failure to another
    # sample, while trtol 1 keeps the step short through every decision.
    lines += [f"iramp 0 iref {ramp}", f".options {RAMP_OPTIONS}", ".control", "set wr_singlescale", "set numdgt=12", "set wr_vecnames",
              "save v(clk) v(cmp) v(xdut.sense_p) v(xdut.sense_n) v(xdut.xcore.vbias)"]
    lines += hold(word_pins(code=code, trim=trim, step_on=1), supply)
    for chop in (0, 1):
        lines += hold(word_pins(chop=chop), supply)
        lines += [f"tran 10p {stop:g} 0 50n", f"wrdata ramp{chop}.txt v(clk) v(cmp) v(xdut.sense_p) v(xdut.sense_n)"]
    # step off: the chain's own offset at the calibrated trim and at zero trim, and its gain
    lines += hold(word_pins(chop=0, step_on=0), supply)
    lines += ["op", "let d_trim = 1e3 * (v(xdut.sense_p) - v(xdut.sense_n))", "print d_trim"]
    lines += hold(word_pins(trim=0), supply)
    lines += ["op", "let d_zero = 1e3 * (v(xdut.sense_p) - v(xdut.sense_n))",
              "let cm_low = (v(xdut.sense_p) + v(xdut.sense_n)) / 2", "let vb_low = v(xdut.xcore.vbias)",
              "print d_zero", "print cm_low", "print vb_low",
              f"alter iiref dc = {base * 1.01:g}", "op",
              "let cm_high = (v(xdut.sense_p) + v(xdut.sense_n)) / 2", "let vb_high = v(xdut.xcore.vbias)",
              "print cm_high", "print vb_high", ".endc"]
    return "\n".join(lines)


def ramp_strobes(time, values, supply, cycles, low, high):
    """(iref, drain difference in mV, decision) at each strobe of the ramp; the decision is read before the next strobe."""
    clock = values["v(clk)"]
    falling = np.where((clock[:-1] > supply / 2) & (clock[1:] <= supply / 2))[0]
    # snap to the source's own edge times, so that both ramps read iref at the same moments
    edges = sorted({round((time[index] - RAMP_CLOCK_DELAY_S) / CLOCK_S) for index in falling})
    moments = [RAMP_CLOCK_DELAY_S + edge * CLOCK_S - 0.05e-9 for edge in edges]
    rows = []
    for now, later in zip(moments, moments[1:]):
        if now < RAMP_START_S:
            continue
        difference = 1e3 * (np.interp(now, time, values["v(xdut.sense_p)"]) - np.interp(now, time, values["v(xdut.sense_n)"]))
        decision = int(np.interp(later, time, values["v(cmp)"]) > supply / 2)
        rows.append((float(ramp_iref(now + 0.05e-9, cycles, low, high)), float(difference), decision))
    if len(rows) < 3:
        raise BenchError("the ramp holds too few strobes")
    return rows


def trip(rows):
    """iref halfway between the last strobe before the decision changes and the first after; None if it never changes."""
    first = rows[0][2]
    for before, after in zip(rows, rows[1:]):
        if after[2] != first:
            return (before[0] + after[0]) / 2
    return None


def chain_offset(rows_chop0, rows_chop1):
    """Offset at the drains (mV): half the difference of the replica error at the two trip points.

    The replica error e = (D0 - D1) / 2 cancels the chain's own offset. Chop 0 trips where e equals the offset and
    chop 1 where it equals minus the offset, so half the difference of e at the two trips is the offset itself."""
    if len(rows_chop0) != len(rows_chop1) or not np.allclose([row[0] for row in rows_chop0], [row[0] for row in rows_chop1], rtol=1e-9, atol=0):
        raise BenchError("the two ramps were not strobed at the same iref")
    irefs = np.array([row[0] for row in rows_chop0])
    error = np.array([(a[1] - b[1]) / 2 for a, b in zip(rows_chop0, rows_chop1)])
    trips = [trip(rows_chop0), trip(rows_chop1)]
    if None in trips:
        raise BenchError("the comparator did not change its decision within the ramp")
    order = np.argsort(irefs)
    at = [float(np.interp(point, irefs[order], error[order])) for point in trips]
    return (at[0] - at[1]) / 2, trips


def decision_strobes(samples, supply, settle=2):
    """Drop the strobes of the settling cycles that follow each change of step_on or chop,
    since the logic takes no decision there."""
    kept, state, skip = [], None, 0
    for level in samples:
        now = (level["v(xdut.step_on)"] > supply / 2, level["v(xdut.chop)"] > supply / 2)
        if state is not None and now != state:
            skip = settle
        state = now
        if skip:
            skip -= 1
            continue
        kept.append(level)
    return kept


# benches

def run_calibration(folder, header, text, stop):
    """The calibration deck, repeated once at the tighter tolerance when its step stalled; (log, retried)."""
    body = calibration_body(stop)
    try:
        return run_deck(folder, "calibration", header, text + body), 0
    except BenchError:
        log = Path(folder) / "calibration.log"
        if not (log.exists() and "timestep too small" in log.read_text().lower()):
            raise
    line = f".options {CALIBRATION_OPTIONS}"
    if body.count(line) != 1:
        raise BenchError("the calibration deck holds its options line other than once")
    log.rename(Path(folder) / "calibration_stalled.log")
    retry = body.replace(line, f".options {CALIBRATION_RETRY_OPTIONS}")
    return run_deck(folder, "calibration", header, text + retry), 1


def calibrate(folder, header, text):
    stop = RELEASE_S + 45 * CLOCK_S
    log, retried = run_calibration(folder, header, text, stop)
    print(f"calibration_retried = {retried}")
    t_done, supply = need(figures(log), "t_done", "vdd_level")
    names = [VBIAS, "v(clk)", "v(cal_done)", "v(xdut.chop)", "v(xdut.step_on)", "v(cal_error)",
             "v(xdut.xanalog.sense_p)", "v(xdut.xanalog.sense_n)"] + [f"v(xdut.code{bit})" for bit in BITS] + [f"v(xdut.trim{bit})" for bit in BITS]
    time, columns = read_wrdata(Path(folder) / "calibration.txt", names)
    values = dict(zip(names, columns))
    end = {name: float(wave[-1]) for name, wave in values.items()}
    result = {
        "cycles": (t_done - COUNT_ORIGIN_S) / CLOCK_S,
        "code": bits_value([end[f"v(xdut.code{bit})"] for bit in BITS], supply),
        "trim": trim_value([end[f"v(xdut.trim{bit})"] for bit in BITS], supply),
        "cal_error": int(end["v(cal_error)"] > supply / 2),
        "supply": supply,
        "t_done": t_done,
    }
    return result, time, values


def command_trim(folder, header, netlist):
    text = circuit_text(netlist, folder)
    calibrated, time, values = calibrate(folder, header, text)
    log = run_deck(folder, "sweep", header, text + sweep_body(calibrated["trim"], calibrated["supply"]))
    found = figures(log)
    check_sweep_codes(found)
    sweep = {code: need(found, f"d_{code}_0", f"d_{code}_1") for code in range(32)}
    vbias_on = [{code: need(found, f"vb_{code}_{chop}")[0] for code in range(32)} for chop in (0, 1)]
    errors = replica_error(sweep)
    best = best_code(errors)
    supply = calibrated["supply"]

    # strobes of the last two searches, which run at the final trim with the step on
    strobes = []
    for level in decision_strobes(strobe_samples(time, values, supply, RELEASE_S, calibrated["t_done"]), supply):
        trim = trim_value([level[f"v(xdut.trim{bit})"] for bit in BITS], supply)
        step = level["v(xdut.step_on)"] > supply / 2
        chop = level["v(xdut.chop)"] > supply / 2
        if step and trim == calibrated["trim"]:
            code = bits_value([level[f"v(xdut.code{bit})"] for bit in BITS], supply)
            strobes.append((int(chop), code, level[VBIAS]))
    if not strobes:
        raise BenchError("no strobe of the final searches was found")
    settle = max(settle_lsb([(code, level) for chop, code, level in strobes if chop == state], vbias_on[state])
                 for state in (0, 1) if any(chop == state for chop, _, _ in strobes))

    code = calibrated["code"]
    print(f"cycles = {calibrated['cycles']:.4g}")
    print(f"code = {code}")
    print(f"trim = {calibrated['trim']}")
    print(f"cal_error = {calibrated['cal_error']}")
    print(f"best_code = {best}")
    print(f"code_error_lsb = {abs(code - best)}")
    print(f"code_margin = {min(code, 31 - code)}")
    print(f"settle_lsb = {settle:.4g}")
    print(f"error_at_code_mv = {errors[code]:.4g}")
    print(f"monotonic = {int(crossings(errors) == 1)}")
    for index in range(32):
        print(f"replica_error_{index}_mv = {errors[index]:.5g}")


def command_offset(folder, header, netlist, cycles=RAMP_CYCLES):
    text = circuit_text(netlist, folder)
    calibrated, _, _ = calibrate(folder, header, text)
    supply = calibrated["supply"]
    found = figures(run_deck(folder, "predict", header, text + predict_body(calibrated["code"], calibrated["trim"], supply)))
    drains = {(index, chop): need(found, f"d_{index}_{chop}")[0] for index in (0, 1) for chop in (0, 1)}
    low, high = ramp_range(drains)
    log = run_deck(folder, "ramp", header, text + ramp_body(calibrated["code"], calibrated["trim"], supply, cycles, low, high))
    d_trim, d_zero, cm_low, cm_high, vb_low, vb_high = need(figures(log), "d_trim", "d_zero", "cm_low", "cm_high", "vb_low", "vb_high")
    # both replica sides move together with vbias, so their common mode gives each side's gain
    gain = -(cm_high - cm_low) / (vb_high - vb_low) if vb_high != vb_low else 0.0
    if gain <= 0:
        raise BenchError(f"the replica gain reads {gain:g}")
    rows = []
    for chop in (0, 1):
        time, columns = read_wrdata(Path(folder) / f"ramp{chop}.txt", ["v(clk)", "v(cmp)", "v(xdut.sense_p)", "v(xdut.sense_n)"])
        rows.append(ramp_strobes(time, dict(zip(["v(clk)", "v(cmp)", "v(xdut.sense_p)", "v(xdut.sense_n)"], columns)), supply, cycles, low, high))
    offset, trips = chain_offset(*rows)
    # at zero trim the chain's own drain offset is larger by d_zero - d_trim
    raw = offset - (d_zero - d_trim)
    print(f"code = {calibrated['code']}")
    print(f"trim = {calibrated['trim']}")
    print(f"replica_gain = {gain:.4g}")
    print(f"ramp_low_ua = {1e6 * low:.5g}")
    print(f"ramp_high_ua = {1e6 * high:.5g}")
    print(f"trip_chop0_ua = {1e6 * trips[0]:.5g}")
    print(f"trip_chop1_ua = {1e6 * trips[1]:.5g}")
    print(f"offset_mv = {offset / gain:.4g}")
    print(f"raw_offset_mv = {raw / gain:.4g}")


# RF and LO in GHz and the burst in ns, read from 2 ns after its start to its end: 4 ns hold whole
# cycles of the IF and of the 5.0 and 4.5 GHz tones that leak into it, while 8.2 GHz needs 10 ns
DRIFT_TONES = ((5.0, 4.5, 6), (8.7, 8.2, 12))
MAX_STEP_S = 2.2e-12

# A 125 GHz marker from 1 ns on holds the step near 2 ps across the bursts. A periodic pulse would
# not, because ngspice sets its breakpoints for the first period only.
MARKER = ["vgate gate 0 pwl(0 0 1n 0 1.001n 1)", "amark gate tick marker",
          ".model marker d_osc(cntl_array=[0 1] freq_array=[1e3 125e9] duty_cycle=0.5 init_phase=0 rise_delay=1f fall_delay=1f)",
          "abridge [tick] [mark] marker_level",
          ".model marker_level dac_bridge(out_low=0 out_high=1 t_rise=4p t_fall=4p)", "rmark mark 0 1k"]
DRIFT_SETTLE_NS = 2


def drift_bursts():
    """(start, stop) of each drift burst in ns, one after another from 1 ns."""
    edges, now = [], 1
    for _, _, length in DRIFT_TONES:
        edges.append((now, now + length))
        now += length
    return edges


def other_end(temperature):
    """The temperature limit at the far end from the one given."""
    return 105.0 if temperature < 40 else -40.0


def with_temperature(header, temperature):
    lines = Path(header).read_text().split("\n")
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError("the header has no single .temp line")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines)


def drift_body(code, trim, supply):
    """Tones at 5.0 and 8.7 GHz with the calibrated code and trim held on sources."""
    def bursts(pick):
        terms = []
        for tones, (on, off) in zip(DRIFT_TONES, drift_bursts()):
            terms.append(f"sin(2*pi*{pick(tones)}e9*(time-{on}n))*(u(time-{on}n)-u(time-{off}n))")
        return " + ".join(terms)

    stop = drift_bursts()[-1][1]
    lines = analog_only()
    lines = [line for line in lines if not line.startswith(("rrf ", "rlop ", "rlon "))]
    lines += [f"brf rf_s 0 v = 0.0632456 * ({bursts(lambda tones: tones[0])})", "rrf rf_s rf_in 50",
              f"blop lop_s 0 v = {bursts(lambda tones: tones[1])}", "rlop lop_s lo_p 50",
              f"blon lon_s 0 v = -({bursts(lambda tones: tones[1])})", "rlon lon_s lo_n 50",
              *MARKER,
              ".options method=gear reltol=1e-3", ".control", "set wr_singlescale", "set numdgt=12", "set wr_vecnames", "save v(if_p) v(if_n)"]
    lines += hold(word_pins(code=code, trim=trim, chop=0, step_on=0), supply)
    lines += [f"tran 10p {stop + 0.5:g}n 0 50n", "wrdata if.txt v(if_p) v(if_n)", ".endc"]
    return "\n".join(lines)


def command_drift(folder, header, netlist):
    """Calibrate at the corner, then hold the code and take the gain at the far temperature limit."""
    from measure import checked_window, differential, gain_db, tone, whole_cycles

    text = circuit_text(netlist, folder)
    calibrated, _, _ = calibrate(folder, header, text)
    here = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if here != here:
        raise BenchError("SIGNOFF_TEMP is not set")
    there = other_end(here)
    hot_header = Path(folder) / "header_far.spice"
    hot_header.write_text(with_temperature(header, there))
    run_deck(folder, "far", hot_header, text + drift_body(calibrated["code"], calibrated["trim"], calibrated["supply"]))
    time, value = differential(Path(folder) / "if.txt", "v(if_p)", "v(if_n)")
    gains = []
    for (rf, lo, _), (on, off) in zip(DRIFT_TONES, drift_bursts()):
        start, length = (on + DRIFT_SETTLE_NS) * 1e-9, (off - on - DRIFT_SETTLE_NS) * 1e-9
        for frequency in (rf, lo):
            whole_cycles(frequency * 1e9, length)
        checked_window(time, start, length, MAX_STEP_S)
        gains.append(gain_db(abs(tone(time, value, 0.5e9, start, length))))
        print(f"gain_{str(rf).replace('.', 'g')}_db = {gains[-1]:.4g}")
    print(f"code = {calibrated['code']}")
    print(f"far_temp = {there:g}")
    print(f"gain_min_db = {min(gains):.4g}")


def signoff_paths():
    """The run folder, header and netlist that signoff gives a command bench, or None with a message."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"Error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["trim", "offset", "drift"])
    args = parser.parse_args(argv)
    paths = signoff_paths()
    if paths is None:
        return 2
    folder, header, netlist = paths
    try:
        {"trim": command_trim, "offset": command_offset, "drift": command_drift}[args.bench](folder, header, netlist)
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
