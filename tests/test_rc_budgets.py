import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rc_budgets as rb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ONE_TAP = ["--tap", "rf_1", "--no-replica"]


def figures(path, tap="rf_1"):
    return rb.gate_figures(rb.Netlist(path), tap)


def swapped(tmp_path, name, first, second):
    text = (CASES / name).read_text()
    text = text.replace(first, "@@").replace(second, first).replace("@@", second)
    path = tmp_path / name
    path.write_text(text)
    return path


def written(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# gate feed

def test_ladder_adds_in_series():
    fingers, nodes, effective, worst, node = figures(CASES / "rc_ladder.spice")
    assert (fingers, nodes) == (1, 1)
    assert effective == pytest.approx(1.5)
    assert worst == pytest.approx(1.5)
    assert node == "rf_1__label1xt0"


def test_fingers_share_the_current():
    # a quarter of the current at 0.65 V and three quarters at 2.65 V; shorted fingers would give 1.15
    fingers, nodes, effective, worst, node = figures(CASES / "rc_fingers.spice")
    assert (fingers, nodes) == (4, 2)
    assert effective == pytest.approx(2.15)
    assert worst == pytest.approx(3.4)
    assert node == "rf_1__label1xt2"


def test_largest_finger_in_both_orders(tmp_path):
    path = swapped(tmp_path, "rc_fingers.spice", "rf_1__label1xt1", "rf_1__label1xt2")
    fingers, nodes, effective, worst, node = figures(path)
    assert effective == pytest.approx(2.15)
    assert worst == pytest.approx(3.4)
    assert node == "rf_1__label1xt1"


def test_taps_apart():
    netlist = rb.Netlist(CASES / "rc_taps.spice")
    assert rb.gate_figures(netlist, "rf_1")[2] == pytest.approx(1.0)
    assert rb.gate_figures(netlist, "rf_2")[2] == pytest.approx(3.0)


# IR drop

def test_drops_known():
    drops = rb.ir_drops(rb.Netlist(CASES / "rc_taps.spice"), "vss",
                        {"rf_1": 10e-3, "rf_2": 10e-3, "xreplica_gate_a": 1e-3, "xreplica_gate_b": 1e-3})
    assert drops["rf_1"] == (2, {"vss__label3xt1": pytest.approx(4.2e-3)})
    assert drops["rf_2"] == (2, {"vss__label3xt2": pytest.approx(5.2e-3)})
    assert drops["xreplica_gate_a"] == (1, {"vss__label3xt3": pytest.approx(2.7e-3)})
    assert drops["xreplica_gate_b"] == (1, {"vss__label3xt4": pytest.approx(3.2e-3)})


def test_drop_scales_with_current():
    drops = rb.ir_drops(rb.Netlist(CASES / "rc_taps.spice"), "vss", {"rf_1": 20e-3})
    assert drops["rf_1"][1]["vss__label3xt1"] == pytest.approx(20e-3 * 0.3)


# command line

def test_within_budget(capsys):
    assert rb.main([str(CASES / "rc_ladder.spice")] + ONE_TAP) == 0
    out = capsys.readouterr().out
    assert "effective 1.500 ohm" in out
    assert "within budget" in out


def test_over_budget_names_the_worse_tap(capsys, tmp_path):
    assert rb.main([str(CASES / "rc_taps.spice"), "--replica-ma", "1"]) == 1
    out = capsys.readouterr().out
    assert "rf_1: 2 fingers on 1 nodes, effective 1.000 ohm" in out
    assert "gate rf_2: 2 sources on 1 nodes, 5.200 to 5.200 mV" in out
    assert "over budget: rf_2 effective 3.000 ohm, rf_2 source 5.200 mV" in out

    path = swapped(tmp_path, "rc_taps.spice", "rf_1", "rf_2")
    assert rb.main([str(path), "--replica-ma", "1"]) == 1
    out = capsys.readouterr().out
    assert "gate rf_1: 2 sources on 1 nodes, 5.200 to 5.200 mV" in out
    assert "over budget: rf_1 effective 3.000 ohm, rf_1 source 5.200 mV" in out


def test_budget_is_on_the_effective_figure(capsys):
    assert rb.main([str(CASES / "rc_fingers.spice"), "--max-ohm", "2.5"] + ONE_TAP) == 0
    assert "effective 2.150 ohm, largest 3.400 ohm (rf_1__label1xt2)" in capsys.readouterr().out
    assert rb.main([str(CASES / "rc_fingers.spice"), "--max-ohm", "2.1"] + ONE_TAP) == 1


def test_limits_follow_the_options():
    assert rb.main([str(CASES / "rc_taps.spice"), "--replica-ma", "1", "--max-ohm", "3.5", "--max-mv", "6"]) == 0


# what must fail

def test_open_finger_fails(capsys):
    assert rb.main([str(CASES / "rc_open.spice")] + ONE_TAP) == 2
    assert "rf_1__label1xt9 has no resistive path to pin rf_1" in capsys.readouterr().err


def test_open_source_fails(tmp_path, capsys):
    text = (CASES / "rc_taps.spice").read_text().replace("Rw6 vss__label3xn0", "Rw6 vss__label3xn9")
    assert rb.main([str(written(tmp_path, text))]) == 2
    assert "vss__label3xt4 has no resistive path to pin vss" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert rb.main([str(tmp_path / "none.spice")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_unknown_pin_fails(capsys):
    assert rb.main([str(CASES / "rc_taps.spice"), "--tap", "rf_9"]) == 2
    assert "pin rf_9 is not a port" in capsys.readouterr().err


def test_tap_without_gates_fails(capsys):
    assert rb.main([str(CASES / "rc_taps.spice"), "--tap", "vss"]) == 2
    assert "no MOS gate on net vss" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["L1 rf_1 vss 1n", "Rw9 rf_1 vss", "Rw9 rf_1 vss 1.2.3", "Rw9 rf_1 vss -1",
                                  "X9 rf_1 w=1u vss cap_cmim", "garbage"])
def test_unparsed_line_fails(tmp_path, capsys, line):
    text = (CASES / "rc_taps.spice").read_text().replace(".ends", line + "\n.ends")
    number = text.splitlines().index(line) + 1
    assert rb.main([str(written(tmp_path, text))]) == 2
    assert f":{number}: " in capsys.readouterr().err


def test_no_subckt_fails(tmp_path, capsys):
    text = "\n".join(line for line in (CASES / "rc_taps.spice").read_text().splitlines() if not line.startswith(".subckt"))
    assert rb.main([str(written(tmp_path, text))]) == 2
    assert "no .subckt" in capsys.readouterr().err
