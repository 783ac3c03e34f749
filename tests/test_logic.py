import os
import shutil
from pathlib import Path

import pytest

from raise_meas import MeasureError
from raise_meas import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
FINISH = "/x/benches/logic/tb_logic.sv:299: $finish called at 418395328 (1ps)"

FIGURES = """FIGURE vout_burst_min_v 3.9895
FIGURE handover_fast_max_ns 1068.2
FIGURE handover_hold_max_ns 1072.6
FIGURE discharge_max_ns 566.0
"""

GOOD_LOGIC = f"""FAIL 1200.500 ns: clk gap of 3.000 ns
FAIL 9100.000 ns: hand-over to hold ended 1300.0 ns after the request
{FIGURES}tb_logic: 31712 checks, 2 failures
{FINISH}
"""

GOOD_RESET = """UNKNOWN 8000.001 ns: clk x, run 0, full 1, dis 1, boot 0
tb_reset: 22541 samples, 1 unknown, 0 failures
"""


# parsing

def test_good_logic_report():
    failures, figures = logic.parse_logic(GOOD_LOGIC, "run")
    assert failures == ["1200.500 ns: clk gap of 3.000 ns",
                        "9100.000 ns: hand-over to hold ended 1300.0 ns after the request"]
    assert figures["vout_burst_min_v"] == 3.9895
    assert figures["discharge_max_ns"] == 566.0


def test_good_reset_report():
    failures, unknowns = logic.parse_reset(GOOD_RESET, "run")
    assert failures == []
    assert unknowns == ["8000.001 ns: clk x, run 0, full 1, dis 1, boot 0"]


@pytest.mark.parametrize("text, message", [
    ("", "no closing line"),
    (GOOD_LOGIC.replace("tb_logic: 31712 checks, 2 failures\n", ""), "no closing line"),
    (GOOD_LOGIC.replace("2 failures", "3 failures"), "3 failures counted, 2 listed"),
    (GOOD_LOGIC.replace("31712 checks", "0 checks"), "nothing was checked"),
    (GOOD_LOGIC.replace("FAIL 1200.500 ns", "FAIL at 1200 ns"), "unexpected line"),
    (GOOD_LOGIC.replace("FIGURE discharge_max_ns 566.0\n", ""), "no discharge_max_ns"),
    (GOOD_LOGIC.replace("3.9895", "nan"), "unexpected line"),
    (GOOD_LOGIC + "FAIL 9.000 ns: late\n", "after the closing line"),
    (GOOD_LOGIC.replace("FIGURE handover", "FIGURE vout_burst_min_v 4.0\nFIGURE handover", 1), "printed twice"),
    (GOOD_LOGIC.replace("tb_logic:", "tb_reset:"), "unexpected line"),
])
def test_garbled_logic_report(text, message):
    with pytest.raises(MeasureError, match=message):
        logic.parse_logic(text, "run")


@pytest.mark.parametrize("text, message", [
    ("", "no closing line"),
    (GOOD_RESET.replace("1 unknown", "2 unknown"), "2 unknown samples counted, 1 listed"),
    (GOOD_RESET.replace("22541 samples", "0 samples"), "nothing was checked"),
    (FIGURES + GOOD_RESET, "unexpected figures"),
    (GOOD_RESET.replace("UNKNOWN", "X"), "unexpected line"),
])
def test_garbled_reset_report(text, message):
    with pytest.raises(MeasureError, match=message):
        logic.parse_reset(text, "run")


@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_the_worst(order):
    low = {"vout_burst_min_v": 3.5, "handover_fast_max_ns": 900.0,
           "handover_hold_max_ns": 1100.0, "discharge_max_ns": 300.0}
    high = {"vout_burst_min_v": 4.2, "handover_fast_max_ns": 1050.0,
            "handover_hold_max_ns": 700.0, "discharge_max_ns": 600.0}
    worst = logic.combine([low, high][::order])
    assert worst == {"vout_burst_min_v": 3.5, "handover_fast_max_ns": 1050.0,
                     "handover_hold_max_ns": 1100.0, "discharge_max_ns": 600.0}


def test_combine_needs_runs():
    with pytest.raises(MeasureError, match="no logic runs"):
        logic.combine([])


# whole command against changed designs

def changed(tmp_path, source, old, new):
    text = Path(source).read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / Path(source).name
    copy.write_text(text.replace(old, new))
    return copy


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    return logic.measure(tmp_path_factory.mktemp("clean"))


def test_clean_design(clean_run):
    failures, unknowns, figures = clean_run
    assert failures == []
    assert unknowns == 0
    assert 3.2 < figures["vout_burst_min_v"] < 5.0
    assert 0 < figures["handover_fast_max_ns"] <= 1150
    assert 0 < figures["handover_hold_max_ns"] <= 1150
    assert 0 < figures["discharge_max_ns"] < 2000


def rtl_failures(tmp_path, old, new):
    failures, unknowns, _ = logic.measure(tmp_path / "run", rtl=changed(tmp_path, logic.RTL, old, new))
    return failures, unknowns


def test_short_boot(tmp_path):
    failures, _ = rtl_failures(tmp_path, "count < 8'd32", "count < 8'd16")
    assert failures
    assert all(line.endswith("boot high from clk_fast edge 2 to 18 after en") for line in failures)


def test_long_forced_window(tmp_path):
    failures, _ = rtl_failures(tmp_path, "assign pick_fast = mode || !count[7];",
                               "assign pick_fast = mode || !count[7] || count < 8'd140;")
    assert any("hand-over to hold not ended" in line for line in failures)


def test_fast_enable_without_release(tmp_path):
    failures, _ = rtl_failures(tmp_path, "pick_fast && !hold_on", "pick_fast")
    assert any("both clock enables high" in line for line in failures)
    assert any("full is 0 on a clk pulse from clk_fast" in line for line in failures)
    for run, _, _, _ in logic.LOGIC_RUNS:
        assert any(line.startswith(f"{run}: ") for line in failures)


def test_no_discharge(tmp_path):
    failures, _ = rtl_failures(tmp_path, "assign dis  = !en;", "assign dis  = 1'b0;")
    assert any("vout still" in line for line in failures)
    assert any("run or dis did not follow en at once" in line for line in failures)


def test_counter_without_reset(tmp_path):
    failures, unknowns = rtl_failures(tmp_path, "if (!en) count <= '0;", "if (!en) count <= count;")
    assert unknowns > 0


def test_flat_vout(tmp_path):
    failures, _, figures = logic.measure(tmp_path / "run", model=CASES / "flat_model.sv")
    assert figures["vout_burst_min_v"] == 3.1
    for run, _, _, _ in logic.LOGIC_RUNS:
        assert any(line.startswith(f"{run}: ") and "vout down to 3.100 V" in line for line in failures)
        assert any(line.startswith(f"{run}: ") and "vout still 3.100 V" in line for line in failures)


def test_missing_model(tmp_path):
    with pytest.raises(MeasureError, match="missing model"):
        logic.measure(tmp_path, model=tmp_path / "none.sv")


def test_rtl_that_does_not_compile(tmp_path):
    rtl = changed(tmp_path, logic.RTL, "endmodule", "")
    with pytest.raises(MeasureError, match="does not compile"):
        logic.measure(tmp_path / "run", rtl=rtl)


def test_command_exits_non_zero(tmp_path, capsys):
    assert logic.main([str(tmp_path), "--model", str(tmp_path / "none.sv")]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_netlist_older_than_rtl(tmp_path, monkeypatch):
    rtl = tmp_path / "raise_ctrl.sv"
    shutil.copy(logic.RTL, rtl)
    netlist = tmp_path / "raise_ctrl.v"
    shutil.copy(logic.NETLIST, netlist)
    os.utime(netlist, (1e9, 1e9))
    os.utime(rtl, (1e9 + 10, 1e9 + 10))
    monkeypatch.setattr(logic, "RTL", rtl)
    monkeypatch.setattr(logic, "NETLIST", netlist)
    with pytest.raises(MeasureError, match="older than"):
        logic.measure(tmp_path / "run", rtl=rtl, netlist=netlist)
