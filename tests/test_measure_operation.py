import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

IF = 0.5e9
LO = 4.0e9
RF = LO + IF


def uneven_time(stop, seed=2):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(2 * stop / 1.25e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + 5e-12]


def write(path, time, columns):
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def port_wave(time, gamma, amplitude=0.0632456):
    """Source and port voltages of a port with reflection coefficient gamma, with LO and IF leakage and a DC level on the port."""
    source = amplitude * np.sin(2 * np.pi * RF * time)
    reflected = abs(gamma) * amplitude / 2 * np.sin(2 * np.pi * RF * time + np.angle(gamma))
    leakage = 0.01 * np.sin(2 * np.pi * LO * time + 0.4) + 0.002 * np.cos(2 * np.pi * IF * time)
    return source, source / 2 + reflected + leakage + 0.05


def run_s11(path, windows, extra=()):
    arguments = ["s11", "--data", str(path), "--length", "4e-9", "--max-step", "2.2e-12"]
    for window in windows:
        arguments += ["--window", window]
    return measure.main(arguments + list(extra))


@pytest.mark.parametrize("gamma", [0.3, -0.3, 0.3j, 0.3 * np.exp(0.7j)])
def test_known_reflection(tmp_path, capsys, gamma):
    time = uneven_time(8e-9)
    source, port = port_wave(time, gamma)
    path = write(tmp_path / "rf.txt", time, {"v(rf_s)": source, "v(rf_in)": port})
    assert run_s11(path, ["s11_a_db=2e-9::4e9"]) == 0
    assert figures(capsys)["s11_a_db"] == pytest.approx(20 * math.log10(0.3), abs=0.02)


def test_matched_port_reads_very_low(tmp_path, capsys):
    time = uneven_time(8e-9)
    source, port = port_wave(time, 0)
    path = write(tmp_path / "rf.txt", time, {"v(rf_s)": source, "v(rf_in)": port})
    assert run_s11(path, ["s11_a_db=2e-9::4e9"]) == 0
    assert figures(capsys)["s11_a_db"] < -50


def test_open_and_short_read_zero(tmp_path, capsys):
    time = uneven_time(8e-9)
    source = 0.06 * np.sin(2 * np.pi * RF * time)
    for port in (source, 0 * source + 1e-3 * np.cos(2 * np.pi * LO * time)):
        path = write(tmp_path / "rf.txt", time, {"v(rf_s)": source, "v(rf_in)": port})
        assert run_s11(path, ["s11_a_db=2e-9::4e9"]) == 0
        assert figures(capsys)["s11_a_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_worst_of_two_windows_in_both_orders(tmp_path, capsys, first, second):
    time = uneven_time(14e-9)
    source_a, port_a = port_wave(time, first)
    source_b, port_b = port_wave(time, second)
    late = time >= 7e-9
    path = write(tmp_path / "rf.txt", time, {"v(rf_s)": np.where(late, source_b, source_a), "v(rf_in)": np.where(late, port_b, port_a)})
    assert run_s11(path, ["s11_a_db=2e-9::4e9", "s11_b_db=9e-9::4e9"], ["--summary"]) == 0
    found = figures(capsys)
    assert found["s11_a_db"] == pytest.approx(20 * math.log10(first), abs=0.02)
    assert found["s11_b_db"] == pytest.approx(20 * math.log10(second), abs=0.02)
    assert found["s11_operating_max_db"] == pytest.approx(20 * math.log10(0.4), abs=0.02)


def test_missing_source_column_fails(tmp_path):
    time = uneven_time(8e-9)
    _, port = port_wave(time, 0.3)
    path = write(tmp_path / "rf.txt", time, {"v(rf_in)": port})
    assert run_s11(path, ["s11_a_db=2e-9::4e9"]) == 1
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(path, ["v(rf_s)", "v(rf_in)"])


def test_silent_source_fails(tmp_path):
    time = uneven_time(8e-9)
    path = write(tmp_path / "rf.txt", time, {"v(rf_s)": 0 * time, "v(rf_in)": 0.01 * np.sin(2 * np.pi * RF * time)})
    assert run_s11(path, ["s11_a_db=2e-9::4e9"]) == 1


@pytest.mark.parametrize("window", ["s11_a_db=2e-9", "s11_a_db=2e-9:4e-9", "s11_a_db=2e-9::4.1e9", "s11_a_db=2e-9:3e-9:4e9"])
def test_window_without_lo_or_whole_cycles_fails(tmp_path, window):
    time = uneven_time(8e-9)
    source, port = port_wave(time, 0.3)
    path = write(tmp_path / "rf.txt", time, {"v(rf_s)": source, "v(rf_in)": port})
    assert run_s11(path, [window]) == 1


def leak_wave(time, peak):
    """Differential IF of peak volts at the LO beside a 45 mV IF tone and an RF leak, split over the two sides."""
    wave = peak * np.cos(2 * np.pi * LO * time) + 0.045 * np.cos(2 * np.pi * IF * time) + 0.02 * np.sin(2 * np.pi * RF * time)
    return 1.0 + wave / 2, 1.0 - wave / 2


def test_leakage_of_a_known_level(tmp_path, capsys):
    time = uneven_time(8e-9)
    plus, minus = leak_wave(time, 0.49)
    path = write(tmp_path / "if.txt", time, {"v(if_p)": plus, "v(if_n)": minus})
    assert measure.main(["leakage", "--data", str(path), "--length", "4e-9", "--window", "lo_leak_a_dbm=2e-9::4e9", "--max-step", "2.2e-12"]) == 0
    found = figures(capsys)
    # 490 mV peak across 100 ohm is 1.2 mW
    assert found["lo_leak_a_dbm"] == pytest.approx(10 * math.log10(0.49**2 / 200 / 1e-3), abs=0.01)
    assert found["lo_leak_a_dbm"] == pytest.approx(0.792, abs=0.01)
    assert found["lo_mv_lo_leak_a_dbm"] == pytest.approx(490, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.1, 0.5), (0.5, 0.1)])
def test_leakage_worst_in_both_orders(tmp_path, capsys, first, second):
    time = uneven_time(14e-9)
    plus_a, minus_a = leak_wave(time, first)
    plus_b, minus_b = leak_wave(time, second)
    late = time >= 7e-9
    path = write(tmp_path / "if.txt", time, {"v(if_p)": np.where(late, plus_b, plus_a), "v(if_n)": np.where(late, minus_b, minus_a)})
    assert measure.main(["leakage", "--data", str(path), "--length", "4e-9", "--window", "a=2e-9::4e9", "--window", "b=9e-9::4e9",
                         "--summary", "--max-step", "2.2e-12"]) == 0
    assert figures(capsys)["lo_leak_max_dbm"] == pytest.approx(measure.dbm_into(0.5, 100), abs=0.01)


def test_leakage_missing_column_fails(tmp_path):
    time = uneven_time(8e-9)
    plus, _ = leak_wave(time, 0.49)
    path = write(tmp_path / "if.txt", time, {"v(if_p)": plus})
    assert measure.main(["leakage", "--data", str(path), "--length", "4e-9", "--window", "a=2e-9::4e9", "--max-step", "2.2e-12"]) == 1
