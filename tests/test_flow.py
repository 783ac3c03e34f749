import json

import pytest

from raise_meas import MeasureError
from raise_meas import flow


def item(rule):
    return (f"<item><tags/><category>'{rule}'</category><cell>raise_ctrl</cell><visited>false</visited>"
            f"<multiplicity>1</multiplicity><values><value>box: (0,0;1,1)</value></values></item>")


def database(*rules):
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database><description>DRC</description>'
            "<categories/><cells/><items>" + "".join(item(rule) for rule in rules) + "</items></report-database>")


STA = """Startpoint: _81_ (rising edge-triggered flip-flop clocked by clk_fast')
           0.31   slack (MET)
setup_slack 24.1316
hold_slack -0.0420
"""


# routing

def test_route_count():
    metrics = {"detailedroute__route__drc_errors__iter:0": 15, "detailedroute__route__drc_errors": 2}
    assert flow.parse_route(json.dumps(metrics), "route.json") == 2


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"detailedroute__route__drc_errors": ', "not JSON"),
    ('{"detailedroute__route__drc_errors__iter:0": 15}', "no count"),
    ('{"detailedroute__route__drc_errors": "ERR"}', "no count"),
    ('{"detailedroute__route__drc_errors": -1}', "no count"),
    ('{"detailedroute__route__drc_errors": 1.5}', "no count"),
    ("[3]", "no count"),
])
def test_route_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.parse_route(text, "route.json")


# design rules

def test_drc_count():
    assert flow.parse_drc(database(), "full.lyrdb") == 0
    assert flow.parse_drc(database("M1.j", "M2.b", "M2.b"), "full.lyrdb") == 3


@pytest.mark.parametrize("text, message", [
    ("", "not a report database"),
    (database("M1.j")[:-30], "not a report database"),
    ("<report-database><categories/></report-database>", "no items"),
    ("<other><items/></other>", "no items"),
])
def test_drc_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.parse_drc(text, "full.lyrdb")


# timing

def test_slack_keeps_its_sign():
    assert flow.parse_sta(STA, "sta.log") == (24.1316, -0.042)
    swapped = STA.replace("24.1316", "-24.1316").replace("-0.0420", "0.0420")
    assert flow.parse_sta(swapped, "sta.log") == (-24.1316, 0.042)


@pytest.mark.parametrize("text, message", [
    ("", "no setup slack"),
    (STA.replace("hold_slack -0.0420\n", ""), "no hold slack"),
    (STA + "setup_slack 3.0\n", "printed twice"),
    (STA.replace("24.1316", "INF"), "not finite"),
    (STA.replace("24.1316", "1e+30"), "not finite"),
    (STA.replace("24.1316", "24.13ns"), "not a number"),
])
def test_slack_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.parse_sta(text, "sta.log")


def test_missing_report(tmp_path):
    with pytest.raises(MeasureError, match="missing route metrics"):
        flow.read(tmp_path / "5_2_route.json", "route metrics")


def test_flow_needs_its_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasureError, match="FLOW_HOME is not set"):
        flow.place_and_route(tmp_path, flow.NETLIST)


def test_command_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([str(tmp_path)]) != 0
    assert "route_violations" not in capsys.readouterr().out
