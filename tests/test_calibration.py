import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibration as cal  # noqa: E402


def test_replica_error_is_half_the_chop_difference():
    errors = cal.replica_error({3: (10.0, -6.0), 4: (2.0, 4.0)})
    assert errors == {3: 8.0, 4: -1.0}


@pytest.mark.parametrize("errors, best", [
    ({0: 9.0, 1: 3.0, 2: -1.0, 3: -5.0}, 2),
    ({0: 5.0, 1: 1.0, 2: -3.0, 3: -9.0}, 1),
])
def test_best_code_in_both_directions(errors, best):
    assert cal.best_code(errors) == best


def test_best_code_tie_goes_low_and_empty_fails():
    assert cal.best_code({5: -2.0, 4: 2.0}) == 4
    with pytest.raises(cal.BenchError):
        cal.best_code({})


def test_crossings_counts_sign_changes():
    assert cal.crossings({0: 5, 1: 2, 2: -1, 3: -4}) == 1
    assert cal.crossings({0: 5, 1: -2, 2: 1, 3: -4}) == 3


def test_settle_known_answer_and_worst_in_both_orders():
    static = {10: 0.700, 11: 0.710, 12: 0.720}
    # 2 mV off on a 10 mV step is 0.2 LSB; 5 mV off is 0.5 LSB
    assert cal.settle_lsb([(10, 0.702)], static) == pytest.approx(0.2)
    assert cal.settle_lsb([(11, 0.705), (12, 0.7195)], static) == pytest.approx(0.5)
    assert cal.settle_lsb([(12, 0.7195), (11, 0.705)], static) == pytest.approx(0.5)
    assert cal.settle_lsb([(12, 0.725)], static) == pytest.approx(0.5)


def test_settle_fails_when_vbias_does_not_move():
    with pytest.raises(cal.BenchError):
        cal.settle_lsb([(3, 0.7)], {3: 0.7, 4: 0.7})


def test_bits_and_trim_words():
    assert cal.bits_value([1.2, 0, 0, 0, 1.2], 1.2) == 17
    assert cal.bits_value([0, 0, 0, 0, 1.2], 1.2) == 1
    assert cal.trim_value([1.2, 0, 1.2, 0, 1.2], 1.2) == -5
    assert cal.trim_value([0, 0, 1.2, 0, 1.2], 1.2) == 5
    assert cal.trim_to_bits(-5) == [1, 0, 1, 0, 1]
    assert cal.code_to_bits(19) == [1, 0, 0, 1, 1]
    with pytest.raises(cal.BenchError):
        cal.bits_value([0.6, 0, 0, 0, 0], 1.2)
    with pytest.raises(cal.BenchError):
        cal.trim_to_bits(16)


def test_strobes_are_taken_before_falling_edges():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % 20e-9) < 10e-9, 0.0, 1.2)  # falls at 20, 40, 60 and 80 ns
    ramp = time * 1e7
    samples = cal.strobe_samples(time, {"v(clk)": clock, "x": ramp}, 1.2, 30e-9, 70e-9)
    assert [round(sample["x"], 3) for sample in samples] == [pytest.approx(0.3995, abs=2e-3), pytest.approx(0.5995, abs=2e-3)]


def test_figures_parse_and_garbled_value_fails():
    assert cal.figures("t_done = 8.2e-07\nvdd_level = 1.2\n") == {"t_done": 8.2e-07, "vdd_level": 1.2}
    with pytest.raises(cal.BenchError):
        cal.figures("t_done = banana\n")
    with pytest.raises(cal.BenchError):
        cal.need({"a": 1.0}, "a", "b")


def test_own_cells_are_dropped_from_a_parent_netlist():
    text = ".subckt core a b\nx1 a b cell\n.ends\n.subckt cell a b\nr1 a b 1k\n.ends\n"
    kept = cal.without_subcircuits(text, {"cell"})
    assert ".subckt core" in kept and ".subckt cell" not in kept and "r1" not in kept


def synthetic_ramp(replica, comparator, slope=-4e6, centre=20e-6):
    """Strobes of both chop states for a chain with known drain offsets (mV); e falls with iref."""
    irefs = np.linspace(17e-6, 23e-6, 121)
    rows = []
    for sign in (1, -1):
        one = []
        for iref in irefs:
            error = slope * (iref - centre)
            drains = sign * error + replica
            one.append((iref, drains, int(drains > comparator)))
        rows.append(one)
    return rows


@pytest.mark.parametrize("replica, comparator", [(3.0, -1.0), (-3.0, 1.0), (0.5, 0.0)])
def test_chain_offset_known_answer(replica, comparator):
    offset, trips = cal.chain_offset(*synthetic_ramp(replica, comparator))
    assert offset == pytest.approx(comparator - replica, abs=0.15)
    assert trips[0] != trips[1] or comparator == replica


def test_chain_offset_fails_without_a_trip():
    rows = synthetic_ramp(100.0, 0.0)
    with pytest.raises(cal.BenchError, match="did not change"):
        cal.chain_offset(*rows)


def test_chain_offset_needs_the_same_strobes():
    first, second = synthetic_ramp(1.0, 0.0)
    with pytest.raises(cal.BenchError):
        cal.chain_offset(first, second[1:])


def test_ramp_iref_ends():
    assert cal.ramp_iref(0.0, 16, 19e-6, 21e-6) == pytest.approx(19e-6)
    assert cal.ramp_iref(cal.RAMP_START_S + 8 * cal.CLOCK_S, 16, 19e-6, 21e-6) == pytest.approx(20e-6)
    assert cal.ramp_iref(1.0, 16, 19e-6, 21e-6) == pytest.approx(21e-6)


def readings(slope, zero, replica):
    """.op drain differences (mV) at iref 3% either side of 20 uA for e = slope (iref - zero) and a replica offset."""
    drains = {}
    for index, iref in enumerate((20e-6 * (1 - cal.PREDICT_SHARE), 20e-6 * (1 + cal.PREDICT_SHARE))):
        error = slope * (iref - zero)
        drains[(index, 0)] = error + replica
        drains[(index, 1)] = -error + replica
    return drains


@pytest.mark.parametrize("slope", [-4e6, 4e6])
@pytest.mark.parametrize("replica", [0.0, 2.5])
def test_ramp_range_spans_the_error_about_its_zero(slope, replica):
    low, high = cal.ramp_range(readings(slope, 20.5e-6, replica))
    half = cal.RAMP_SPAN_MV / 4e6
    assert low == pytest.approx(20.5e-6 - half, rel=1e-9)
    assert high == pytest.approx(20.5e-6 + half, rel=1e-9)


def test_ramp_range_reads_the_zero_on_the_right_side():
    low, high = cal.ramp_range(readings(-4e6, 19.2e-6, 0.0))
    assert (low + high) / 2 == pytest.approx(19.2e-6, rel=1e-9)


def test_ramp_range_fails_on_a_flat_or_missing_reading():
    with pytest.raises(cal.BenchError, match="too little"):
        cal.ramp_range(readings(0.0, 20e-6, 1.0))
    with pytest.raises(KeyError):
        cal.ramp_range({(0, 0): 1.0})


def test_decision_strobes_skip_the_settling_cycles():
    def strobe(step, chop, tag):
        return {"v(xdut.step_on)": 1.2 * step, "v(xdut.chop)": 1.2 * chop, "tag": tag}
    samples = [strobe(0, 0, "a"), strobe(0, 0, "b"), strobe(1, 0, "s1"), strobe(1, 0, "s2"), strobe(1, 0, "c"),
               strobe(1, 1, "s3"), strobe(1, 1, "s4"), strobe(1, 1, "d")]
    assert [level["tag"] for level in cal.decision_strobes(samples, 1.2)] == ["a", "b", "c", "d"]


def test_other_end_in_both_directions():
    assert cal.other_end(-40) == 105
    assert cal.other_end(105) == -40
    assert cal.other_end(27) == 105


def test_temperature_is_swapped_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_ss\n.temp -40\n.param vdd=1.08\n")
    assert ".temp 105" in cal.with_temperature(header, 105) and ".temp -40" not in cal.with_temperature(header, 105)
    header.write_text(".lib x mos_ss\n.param vdd=1.08\n")
    with pytest.raises(cal.BenchError):
        cal.with_temperature(header, 105)


def test_ramp_runs_at_the_tighter_truncation_tolerance():
    body = cal.ramp_body(12, -3, 1.2, 16, 19e-6, 21e-6)
    assert body.count(".options ") == 1
    assert ".options method=gear reltol=1e-3 trtol=1" in body


def test_calibration_clock_stops_high_at_cal_done():
    body = cal.calibration_body(2.5e-6)
    assert "bclk clk_source 0 v = max(v(clk_pulse), v(cal_done))" in body
    assert "vclk clk_pulse 0 pulse(" in body


def test_drift_bursts_follow_one_another_and_hold_whole_cycles():
    assert cal.drift_bursts() == [(1, 7), (7, 19)]
    for (rf, lo, _), (on, off) in zip(cal.DRIFT_TONES, cal.drift_bursts()):
        length = off - on - cal.DRIFT_SETTLE_NS
        for frequency in (rf, lo, 0.5):
            assert abs(frequency * length - round(frequency * length)) < 1e-9


def test_code_select_decodes_every_code():
    import math
    lines = cal.code_select("1")
    assert lines[0] == "vsel sel 0 0"
    for code in range(32):
        bits = {}
        for line in lines[1:]:
            name, expression = line.split()[0], line.split("v = ", 1)[1]
            bits[name] = eval(expression.replace("v(sel)", str(code)).replace("floor", "math.floor"), {"math": math})
        assert sum(2 ** int(name[-1]) * level for name, level in bits.items()) == code


def test_sweep_body_reads_both_chop_states_and_refuses_gaps():
    body = cal.sweep_body(-3, 1.2)
    assert body.count("dc vsel 0 31 1") == 2 and "print d_31_1 vb_31_1 code_read_31_1" in body
    assert "vcode4 " not in body and "bcode4 code4 0" in body
    with pytest.raises(cal.BenchError):
        cal.sweep_body(0, 1.2, codes=[1, 3])


def test_sweep_codes_must_match_their_points():
    found = {f"code_read_{code}_{chop}": float(code) for code in range(32) for chop in (0, 1)}
    cal.check_sweep_codes(found)
    found["code_read_7_1"] = 6.0
    with pytest.raises(cal.BenchError, match="code 7"):
        cal.check_sweep_codes(found)
    del found["code_read_7_1"]
    with pytest.raises(cal.BenchError):
        cal.check_sweep_codes(found)


def stalling_deck(stalls, calls):
    """A run_deck stand-in that writes the log and stalls the first `stalls` runs."""
    def run(folder, name, header, body, minutes=20):
        calls.append(body)
        stalled = len(calls) <= stalls
        (Path(folder) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.97e-06\n" if stalled else "t_done = 2.3e-06\n")
        if stalled:
            raise cal.BenchError("ngspice failed")
        return "t_done = 2.3e-06\n"
    return run


def test_stalled_calibration_is_repeated_once_at_the_tighter_tolerance(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(cal, "run_deck", stalling_deck(1, calls))
    log, retried = cal.run_calibration(tmp_path, "header", "", 3e-6)
    assert retried == 1 and log.startswith("t_done")
    assert f".options {cal.CALIBRATION_OPTIONS}" in calls[0]
    assert f".options {cal.CALIBRATION_RETRY_OPTIONS}" in calls[1]
    assert cal.CALIBRATION_OPTIONS not in calls[1]
    assert (tmp_path / "calibration_stalled.log").exists()


def test_calibration_that_stalls_twice_or_fails_otherwise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cal, "run_deck", stalling_deck(2, []))
    with pytest.raises(cal.BenchError):
        cal.run_calibration(tmp_path, "header", "", 3e-6)

    def other(folder, name, header, body, minutes=20):
        (Path(folder) / f"{name}.log").write_text("Error: unknown subckt\n")
        raise cal.BenchError("ngspice failed")
    calls = []
    monkeypatch.setattr(cal, "run_deck", other)
    with pytest.raises(cal.BenchError):
        cal.run_calibration(tmp_path, "header", "", 3e-6)


def test_calibration_that_runs_is_not_repeated(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(cal, "run_deck", stalling_deck(0, calls))
    assert cal.run_calibration(tmp_path, "header", "", 3e-6)[1] == 0
    assert len(calls) == 1
