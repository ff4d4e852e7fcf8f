import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
from calibration import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

LOSSLESS = {"gm": 0.06, "gm_lo": 1.0, "cp": 0.0, "rg": 0.0, "cgs": 0.0, "l_section": 1.06e-12, "spiral_q": 0.0,
            "spiral_f": 5.2e9, "c_rf": 424e-18, "g_rf": 0.0, "f_read_rf": 5e9, "c_lo": 424e-18, "g_lo": 0.0,
            "f_read_lo": 4.5e9, "c_if": 424e-18, "g_if": 0.0, "f_read_if": 0.5e9, "p11": 2 / math.pi,
            "lo_dbm_ref": 0.0, "lo_tap_v": 1.0, "v_x": 0.0}


# testbench in Icarus

def test_model_testbench_passes():
    done = subprocess.run(["bash", str(ROOT / "tests/model/run.sh")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "8 passed, 0 failed" in done.stdout


def test_model_testbench_fails_on_nan():
    done = subprocess.run(["bash", str(ROOT / "tests/model/run.sh"), "+poison"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "FAIL lossless_60ms_db" in done.stdout


# model runner

def test_runner_gives_the_lossless_answer_and_its_band(tmp_path):
    points = [("model_5g0", 5e9, 4.5e9, 7.0, -20.0), ("band_8g7", 8.7e9, 8.2e9, 7.0, -20.0)]
    result = model.run_model(tmp_path, LOSSLESS, points)
    assert result["model_5g0"] == pytest.approx(2.6097, abs=1e-3)
    assert result["band_8g7"] == pytest.approx(2.6097, abs=1e-3)
    assert len(result["model_5g0_alpha"]) == 3


def test_runner_halves_gain_with_half_gm(tmp_path):
    result = model.run_model(tmp_path, dict(LOSSLESS, gm=0.03), [("model_5g0", 5e9, 4.5e9, 7.0, -20.0)])
    assert result["model_5g0"] == pytest.approx(2.6097 - 20 * math.log10(2), abs=1e-3)


def test_runner_refers_gain_to_the_terminations_at_the_corner(tmp_path):
    # RF end of 60 ohm: taps at 2 x 60 / 110 of V_s / 2; IF ends of 60 and 40 ohm: 24 ohm against 25
    point = [("model_5g0", 5e9, 4.5e9, 7.0, -20.0)]
    rf = model.run_model(tmp_path, dict(LOSSLESS, r_term_rf=60.0), point)["model_5g0"]
    assert rf == pytest.approx(2.6097 + 20 * math.log10(120 / 110), abs=2e-3)
    # 637 fF at rf_in is 50 ohm at 5 GHz, so the taps see V_s / (2 + j), 1 / sqrt(5) against 1 / 2
    loaded = model.run_model(tmp_path, dict(LOSSLESS, c_end_rf_in=1 / (2 * math.pi * 5e9 * 50)), point)["model_5g0"]
    assert loaded == pytest.approx(2.6097 + 20 * math.log10(2 / math.sqrt(5)), abs=2e-3)
    swapped = model.run_model(tmp_path, dict(LOSSLESS, r_source=60.0), point)["model_5g0"]
    assert swapped == pytest.approx(2.6097 + 20 * math.log10(100 / 110), abs=2e-3)
    for near, far in ((60.0, 40.0), (40.0, 60.0)):
        found = model.run_model(tmp_path, dict(LOSSLESS, r_term_if_near=near, r_term_if_far=far), point)
        assert found["model_5g0"] == pytest.approx(2.6097 + 20 * math.log10(24 / 25), abs=2e-3)
        assert found["model_5g0_terms"][5] == pytest.approx(0.96, abs=1e-4)


def test_runner_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(BenchError, match="unknown model parameter"):
        model.run_model(tmp_path, dict(LOSSLESS, gain=1.0), [("model_5g0", 5e9, 4.5e9, 7.0, -20.0)])


def test_nan_parameter_is_refused(tmp_path):
    with pytest.raises(BenchError, match="gm"):
        model.write_parameters(tmp_path / "params.txt", dict(LOSSLESS, gm=float("nan")))


def test_model_output_checks():
    good = "a = 1.5\na_alpha = 1e-2 2e-2 3e-3\npoints = 1\nmodel_failed = 0\n"
    assert model.parse_model(good, ["a"])["a"] == 1.5
    with pytest.raises(BenchError, match="not a finite number"):
        model.parse_model(good.replace("1.5", "nan"), ["a"])
    with pytest.raises(BenchError, match="printed no b"):
        model.parse_model(good, ["a", "b"])
    with pytest.raises(BenchError, match="model failed"):
        model.parse_model(good.replace("model_failed = 0", "model_failed = 1"), ["a"])
    with pytest.raises(BenchError, match="ran 0 points"):
        model.parse_model(good.replace("points = 1", "points = 0"), ["a"])


# readings of the block runs

def test_tail_node_admittance_gives_conductance_and_capacitance():
    gm, conductance, capacitance = 0.055, 0.06, 300e-15
    omega = 2 * math.pi * model.OPERATION_RF_HZ
    gate = 0.03 * np.exp(0.3j)
    node = -gm * gate / (conductance + 1j * omega * capacitance)
    admittance = model.tail_node_admittance(gm, gate, node)
    assert admittance.real == pytest.approx(conductance)
    assert admittance.imag / omega == pytest.approx(capacitance)
    # a node in phase with the gate reads a negative conductance, which the cell check refuses
    assert model.tail_node_admittance(gm, gate, -node).real < 0
    with pytest.raises(MeasureError):
        model.tail_node_admittance(gm, gate, 0)


def synthetic_taps(time, capacitance, conductance):
    waves = {}
    for line, sides in model.LINE_TAPS.items():
        omega = 2 * math.pi * model.LINE_HZ[line]
        for side_index, side in enumerate(sides):
            sign = 1 if side_index == 0 else -1
            for tap_index, tap in enumerate(side):
                node, probe = model.columns(tap)
                phase = omega * time + 0.4 * tap_index
                waves[node] = 0.9 + sign * 0.05 * np.cos(phase)
                waves[probe] = sign * 0.05 * (conductance[tap_index] * np.cos(phase) - omega * capacitance[tap_index] * np.sin(phase))
    return waves


def test_line_admittances_known_taps_in_both_orders():
    time = np.linspace(0, 9e-9, 90001)
    for capacitance, conductance in (((424e-15, 450e-15), (1e-3, 2e-4)), ((450e-15, 424e-15), (2e-4, 1e-3))):
        waves = synthetic_taps(time, capacitance, conductance)
        for line in model.LINE_TAPS:
            taps = model.line_admittances(time, waves, line)
            omega = 2 * math.pi * model.LINE_HZ[line]
            assert [tap.imag / omega for tap in taps] == pytest.approx(list(capacitance), rel=1e-3)
            assert [tap.real for tap in taps] == pytest.approx(list(conductance), rel=1e-2)


def test_line_admittances_refuse_a_silent_tap():
    time = np.linspace(0, 9e-9, 90001)
    waves = synthetic_taps(time, (424e-15, 424e-15), (0, 0))
    waves["v(rf_1)"] = np.full_like(time, 0.9)
    with pytest.raises(MeasureError, match="rf_1"):
        model.line_admittances(time, waves, "rf")


def test_window_mean_of_a_rippled_gm():
    time = np.linspace(0, 9e-9, 40001)
    wave = 0.055 + 0.02 * np.cos(2 * math.pi * 9e9 * time)
    assert model.window_mean(time, wave) == pytest.approx(0.055, rel=1e-4)
    wave[20000] = float("nan")
    with pytest.raises(MeasureError):
        model.window_mean(time, wave)


def test_model_parameters_take_the_mean_cell_and_tap():
    cells = {1: {"gm": 0.05, "ids": 7e-3, "gm_lo": 0.06, "cp": 300e-15},
             2: {"gm": 0.06, "ids": 8e-3, "gm_lo": 0.08, "cp": 320e-15}}
    omega = {line: 2 * math.pi * hz for line, hz in model.LINE_HZ.items()}
    lines = {line: [1e-3 + 1j * omega[line] * 400e-15, 2e-3 + 1j * omega[line] * 440e-15] for line in model.LINE_TAPS}
    ends = {"r_term_rf": 52.0, "r_term_if_near": 48.0, "r_term_if_far": 49.0, "c_block_rf": 10e-12,
            "c_end_rf_in": 78e-15, "c_end_rf_a": 33e-15, "c_end_rf_b": 7e-15, "c_end_if_near": 6e-15, "c_end_if_far": 0.0}
    params = model.model_parameters(cells, lines, 0.9, ends)
    assert params["gm"] == pytest.approx(0.055)
    assert params["cp"] == pytest.approx(310e-15)
    assert params["c_rf"] == pytest.approx(420e-15)
    assert params["cgs"] == params["c_rf"]
    assert params["g_if"] == pytest.approx(1.5e-3)
    assert params["v_x"] == pytest.approx(2 * 7.5e-3 / 0.07)
    assert params["p11"] == pytest.approx(2 / math.pi)
    assert (params["r_term_if_near"], params["r_term_if_far"]) == (48.0, 49.0)
    assert params["r_source"] == 50.0 and params["c_next_if"] == 150e-15
    with pytest.raises(BenchError, match="r_term_rf"):
        model.model_parameters(cells, lines, 0.9, dict(ends, r_term_rf=float("nan")))
    with pytest.raises(BenchError, match="c_block_rf"):
        model.model_parameters(cells, lines, 0.9, {key: value for key, value in ends.items() if key != "c_block_rf"})


# netlist reading

NETLIST = """
.subckt lawmix_core vdd vbias vss
xcell1 rf_1 vss mixer_cell
x5 xreplica_gate_a vbias vss rppd l=6.48u w=2u b=0
x6 xreplica_gate_b vbias vss rppd l=6.6u w=2u b=0
x7 vdd sense_p vss rppd l=5.5u w=2u b=0
.ends
.subckt mixer_cell rf vss
xm1 tail rf vss vss sg13_lv_nmos w=192u l=0.13u ng=96
.ends
"""


def test_step_resistors_found_by_their_nets(tmp_path):
    halves = model.step_resistors(NETLIST, tmp_path)
    assert [half["l"] for half in halves] == ["6.48u", "6.6u"]
    lines = model.resistor_lines(halves)
    assert lines[0] == "xrstep0 rstep0 0 0 rppd w=2u l=6.48u b=0"


def test_step_resistors_refuse_a_missing_half(tmp_path):
    with pytest.raises(BenchError, match="xreplica_gate_b"):
        model.step_resistors(NETLIST.replace("x6 xreplica_gate_b", "x6 other"), tmp_path)


ENDS = NETLIST.replace("x7 vdd sense_p vss rppd", """x8 vrf rf_b vss rppd l=1.655u w=10u b=0
x9 vdd if_ap vss rppd l=1.655u w=10u b=0
x10 if_an vdd vss rppd l=1.7u w=10u b=0
x11 vdd if_p vss rppd l=1.655u w=10u b=0
x12 vdd if_n vss rppd l=1.655u w=10u b=0
x13 rf_a rf_in cap_cmim l=57.7u w=57.7u
x14 rf_a rf_in cap_cmim l=57.7u w=57.7u
x15 rf_a vss cap_cmim l=9u w=9u
x7 vdd sense_p vss rppd""")


def test_end_devices_found_by_their_nets(tmp_path):
    terminations, block = model.end_devices(ENDS, tmp_path)
    assert [device["l"] for device in terminations["r_term_if_near"]] == ["1.655u", "1.7u"]
    assert len(terminations["r_term_rf"]) == 1 and len(block) == 2
    lines, readout = model.end_lines(terminations, block)
    assert "xr_term_if_near1 r_term_if_near1 0 0 rppd w=10u l=1.7u b=0" in lines
    assert "let r_term_if_near = (v(r_term_if_near0)[0] + v(r_term_if_near1)[0]) / 2 / 0.001" in readout
    assert "let c_block_rf = @c.xblock0.c1[capacitance] + @c.xblock1.c1[capacitance]" in readout


def test_end_devices_refuse_a_missing_or_doubled_end(tmp_path):
    with pytest.raises(BenchError, match="if_p"):
        model.end_devices(ENDS.replace("x11 vdd if_p", "x11 vdd if_q"), tmp_path)
    with pytest.raises(BenchError, match="rf_b"):
        model.end_devices(ENDS.replace("x9 vdd if_ap", "x9 vrf rf_b"), tmp_path)
    with pytest.raises(BenchError, match="cap_cmim"):
        model.end_devices(ENDS.replace("rf_a rf_in cap_cmim", "rf_a vss cap_cmim"), tmp_path)


def test_end_capacitances_sum_the_wiring_of_each_end(tmp_path):
    wiring = "cw1 rf_in vss 60f\ncw2 lo_n rf_in 3e-15\ncw3 rf_a rf_in 14f\ncw4 if_ap vss 6f\ncw5 vdd if_an 4f\n.ends"
    found = model.end_capacitances(ENDS.replace(".ends", wiring, 1), tmp_path)
    assert found["c_end_rf_in"] == pytest.approx(63e-15)
    assert found["c_end_rf_a"] == 0.0
    assert found["c_end_if_near"] == pytest.approx(5e-15)
    assert found["c_end_if_far"] == 0.0
    with pytest.raises(BenchError, match="plain number"):
        model.end_capacitances(ENDS.replace(".ends", "cw1 rf_in vss sixty", 1), tmp_path)


def test_tail_node_hierarchical_and_flat():
    cells = model.subcircuits(NETLIST)
    assert model.tail_node(cells, ("xcell1", "xm1")) == "xcore.xcell1.tail"
    flat = model.subcircuits(".subckt lawmix_core rf_1 vss\nx27 vss rf_1 xcell1_tail vss sg13_lv_nmos w=192u\n.ends\n")
    assert model.tail_node(flat, ("x27",)) == "xcore.xcell1_tail"
    with pytest.raises(BenchError):
        model.tail_node(flat, ("x28",))


# whole-circuit deck

def test_transient_body_turns_the_burst_on(monkeypatch):
    body = model.transient_body(4.0065e-6)
    assert "rrf rf_in 0 50" not in body
    assert "vrfb rf_s 0 sin(0 0.0632456 5e+09 4e-06)" in body
    assert "vgate gate 0 pwl(0 0 4e-06 0 4.000001e-06 1)" in body
    assert ".options method=gear reltol=1e-3" in body
    assert "wrdata if.txt v(if_p) v(if_n)" in body

    import calibration
    monkeypatch.setattr(model, "calibration_body", lambda stop: calibration.calibration_body(stop).replace("rlop lo_p 0 50", ""))
    with pytest.raises(BenchError, match="rlop"):
        model.transient_body(4.0065e-6)


def test_band_grid():
    assert model.BAND_GHZ[0] == 3.1 and model.BAND_GHZ[-1] == 8.7 and len(model.BAND_GHZ) == 57
    assert model.label(8.7) == "8g7"
