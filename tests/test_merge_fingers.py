import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers as mf  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell d g vss ga gb da
X0 d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X1 vss g d vss sg13_lv_nmos ad=0.40p pd=2.40u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=3u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 da ga vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 da ga vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 da gb vss vss sg13_lv_pmos ad=0.38p
+ pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
XR1 d g vss rppd w=2u l=4u b=0
C0 d vss 1.5e-15
.ends
"""


def devices(path):
    found = {}
    for line in mf.joined_lines(Path(path).read_text()):
        device = mf.parse_mos(line) if line[:1] == "X" else None
        if device:
            found[device["name"]] = device
    return found


def run(tmp_path, text=NETLIST, keep=()):
    source = tmp_path / "in.spice"
    source.write_text(text)
    out = tmp_path / "out.spice"
    arguments = [str(source), str(out)]
    for net in keep:
        arguments += ["--keep", net]
    return mf.main(arguments), out


def test_parallel_fingers_merge_with_swapped_sides(tmp_path):
    code, out = run(tmp_path)
    assert code == 0
    found = devices(out)
    # X0, X1 (drain and source swapped) and X2 are one device; X4 has another L
    merged = found["X0"]
    assert mf.value(merged["params"]["w"]) == pytest.approx(7e-6)
    assert mf.value(merged["params"]["ng"]) == 3
    # areas follow the node, whichever side Magic called the drain
    assert {merged["drain"], merged["source"]} == {"d", "vss"}
    at_d = "ad" if merged["drain"] == "d" else "as"
    at_vss = "as" if at_d == "ad" else "ad"
    assert mf.value(merged["params"][at_d]) == pytest.approx(0.38e-12 + 0.38e-12 + 0.38e-12)
    assert mf.value(merged["params"][at_vss]) == pytest.approx(0.40e-12 + 0.40e-12 + 0.68e-12)
    assert "X1" not in found and "X2" not in found
    assert mf.value(found["X4"]["params"]["l"]) == pytest.approx(1e-6)


def test_dummy_dropped_and_other_lines_kept(tmp_path):
    code, out = run(tmp_path)
    text = out.read_text()
    assert code == 0
    assert "X3 " not in text
    assert "XR1 d g vss rppd w=2u l=4u b=0" in text
    assert "C0 d vss 1.5e-15" in text
    assert devices(out)["X7"]["model"] == "sg13_lv_pmos"


def test_kept_gate_stays_apart(tmp_path):
    code, out = run(tmp_path, keep=["ga"])
    assert code == 0
    found = devices(out)
    assert "X5" in found and "X6" in found
    assert mf.value(found["X5"]["params"]["w"]) == pytest.approx(2e-6)
    code, out = run(tmp_path)
    assert "X6" not in devices(out)
    assert mf.value(devices(out)["X5"]["params"]["w"]) == pytest.approx(4e-6)


def test_scale_suffixes():
    assert mf.value("0.88632n") == pytest.approx(0.88632e-9)
    assert mf.value("5.12344m") == pytest.approx(5.12344e-3)
    assert mf.value("1meg") == pytest.approx(1e6)
    assert mf.value("2.38u") == pytest.approx(2.38e-6)
    with pytest.raises(mf.NetlistError):
        mf.value("u2")


def test_bad_inputs_fail(tmp_path):
    assert run(tmp_path, text=NETLIST.replace("w=3u", "w=3x3"))[0] == 1
    assert run(tmp_path, text=NETLIST.replace("ad=0.38p pd=2.38u as=0.68p", "ad=0.38p pd=2.38u 0.68p"))[0] == 1
    assert run(tmp_path, text="* nothing\n")[0] == 1
    assert run(tmp_path, keep=["nonet"])[0] == 1
    assert mf.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
