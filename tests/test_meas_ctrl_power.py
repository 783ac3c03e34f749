import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.bench import main
from raise_meas.ctrl_power import measure
from raise_meas.rawfile import write_raw

NS = 1e-9
VDD = 1.2
PARAMS = {
    "vdd": VDD, "t_fast": 7200 * NS, "t_mode": 8200 * NS, "t_hold": 9700 * NS, "t_stop": 10700 * NS,
    "period_fast": 50 * NS, "period_hold": 500 * NS,
}


def pulses(time, period, high):
    # rises at 10 ns past each period start, 0.2 ns edges
    phase = np.mod(time - 10.0, period)
    return high * np.interp(phase, [0.0, 0.2, period / 2, period / 2 + 0.2, period], [0.0, 1.0, 1.0, 0.0, 0.0])


def spikes(time, period, charge_pc):
    # a 1 ns triangle at each rising clock edge, charge_pc pC each
    phase = np.mod(time - 10.0, period)
    return 2e-3 * charge_pc * np.interp(phase, [0.0, 0.5, 1.0, period], [0.0, 1.0, 0.0, 0.0])


def ctrl_run(hold_clock=500.0, full_low_at=8300.0):
    time = np.round(np.arange(0, 107001) * 0.1, 6)
    fast = time < 8250
    clk = np.where(fast, pulses(time, 50.0, VDD), pulses(time, hold_clock, VDD))
    idd = np.where(
        fast,
        20e-6 + spikes(time, 50.0, 1.0),
        5e-6 + spikes(time, 50.0, 0.1) + spikes(time, 500.0, 1.0),
    )
    return {
        "time": time * NS,
        "v(vdd)": np.full_like(time, VDD),
        "idd": idd,
        "clk": clk,
        "full": np.where(time < full_low_at, VDD, 0.0),
    }


def write_run(folder, vectors, params=PARAMS):
    write_raw(folder / "ctrl_power.raw", vectors)
    (folder / "ctrl_power.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    return folder


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return measure(write_run(tmp_path_factory.mktemp("ctrl"), ctrl_run())).values()


def test_power_fast(figures):
    # 20 uA plus 20 edges of 1 pC in 1 us
    assert figures["power_fast_uw"] == pytest.approx(VDD * 40.0, rel=1e-6)


def test_power_hold(figures):
    # 5 uA, 20 fast edges of 0.1 pC and 2 hold edges of 1 pC in 1 us
    assert figures["power_hold_uw"] == pytest.approx(VDD * 9.0, rel=1e-6)


def test_main_prints_both(tmp_path, capsys):
    assert main("ctrl_power", measure, [str(write_run(tmp_path, ctrl_run()))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["power_fast_uw = 48", "power_hold_uw = 10.8"]


def test_hold_window_without_hold_clock(tmp_path):
    with pytest.raises(MeasureError, match="clk rises 20 times in the hold window, 2 expected"):
        measure(write_run(tmp_path, ctrl_run(hold_clock=50.0)))


def test_full_left_high(tmp_path):
    with pytest.raises(MeasureError, match="full is not high"):
        measure(write_run(tmp_path, ctrl_run(full_low_at=10000.0)))


@pytest.mark.parametrize("key, value", [("t_stop", 10690 * NS), ("t_mode", 8225 * NS)])
def test_partial_period(tmp_path, key, value):
    with pytest.raises(MeasureError, match="not a whole number"):
        measure(write_run(tmp_path, ctrl_run(), {**PARAMS, key: value}))


def test_window_past_the_run(tmp_path):
    with pytest.raises(MeasureError, match="outside the simulated time"):
        measure(write_run(tmp_path, ctrl_run(), {**PARAMS, "t_hold": 10200 * NS, "t_stop": 11200 * NS}))


def test_missing_vector(tmp_path):
    vectors = ctrl_run()
    del vectors["clk"]
    with pytest.raises(MeasureError, match="no vector clk"):
        measure(write_run(tmp_path, vectors))


def test_missing_parameter(tmp_path):
    params = dict(PARAMS)
    del params["period_hold"]
    with pytest.raises(MeasureError, match="no key period_hold"):
        measure(write_run(tmp_path, ctrl_run(), params))


def test_garbled_parameter(tmp_path):
    write_run(tmp_path, ctrl_run())
    (tmp_path / "ctrl_power.par").write_text("vdd 1.2\nt_fast seven\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure(tmp_path)


def test_missing_raw(tmp_path):
    (tmp_path / "ctrl_power.par").write_text("vdd 1.2\n")
    with pytest.raises(MeasureError, match="cannot read raw file"):
        measure(tmp_path)


def test_truncated_raw(tmp_path):
    write_run(tmp_path, ctrl_run())
    raw = tmp_path / "ctrl_power.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_missing_folder(tmp_path, capsys):
    assert main("ctrl_power", measure, [str(tmp_path / "none")]) == 2
    assert "does not exist" in capsys.readouterr().err
