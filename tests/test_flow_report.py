import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402

STA = """OpenROAD startup lines
setup_slack_ns_slow = 11.2500
hold_slack_ns_slow = 0.4100
setup_slack_ns_fast = 14.0000
hold_slack_ns_fast = 0.1200
"""

ROUTE = '{"detailedroute__route__wirelength": 4123, "detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}'

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <cells><cell><name>lawmix_cal</name></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>lawmix_cal</cell></item>
  <item><category>'M1.b'</category><cell>lawmix_cal</cell></item>
  <item><category>'M1.b'</category><cell>lawmix_cal</cell></item>
 </items>
</report-database>
"""


def write(folder, sta=STA, route=ROUTE, drc=DRC):
    paths = {"sta": folder / "sta.log", "route": folder / "route.json", "drc": folder / "drc.lyrdb"}
    for name, text in (("sta", sta), ("route", route), ("drc", drc)):
        paths[name].write_text(text)
    return ["--sta", str(paths["sta"]), "--route", str(paths["route"]), "--drc", str(paths["drc"])]


def figures(text):
    return {name.strip(): value.strip() for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_known_reports(tmp_path, capsys):
    assert report.main(write(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    assert found["violations"] == "6"
    assert found["route_drc"] == "2" and found["antenna_nets"] == "1" and found["klayout_drc"] == "3"
    assert float(found["setup_slack_ns"]) == 11.25
    assert float(found["hold_slack_ns"]) == 0.12


def test_worst_corner_in_either_order(tmp_path, capsys):
    swapped = STA.replace("0.4100", "X").replace("0.1200", "0.4100").replace("X", "0.1200")
    swapped = swapped.replace("11.2500", "Y").replace("14.0000", "11.2500").replace("Y", "14.0000")
    assert report.main(write(tmp_path, sta=swapped)) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["setup_slack_ns"]) == 11.25
    assert float(found["hold_slack_ns"]) == 0.12


def test_negative_slack_is_kept(tmp_path, capsys):
    assert report.main(write(tmp_path, sta=STA.replace("0.1200", "-0.0300"))) == 0
    assert float(figures(capsys.readouterr().out)["hold_slack_ns"]) == -0.03


def test_clean_design(tmp_path, capsys):
    route = ROUTE.replace(": 2,", ": 0,").replace(": 1}", ": 0}")
    drc = DRC.split("<items>")[0] + "<items/>\n</report-database>\n"
    assert report.main(write(tmp_path, route=route, drc=drc)) == 0
    assert figures(capsys.readouterr().out)["violations"] == "0"


@pytest.mark.parametrize("name, text", [
    ("sta", STA.replace("hold_slack_ns_fast = 0.1200\n", "")),
    ("sta", STA.replace("0.1200", "0.12ns")),
    ("sta", STA.replace("14.0000", "1e30")),
    ("sta", ""),
    ("route", ROUTE.replace('"detailedroute__route__drc_errors": 2, ', "")),
    ("route", ROUTE.replace(": 2,", ": -1,")),
    ("route", ROUTE[:40]),
    ("drc", DRC[:200]),
    ("drc", DRC.replace("items>", "things>")),
])
def test_garbled_report_fails(tmp_path, capsys, name, text):
    assert report.main(write(tmp_path, **{name: text})) == 1
    assert "Error:" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    args = write(tmp_path)
    (tmp_path / "route.json").unlink()
    assert report.main(args) == 1
    assert "cannot read" in capsys.readouterr().err
