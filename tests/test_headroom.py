import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import headroom  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"
FLAT = CASES / "headroom_flat.spice"
HIER = CASES / "headroom_hier.spice"
SCHEMATIC = CASES / "headroom_schematic.spice"
MODEL = "sg13_lv_nmos"


def names(found):
    return {number: sorted(".".join(device[0]) for device in devices) for number, devices in found.items()}


# finding the tail

def test_flat_core_fingers_with_swapped_sides():
    found = headroom.tail_fingers(FLAT.read_text(), MODEL)
    # x3 and x10 are switches, x7 sits on the other cell's tap, x8 off the tail, x9 is a PMOS
    assert names(found) == {1: ["x0", "x1", "x2"], 2: ["x4", "x5", "x6"]}
    assert all(device[1:] == (1.0, pytest.approx(2e-6)) for devices in found.values() for device in devices)


def test_hierarchical_core_and_its_probe():
    found = headroom.tail_fingers(HIER.read_text(), MODEL)
    assert names(found) == {1: ["xcell1.xm1"], 2: ["xcell2.xm1"]}
    assert found[1][0][1:] == (3.0, pytest.approx(6e-6))
    assert headroom.probe(found[2][0][0], MODEL) == "@n.xdut.xcore.xcell2.xm1.nsg13_lv_nmos[vsat]"
    assert headroom.probe(("x28",), MODEL) == "@n.xdut.xcore.x28.nsg13_lv_nmos[vsat]"


def test_rc_pieces_keep_their_net():
    text = "\n".join(re.sub(r"\b(xcell[12]_tail|vss|rf_[12])\b(?=\s)", r"\1__a_17_3t9", line) if line.startswith("X") else line
                     for line in FLAT.read_text().split("\n"))
    assert "vss__a_17_3t9" in text
    assert names(headroom.tail_fingers(text, MODEL)) == {1: ["x0", "x1", "x2"], 2: ["x4", "x5", "x6"]}


def test_included_core_is_the_one_simulated(tmp_path):
    # ngspice keeps the first definition of a subcircuit, so the included flat core hides the schematic after it
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{FLAT}"\n{HIER.read_text()}')
    found = headroom.tail_fingers(cells.read_text(), MODEL, tmp_path)
    assert names(found)[1] == ["x0", "x1", "x2"]
    (tmp_path / "other.spice").write_text('.include "missing.spice"\n')
    with pytest.raises(headroom.BenchError):
        headroom.tail_fingers((tmp_path / "other.spice").read_text(), MODEL, tmp_path)


def test_schematic_size():
    assert headroom.schematic_tail(SCHEMATIC) == (MODEL, 3.0, pytest.approx(6e-6))
    with pytest.raises(headroom.BenchError):
        headroom.schematic_tail(CASES / "no_such_file.spice")
    with pytest.raises(headroom.BenchError):
        headroom.schematic_tail(FLAT)


def test_size_check():
    headroom.check_size(headroom.tail_fingers(FLAT.read_text(), MODEL), 3, 6e-6)
    headroom.check_size(headroom.tail_fingers(HIER.read_text(), MODEL), 3, 6e-6)
    text = FLAT.read_text()
    missing = text.replace("X2 xcell1_tail rf_1", "X2 xcell1_tail lo_1p")
    wider = text.replace("X1 vss rf_1 xcell1_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
                         "X1 vss rf_1 xcell1_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u")
    assert wider != text
    no_cell2 = re.sub(r"(?m)^X[456] .*\n(\+.*\n)?", "", text)
    for broken in (missing, wider, no_cell2):
        with pytest.raises(headroom.BenchError):
            headroom.check_size(headroom.tail_fingers(broken, MODEL), 3, 6e-6)
    with pytest.raises(headroom.BenchError):
        headroom.tail_fingers(".subckt mixer_cell rf vss\n.ends\n", MODEL)


def test_numbers():
    assert headroom.spice_number("192u") == pytest.approx(192e-6)
    assert headroom.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert headroom.spice_number("1.655e-6") == pytest.approx(1.655e-6)
    assert headroom.spice_number("2meg") == pytest.approx(2e6)
    assert headroom.spice_number("96") == 96
    with pytest.raises(headroom.BenchError):
        headroom.spice_number("{w*2}")
    assert headroom.size({"w": "4u", "ng": "2", "m": "3"}) == (6, pytest.approx(12e-6))
    assert headroom.size({"w": "2u"}) == (1, pytest.approx(2e-6))
    with pytest.raises(headroom.BenchError):
        headroom.size({"ng": "2"})


# code and window

def test_held_code_is_the_last_positive_error():
    assert headroom.held_code({code: 5.0 * (11.5 - code) for code in range(32)}) == 11
    assert headroom.held_code({code: 5.0 * (code - 11.5) for code in range(32)}) == 31
    assert headroom.held_code({code: -1.0 for code in range(32)}) == 0
    with pytest.raises(headroom.BenchError):
        headroom.held_code({code: 1.0 for code in range(31)})


def test_window_body_holds_the_code_with_the_step_off():
    probes = [f"@n.xdut.xcore.x{index}.nsg13_lv_nmos[vsat]" for index in range(40)]
    body = headroom.window_body(11, 1.2, probes)
    for pin, level in (("code4", 0), ("code3", 1.2), ("code2", 0), ("code1", 1.2), ("code0", 1.2), ("step_on", 0), ("chop", 0)):
        assert f"alter v{pin} dc = {level:g}\n" in body
    assert "sin(0 0.0632456 5e+09)" in body and "sin(0 -1 4.5e+09)" in body
    assert len(re.findall(r"(?m)^wrdata ", body)) == 2
    assert all(f"save {name}" in body for name in probes)
    assert not re.search(r"(?m)^rrf rf_in 0 50", body)


def test_probe_check_names_the_missing_device():
    probes = ["@n.xdut.xcore.x0.nsg13_lv_nmos[vsat]", "@n.xdut.xcore.x1.nsg13_lv_nmos[vsat]", "@n.xdut.xcore.x2.nsg13_lv_nmos[vsat]"]
    lines = headroom.probe_check(probes).split("\n")
    assert lines[2:4] == [f"let probe_1 = {probes[1]}", "print probe_1"]
    headroom.check_probes({"probe_0": 0.3, "probe_1": 0.2, "probe_2": 0.4}, probes)
    with pytest.raises(headroom.BenchError, match=r"x1\.nsg13"):
        headroom.check_probes({"probe_0": 0.3, "probe_2": 0.4}, probes)


def uneven_time(start, stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(2 * (stop - start) / 1.25e-12))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def crossing_wave(time, mean, swing):
    """A vsat that dips at every LO crossing (9 GHz), with a deeper dip outside the window."""
    wave = mean + swing * np.cos(2 * np.pi * 9e9 * time)
    return np.where(np.abs(time - 3.95e-9) < 5e-12, 0.01, wave)


def test_window_minimum_known_answer():
    time = uneven_time(3.9e-9, 8.01e-9)
    low, high = headroom.window_minimum(time, [crossing_wave(time, 0.3, 0.1), crossing_wave(time, 0.45, 0.05)])
    assert low == pytest.approx(0.2, abs=1e-3)
    assert high == pytest.approx(0.4, abs=1e-3)


def test_window_must_be_covered_and_finite():
    time = uneven_time(4.1e-9, 8.01e-9)
    with pytest.raises(MeasureError):
        headroom.window_minimum(time, [np.full(time.size, 0.3)])
    time = uneven_time(3.9e-9, 7.5e-9)
    with pytest.raises(MeasureError):
        headroom.window_minimum(time, [np.full(time.size, 0.3)])
    time = uneven_time(3.9e-9, 8.01e-9)
    wave = np.full(time.size, 0.3)
    wave[time.size // 2] = np.nan
    with pytest.raises(MeasureError):
        headroom.window_minimum(time, [wave])


def write(path, time, columns):
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_read_lows_keeps_each_probe_to_its_column(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "PROBES_PER_FILE", 2)
    probes = ["@n.a[vsat]", "@n.b[vsat]", "@n.c[vsat]"]
    time = uneven_time(3.9e-9, 8.01e-9)
    write(tmp_path / "tail0.txt", time, {"@n.a[vsat]": crossing_wave(time, 0.3, 0.1), "@n.b[vsat]": crossing_wave(time, 0.5, 0.05)})
    write(tmp_path / "tail1.txt", time, {"@n.c[vsat]": crossing_wave(time, 0.4, 0.2)})
    lows = headroom.read_lows(tmp_path, probes)
    assert lows["@n.a[vsat]"] == pytest.approx(0.2, abs=1e-3)
    assert lows["@n.b[vsat]"] == pytest.approx(0.45, abs=1e-3)
    assert lows["@n.c[vsat]"] == pytest.approx(0.2, abs=2e-3)


def test_read_lows_fails_on_bad_files(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "PROBES_PER_FILE", 2)
    probes = ["@n.a[vsat]", "@n.b[vsat]"]
    with pytest.raises(MeasureError):
        headroom.read_lows(tmp_path, probes)
    (tmp_path / "tail0.txt").write_text("time @n.a[vsat] @n.b[vsat]\n1e-9 0.3 garbled\n2e-9 0.3 0.3\n3e-9 0.3 0.3\n")
    with pytest.raises(MeasureError):
        headroom.read_lows(tmp_path, probes)
    coarse = np.arange(3.9e-9, 8.02e-9, 5e-12)
    write(tmp_path / "tail0.txt", coarse, {"@n.a[vsat]": np.full(coarse.size, 0.3), "@n.b[vsat]": np.full(coarse.size, 0.3)})
    with pytest.raises(MeasureError):
        headroom.read_lows(tmp_path, probes)


@pytest.mark.parametrize("first, second", [(0.21, 0.35), (0.35, 0.21)])
def test_cell_headroom_takes_each_cells_lowest_finger(first, second):
    found = {1: [(("x1",), 1, 2e-6), (("x2",), 1, 2e-6)], 2: [(("x3",), 1, 2e-6), (("x4",), 1, 2e-6)]}
    lows = {headroom.probe(("x1",), MODEL): 0.5, headroom.probe(("x2",), MODEL): first,
            headroom.probe(("x3",), MODEL): second, headroom.probe(("x4",), MODEL): 0.6}
    cells = headroom.cell_headroom(found, lows, MODEL)
    assert cells == {1: pytest.approx(1e3 * first), 2: pytest.approx(1e3 * second)}
    assert min(cells.values()) == pytest.approx(210)


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main([]) == 2
    assert headroom.main(["--list", str(CASES / "no_such_file.spice")]) == 1
