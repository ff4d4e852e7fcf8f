import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lines  # noqa: E402
from test_measure import uneven_time, write  # noqa: E402

START, LENGTH = 4e-9, 20e-9
NOMINAL = {"rf": [(424e-15, 424e-15)], "lo": [(424e-15, 424e-15)] * 2, "if": [(424e-15, 424e-15)] * 2}


def waves(time, taps, conductance=2e-3):
    """Tap voltages and probe currents of a capacitance in parallel with a conductance, sides in antiphase."""
    found = {}
    for name, (frequency, sides) in lines.LINES.items():
        omega = 2 * math.pi * frequency
        for side_index, side in enumerate(sides):
            sign = 1 if side_index == 0 else -1
            for tap_index, tap in enumerate(side):
                node, probe = lines.columns(tap)
                phase = omega * time + 0.4 * tap_index
                capacitance = taps[name][side_index][tap_index]
                found[node] = 0.9 + sign * 0.05 * np.cos(phase)
                found[probe] = 1e-4 + sign * 0.05 * (conductance * np.cos(phase) - omega * capacitance * np.sin(phase))
    return found


def run(tmp_path, capsys, taps, max_step="3e-12", data=None):
    time = uneven_time(26e-9)
    path = write(tmp_path / "taps.txt", time, data if data is not None else waves(time, taps))
    code = lines.main(["--data", str(path), "--start", str(START), "--length", str(LENGTH), "--max-step", max_step])
    captured = capsys.readouterr()
    if code != 0:
        return code, captured.err
    return code, dict(line.split(" = ") for line in captured.out.strip().split("\n"))


def test_known_taps_read_back(tmp_path, capsys):
    taps = {"rf": [(450e-15, 480e-15)], "lo": [(417e-15, 436e-15)] * 2, "if": [(430e-15, 410e-15)] * 2}
    code, figures = run(tmp_path, capsys, taps)
    assert code == 0
    assert float(figures["tap_rf_1_ff"]) == pytest.approx(450, rel=0.005)
    assert float(figures["tap_rf_2_ff"]) == pytest.approx(480, rel=0.005)
    assert float(figures["tap_lo_2_ff"]) == pytest.approx(436, rel=0.005)
    assert float(figures["tap_if_1_ff"]) == pytest.approx(430, rel=0.005)
    # the largest tap of the whole set, 480 fF on the RF line, sets the lowest cutoff
    assert float(figures["cutoff_ghz"]) == pytest.approx(1e-9 / (math.pi * math.sqrt(1.06e-9 * 480e-15)), rel=0.005)
    delays = np.sqrt(1.06e-9 * np.array([450e-15, 480e-15, 417e-15, 436e-15, 430e-15, 410e-15]))
    assert float(figures["delay_spread_pct"]) == pytest.approx(100 * np.ptp(delays) / delays.mean(), abs=0.05)


def test_worst_is_found_in_both_orders(tmp_path, capsys):
    low, high = 400e-15, 470e-15
    for order in ((low, high), (high, low)):
        code, figures = run(tmp_path, capsys, dict(NOMINAL, lo=[order, order]))
        assert code == 0
        assert float(figures["cutoff_lo_ghz"]) == pytest.approx(1e-9 / (math.pi * math.sqrt(1.06e-9 * high)), rel=0.005)
        delays = np.sqrt(1.06e-9 * np.array([424e-15, 424e-15, low, high, 424e-15, 424e-15]))
        assert float(figures["delay_spread_pct"]) == pytest.approx(100 * np.ptp(delays) / delays.mean(), abs=0.05)


def test_one_low_side_moves_its_differential_tap_by_half(tmp_path, capsys):
    # a pad lost on one side of the LO line reads as half the loss on the differential tap
    code, figures = run(tmp_path, capsys, dict(NOMINAL, lo=[(324e-15, 424e-15), (424e-15, 424e-15)]))
    assert code == 0
    assert float(figures["tap_lo_1_ff"]) == pytest.approx(374, rel=0.005)
    assert float(figures["tap_lo_2_ff"]) == pytest.approx(424, rel=0.005)
    assert float(figures["delay_spread_pct"]) > 5


def test_reversed_probe_fails(tmp_path, capsys):
    time = uneven_time(26e-9)
    found = waves(time, NOMINAL)
    found["i(vprf_1)"] = -found["i(vprf_1)"]
    code, error = run(tmp_path, capsys, NOMINAL, data=found)
    assert code == 1
    assert "reads a tap of" in error


def test_sides_in_phase_fail(tmp_path, capsys):
    time = uneven_time(26e-9)
    found = waves(time, NOMINAL)
    for tap in ("lo_1n", "lo_2n"):
        node, probe = lines.columns(tap)
        found[node] = 1.8 - found[node]
        found[probe] = 2e-4 - found[probe]
    code, _ = run(tmp_path, capsys, NOMINAL, data=found)
    assert code == 1


def test_missing_probe_and_coarse_step_fail(tmp_path, capsys):
    time = uneven_time(26e-9)
    found = waves(time, NOMINAL)
    del found["i(vpif_2n)"]
    code, error = run(tmp_path, capsys, NOMINAL, data=found)
    assert code == 1
    assert "no column" in error
    code, _ = run(tmp_path, capsys, NOMINAL, max_step="1e-12")
    assert code == 1
