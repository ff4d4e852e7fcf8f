#!/usr/bin/env python3
"""Tone amplitudes, conversion gain, IIP3, RF port match and LO leakage from ngspice wrdata files."""

import argparse
import math
import sys

import numpy as np

RF_DBM = -20.0
IF_REFERENCE_OHM = 100.0


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return time and the named columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, header.index(name)] for name in columns]


def largest_step(time, start, length):
    """Largest time step of the simulation that overlaps a window."""
    stop = start + length
    inside = (time[1:] > start) & (time[:-1] < stop)
    if not np.any(inside):
        raise MeasureError(f"no time step falls in the window {start:g} to {stop:g} s")
    return float(np.max(np.diff(time)[inside]))


def checked_window(time, start, length, max_step):
    """Refuse a window that the simulator crossed in steps longer than the bench allows."""
    step = largest_step(time, start, length)
    if step > max_step * (1 + 1e-6):
        raise MeasureError(f"the window at {start:g} s holds a step of {step:g} s, over the bench's {max_step:g} s")
    return step


def tone(time, value, frequency, start, length):
    """Complex peak amplitude of one tone over a window of whole cycles."""
    whole_cycles(frequency, length)
    stop = start + length
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise MeasureError(f"the data cover {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    points = max(4096, int(math.ceil(length / 0.25e-12)))
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def dbm_to_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def gain_db(if_peak_v, rf_dbm=RF_DBM, reference_ohm=IF_REFERENCE_OHM):
    """Conversion gain: IF power into the nominal reference from the differential peak voltage, over the available RF power."""
    if if_peak_v <= 0:
        raise MeasureError("no IF tone")
    return 10 * math.log10(if_peak_v**2 / (2 * reference_ohm) / dbm_to_watts(rf_dbm))


def iip3_dbm(fundamental_v, intermod_v, input_dbm):
    """IIP3 from one tone's fundamental and the larger of its third-order products, both at the output."""
    worst = max(intermod_v)
    if fundamental_v <= 0 or worst <= 0:
        raise MeasureError("no fundamental or no intermodulation product")
    return input_dbm + 10 * math.log10(fundamental_v / worst)  # 20 log10(ratio) / 2


def dbm_into(peak_v, reference_ohm):
    """Power of a tone of the given peak voltage into a resistance, in dBm."""
    if peak_v <= 0:
        raise MeasureError("no tone")
    return 10 * math.log10(peak_v**2 / (2 * reference_ohm) / 1e-3)


def reflection(time, source, port, frequency, start, length):
    """Reflection coefficient of a port behind a 50 ohm source, from the source's open voltage and the port voltage:
    the incident wave is half the source voltage, and the reflected wave is the port voltage less that half."""
    incident = tone(time, source, frequency, start, length) / 2
    if abs(incident) < 1e-9:
        raise MeasureError(f"the source holds no tone at {frequency:g} Hz in the window at {start:g} s")
    return (tone(time, port, frequency, start, length) - incident) / incident


def differential(path, positive, negative):
    time, (plus, minus) = read_wrdata(path, [positive, negative])
    return time, plus - minus


def whole_cycles(frequency, length):
    """Refuse a window that holds no whole number of cycles of a tone that it must reject or read."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window of {length:g} s holds {cycles:g} cycles of {frequency:g} Hz, not a whole number")


def parse_window(entry, length):
    """NAME=START[:LENGTH[:LO]] in seconds and hertz, an empty LENGTH taking the default. With the LO given, the window must also hold whole
    cycles of the LO and of the RF (LO + IF), whose leakage into the IF it would otherwise read."""
    name, _, rest = entry.partition("=")
    fields = rest.split(":")
    if not name or not rest or len(fields) > 3:
        raise MeasureError(f"window {entry!r} is not NAME=START[:LENGTH[:LO]]")
    if not fields[0] or len(fields) > 2 and not fields[2]:
        raise MeasureError(f"window {entry!r} has an empty START or LO")
    try:
        start = float(fields[0])
        own = float(fields[1]) if len(fields) > 1 and fields[1] else length
        lo = float(fields[2]) if len(fields) > 2 else None
    except ValueError:
        raise MeasureError(f"window {entry!r} holds a field that is not a number") from None
    return name, start, own, lo


def command_gain(args):
    time, value = differential(args.data, args.positive, args.negative)
    gains = {}
    for entry in args.window:
        name, start, length, lo = parse_window(entry, args.length)
        if lo is not None:
            whole_cycles(lo, length)
            whole_cycles(lo + args.frequency, length)
        step = checked_window(time, start, length, args.max_step)
        amplitude = abs(tone(time, value, args.frequency, start, length))
        gains[name] = gain_db(amplitude, args.rf_dbm)
        print(f"step_ps_{name} = {1e12 * step:.4g}")
        print(f"if_mv_{name} = {1e3 * amplitude:.6g}")
        print(f"{name} = {gains[name]:.6g}")
    if args.summary:
        print(f"gain_min_db = {min(gains.values()):.6g}")
        print(f"ripple_db = {max(gains.values()) - min(gains.values()):.6g}")


def command_iip3(args):
    time, value = differential(args.data, args.positive, args.negative)
    low, high = sorted(args.if_tones)
    intermods = [2 * low - high, 2 * high - low]
    step = checked_window(time, args.start, args.length, args.max_step)
    print(f"step_ps = {1e12 * step:.4g}")
    fundamental = abs(tone(time, value, low, args.start, args.length))
    products = [abs(tone(time, value, frequency, args.start, args.length)) for frequency in intermods]
    print(f"fundamental_mv = {1e3 * fundamental:.6g}")
    print(f"im3_low_mv = {1e3 * products[0]:.6g}")
    print(f"im3_high_mv = {1e3 * products[1]:.6g}")
    print(f"iip3_dbm = {iip3_dbm(fundamental, products, args.input_dbm):.6g}")


def lo_windows(args):
    """Windows with their LO, each holding whole cycles of the LO, the RF above it and the IF."""
    for entry in args.window:
        name, start, length, lo = parse_window(entry, args.length)
        if lo is None:
            raise MeasureError(f"window {entry!r} names no LO frequency")
        for frequency in (lo, lo + args.frequency, args.frequency):
            whole_cycles(frequency, length)
        yield name, start, length, lo


def command_s11(args):
    time, (source, port) = read_wrdata(args.data, [args.source, args.port])
    readings = {}
    for name, start, length, lo in lo_windows(args):
        step = checked_window(time, start, length, args.max_step)
        gamma = reflection(time, source, port, lo + args.frequency, start, length)
        if abs(gamma) == 0:
            raise MeasureError(f"window {name}: no reflected wave at all")
        readings[name] = 20 * math.log10(abs(gamma))
        print(f"step_ps_{name} = {1e12 * step:.4g}")
        print(f"{name} = {readings[name]:.6g}")
    if args.summary:
        print(f"s11_operating_max_db = {max(readings.values()):.6g}")


def command_leakage(args):
    time, value = differential(args.data, args.positive, args.negative)
    readings = {}
    for name, start, length, lo in lo_windows(args):
        step = checked_window(time, start, length, args.max_step)
        amplitude = abs(tone(time, value, lo, start, length))
        readings[name] = dbm_into(amplitude, args.load_ohm)
        print(f"step_ps_{name} = {1e12 * step:.4g}")
        print(f"lo_mv_{name} = {1e3 * amplitude:.6g}")
        print(f"{name} = {readings[name]:.6g}")
    if args.summary:
        print(f"lo_leak_max_dbm = {max(readings.values()):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("gain", "iip3", "s11", "leakage"):
        one = sub.add_parser(name)
        one.add_argument("--data", required=True)
        if name != "s11":
            one.add_argument("--positive", default="v(if_p)")
            one.add_argument("--negative", default="v(if_n)")
        one.add_argument("--length", type=float, required=True)
        one.add_argument("--max-step", type=float, required=True, help="largest simulation step allowed in a window, s")
    gain = sub.choices["gain"]
    gain.add_argument("--frequency", type=float, default=0.5e9)
    gain.add_argument("--rf-dbm", type=float, default=RF_DBM, help="available RF power of the bench's source, dBm")
    gain.add_argument("--window", action="append", required=True, help="FIGURE=START[:LENGTH[:LO]] in seconds and hertz; LENGTH defaults to --length")
    gain.add_argument("--summary", action="store_true", help="also print the lowest gain and the ripple")
    iip3 = sub.choices["iip3"]
    iip3.add_argument("--start", type=float, required=True)
    iip3.add_argument("--if-tones", type=float, nargs=2, required=True)
    iip3.add_argument("--input-dbm", type=float, required=True, help="available power of each RF tone")
    lo_help = "FIGURE=START[:LENGTH]:LO in seconds and hertz; the RF is LO + --frequency"
    s11 = sub.choices["s11"]
    s11.add_argument("--source", default="v(rf_s)", help="open voltage of the RF source behind its 50 ohm")
    s11.add_argument("--port", default="v(rf_in)")
    leakage = sub.choices["leakage"]
    leakage.add_argument("--load-ohm", type=float, default=IF_REFERENCE_OHM, help="differential resistance the leakage power is referred to")
    for one in (s11, leakage):
        one.add_argument("--frequency", type=float, default=0.5e9, help="IF, Hz")
        one.add_argument("--window", action="append", required=True, help=lo_help)
        one.add_argument("--summary", action="store_true", help="also print the highest reading")
    args = parser.parse_args(argv)
    try:
        {"gain": command_gain, "iip3": command_iip3, "s11": command_s11, "leakage": command_leakage}[args.command](args)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
