import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

IF = 0.5e9


def uneven_time(stop, seed=1):
    """A time axis with uneven steps, as ngspice's step control gives."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 3e-12, int(2 * stop / 1.75e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + 5e-12]


def write(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def test_tone_amplitude_and_phase():
    time = uneven_time(14e-9)
    value = 0.02 * np.cos(2 * np.pi * IF * time + 0.3) + 0.5
    found = measure.tone(time, value, IF, 2e-9, 10e-9)
    assert abs(found) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(found * np.exp(-2j * np.pi * IF * 2e-9)) == pytest.approx(0.3, abs=1e-2)


def test_swapped_sides_flip_the_phase(tmp_path):
    time = uneven_time(14e-9)
    plus = 0.6 + 0.01 * np.cos(2 * np.pi * IF * time)
    minus = 0.6 - 0.01 * np.cos(2 * np.pi * IF * time)
    path = write(tmp_path / "if.txt", time, {"v(if_p)": plus, "v(if_n)": minus})
    _, forward = measure.differential(path, "v(if_p)", "v(if_n)")
    _, backward = measure.differential(path, "v(if_n)", "v(if_p)")
    a = measure.tone(time, forward, IF, 2e-9, 10e-9)
    b = measure.tone(time, backward, IF, 2e-9, 10e-9)
    assert abs(a) == pytest.approx(0.02, rel=1e-3)
    assert a.real == pytest.approx(-b.real, rel=1e-6)
    assert a.real > 0


def test_neighbour_tone_stays_out_of_the_bin():
    time = uneven_time(24e-9)
    value = 0.02 * np.cos(2 * np.pi * 0.45e9 * time)
    assert abs(measure.tone(time, value, IF, 2e-9, 20e-9)) < 1e-5


def test_gain_of_a_known_level():
    # 44.72 mV peak across 100 ohm is 10 uW, the available RF power, so 0 dB
    assert measure.gain_db(math.sqrt(2 * 100 * 1e-5)) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_db(2 * math.sqrt(2 * 100 * 1e-5)) == pytest.approx(6.0206, abs=1e-3)


def test_band_worst_in_both_orders(tmp_path, capsys):
    time = uneven_time(30e-9)
    low, high = 0.030, 0.050
    first = np.where(time < 15e-9, low, high) * np.cos(2 * np.pi * IF * time)
    second = np.where(time < 15e-9, high, low) * np.cos(2 * np.pi * IF * time)
    for value, order in ((first, (low, high)), (second, (high, low))):
        path = write(tmp_path / "band.txt", time, {"v(if_p)": value / 2, "v(if_n)": -value / 2})
        assert measure.main(["gain", "--data", str(path), "--length", "10e-9", "--window", "a=2e-9", "--window", "b=18e-9", "--summary",
                             "--max-step", "3e-12"]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(figures["gain_min_db"]) == pytest.approx(measure.gain_db(low), abs=1e-3)
        assert float(figures["ripple_db"]) == pytest.approx(20 * math.log10(high / low), abs=1e-3)
        assert float(figures["a"]) == pytest.approx(measure.gain_db(order[0]), abs=1e-3)


def two_tone(time, fundamental, im3_low, im3_high):
    """IF of a two-tone test with LO 4.5 GHz: tones 0.50 and 0.55 GHz, products 0.45 and 0.60 GHz."""
    wave = fundamental * (np.cos(2 * np.pi * 0.50e9 * time) + np.cos(2 * np.pi * 0.55e9 * time + 1.0))
    return wave + im3_low * np.cos(2 * np.pi * 0.45e9 * time + 0.2) + im3_high * np.cos(2 * np.pi * 0.60e9 * time)


@pytest.mark.parametrize("low, high", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_iip3_known_ratio_in_both_orders(tmp_path, capsys, low, high):
    time = uneven_time(24e-9)
    path = write(tmp_path / "tt.txt", time, {"v(if_p)": two_tone(time, 0.03, low, high), "v(if_n)": 0 * time})
    assert measure.main(["iip3", "--data", str(path), "--length", "20e-9", "--start", "2e-9",
                         "--if-tones", "0.5e9", "0.55e9", "--input-dbm", "-20", "--max-step", "3e-12"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # the larger product sets IIP3: -20 + 20 log10(30 / 0.3) / 2 = 0 dBm
    assert float(figures["iip3_dbm"]) == pytest.approx(0.0, abs=0.02)


def test_ten_ns_window_is_refused_for_the_upper_tone():
    time = uneven_time(24e-9)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.tone(time, two_tone(time, 0.03, 0, 0), 0.55e9, 2e-9, 10e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(if_p)"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(if_p) v(if_n)\n0 1 2\n1e-12 1 x\n2e-12 1 2\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.read_wrdata(path, ["v(if_p)", "v(if_n)"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "one.txt", uneven_time(1e-9), {"v(if_p)": uneven_time(1e-9)})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(path, ["v(if_p)", "v(if_n)"])


def test_window_outside_the_data_fails():
    time = uneven_time(8e-9)
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.tone(time, np.cos(2 * np.pi * IF * time), IF, 2e-9, 10e-9)


def test_command_line_exit_code_on_bad_input(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/measure.py"), "gain", "--data", str(tmp_path / "none.txt"),
                           "--length", "10e-9", "--window", "gain_db=2e-9", "--max-step", "2e-12"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error" in done.stderr


def with_gap(time, at, gap):
    """The same time axis with every point inside one gap removed, as a coarse step would leave it."""
    return time[(time <= at) | (time >= at + gap)]


def test_largest_step_is_found_inside_the_window():
    time = with_gap(uneven_time(14e-9), 6e-9, 28e-12)
    step = measure.largest_step(time, 2e-9, 10e-9)
    assert 28e-12 <= step < 32e-12
    # a gap outside the window does not count
    assert measure.largest_step(with_gap(uneven_time(14e-9), 12.5e-9, 28e-12), 2e-9, 10e-9) <= 3e-12


def test_coarse_step_in_a_window_is_refused(tmp_path, capsys):
    time = with_gap(uneven_time(30e-9), 20e-9, 6e-12)
    value = 0.04 * np.cos(2 * np.pi * IF * time)
    path = write(tmp_path / "coarse.txt", time, {"v(if_p)": value / 2, "v(if_n)": -value / 2})
    base = ["gain", "--data", str(path), "--length", "10e-9", "--window", "a=2e-9"]
    assert measure.main(base + ["--max-step", "3e-12"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert 2e-12 < float(figures["step_ps_a"]) * 1e-12 <= 3e-12
    # the second window holds the 6 ps step, in either order of the windows
    assert measure.main(base + ["--window", "b=16e-9", "--max-step", "3e-12"]) == 1
    assert measure.main(["gain", "--data", str(path), "--length", "10e-9", "--window", "b=16e-9", "--window", "a=2e-9",
                         "--max-step", "3e-12"]) == 1
    assert "over the bench's" in capsys.readouterr().err


def test_iip3_window_with_a_coarse_step_is_refused(tmp_path):
    time = with_gap(uneven_time(24e-9), 12e-9, 10e-12)
    path = write(tmp_path / "tt.txt", time, {"v(if_p)": two_tone(time, 0.03, 1e-4, 3e-4), "v(if_n)": 0 * time})
    assert measure.main(["iip3", "--data", str(path), "--length", "20e-9", "--start", "2e-9",
                         "--if-tones", "0.5e9", "0.55e9", "--input-dbm", "-20", "--max-step", "3e-12"]) == 1


def test_missing_step_limit_fails(tmp_path):
    path = write(tmp_path / "if.txt", uneven_time(14e-9), {"v(if_p)": uneven_time(14e-9), "v(if_n)": uneven_time(14e-9)})
    with pytest.raises(SystemExit):
        measure.main(["gain", "--data", str(path), "--length", "10e-9", "--window", "a=2e-9"])


def test_window_of_its_own_length_reads_the_known_level(tmp_path, capsys):
    time = uneven_time(30e-9)
    value = np.where(time < 15e-9, 0.030, 0.050) * np.cos(2 * np.pi * IF * time)
    path = write(tmp_path / "own.txt", time, {"v(if_p)": value / 2, "v(if_n)": -value / 2})
    assert measure.main(["gain", "--data", str(path), "--length", "10e-9", "--window", "a=2e-9",
                         "--window", "b=18e-9:4e-9:4.5e9", "--window", "c=18e-9::4.5e9", "--max-step", "3e-12"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["a"]) == pytest.approx(measure.gain_db(0.030), abs=1e-3)
    assert float(figures["b"]) == pytest.approx(measure.gain_db(0.050), abs=1e-3)
    assert float(figures["c"]) == pytest.approx(measure.gain_db(0.050), abs=1e-3)  # 10 ns from 18 ns


@pytest.mark.parametrize("window", ["b=18e-9:3e-9", "b=18e-9:4e-9:2.6e9", "b=18e-9::2.75e9", "b=18e-9:x", "b=18e-9:4e-9:", "b=", "=18e-9", "b=1:2:3:4"])
def test_window_that_cannot_hold_its_tones_or_is_garbled_fails(tmp_path, window):
    time = uneven_time(30e-9)
    value = 0.03 * np.cos(2 * np.pi * IF * time)
    path = write(tmp_path / "bad.txt", time, {"v(if_p)": value / 2, "v(if_n)": -value / 2})
    assert measure.main(["gain", "--data", str(path), "--length", "10e-9", "--window", window, "--max-step", "3e-12"]) == 1


def test_gain_follows_the_rf_power_given(tmp_path, capsys):
    time = uneven_time(30e-9)
    value = 0.030 * np.cos(2 * np.pi * IF * time)
    path = write(tmp_path / "power.txt", time, {"v(if_p)": value / 2, "v(if_n)": -value / 2})
    readings = {}
    for dbm in (-20, -30):
        assert measure.main(["gain", "--data", str(path), "--length", "10e-9", "--window", "a=2e-9",
                             "--rf-dbm", str(dbm), "--max-step", "3e-12"]) == 0
        readings[dbm] = float(dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))["a"])
    assert readings[-20] == pytest.approx(measure.gain_db(0.030), abs=1e-3)
    assert readings[-30] - readings[-20] == pytest.approx(10.0, abs=1e-3)
    assert measure.dbm_to_watts(-20) == pytest.approx(1e-5)
