import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas import model
from raise_meas.pumpfit import clock_windows, discharge_resistance, fit_mode, largest_error, regular
from raise_meas.rawfile import write_raw

US = 1e-6
NS = 1e-9
VDD = 1.2


def pump_record(voc, ro, co, k, iq, period, steps, stop, ripple=0.02):
    """Exact output of C dV/dt = (Voc - V)/R - I for piecewise constant loads, with ripple."""
    time = np.arange(0, stop, period / 100)
    load = np.zeros_like(time)
    for start, current in steps:
        load[time >= start] = current
    tau = ro * co
    vout = np.zeros_like(time)
    for index in range(1, len(time)):
        final = voc - load[index] * ro
        vout[index] = final + (vout[index - 1] - final) * np.exp(-(time[index] - time[index - 1]) / tau)
    pump = (voc - vout) / ro

    # ripple and supply spikes average to zero over each clock period
    phase = np.mod(time, period) / period
    triangle = 1 - 4 * np.abs(np.mod(2 * phase, 1) - 0.5)
    spikes = np.where(phase < 0.1, 9.0, -1.0) * 20e-6
    clk = np.where(phase < 0.5, VDD, 0.0)
    return {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "idd": k * pump + iq + spikes,
        "v(vout)": vout + ripple * triangle,
        "iload": load,
        "clk": clk,
    }


def fitted(record, full, period, start):
    windows = clock_windows(record["time"], record["clk"], VDD / 2, record["v(vout)"], record["idd"],
                            record["iload"], np.full_like(record["time"], VDD if full else 0.0))
    chosen = (windows.start >= start) & regular(windows, period)
    return fit_mode(windows, chosen, "test")


@pytest.mark.parametrize("mode", ["fast", "hold"])
def test_fit_returns_known_parameters(mode):
    if mode == "fast":
        truth = dict(voc=5.7, ro=19.6e3, co=22e-12, k=5.2, iq=95e-6)
        period, steps, stop = 50 * NS, [(0, 50e-6), (3 * US, 20e-6)], 6 * US
    else:
        truth = dict(voc=5.6, ro=200e3, co=22e-12, k=5.0, iq=12e-6)
        period, steps, stop = 500 * NS, [(0, 5e-6), (8 * US, 1e-6)], 16 * US
    record = pump_record(period=period, steps=steps, stop=stop, **truth)
    fit = fitted(record, mode == "fast", period, period)
    assert fit.voc == pytest.approx(truth["voc"], rel=0.002)
    assert fit.ro == pytest.approx(truth["ro"], rel=0.01)
    assert fit.co == pytest.approx(truth["co"], rel=0.01)
    assert fit.k == pytest.approx(truth["k"], rel=0.03)
    assert fit.iq == pytest.approx(truth["iq"], rel=0.05)


def test_fit_follows_a_doubled_resistance():
    base = dict(voc=5.7, co=22e-12, k=5.2, iq=95e-6)
    steps = [(0, 50e-6), (3 * US, 20e-6)]
    single = fitted(pump_record(ro=19.6e3, period=50 * NS, steps=steps, stop=6 * US, **base), True, 50 * NS, 50 * NS)
    double = fitted(pump_record(ro=39.2e3, period=50 * NS, steps=steps, stop=6 * US, **base), True, 50 * NS, 50 * NS)
    assert double.ro / single.ro == pytest.approx(2.0, rel=0.02)
    assert double.voc == pytest.approx(single.voc, rel=0.005)


def test_fit_needs_two_loads():
    record = pump_record(voc=5.7, ro=19.6e3, co=22e-12, k=5, iq=1e-4, period=50 * NS, steps=[(0, 50e-6)], stop=3 * US)
    with pytest.raises(MeasureError, match="one load current"):
        fitted(record, True, 50 * NS, 50 * NS)


def test_fit_needs_clock_periods():
    record = pump_record(voc=5.7, ro=19.6e3, co=22e-12, k=5, iq=1e-4, period=50 * NS,
                         steps=[(0, 50e-6), (1 * US, 20e-6)], stop=2 * US)
    with pytest.raises(MeasureError, match="pairs of clock periods"):
        fitted(record, True, 50 * NS, 1.8 * US)


def test_largest_error_picks_the_worst_in_either_order():
    reference = np.array([4.0, 5.0, 4.0])
    chosen = np.array([True, True, True])
    assert largest_error(np.array([4.2, 5.1, 4.0]), reference, chosen, "a") == pytest.approx(5.0)
    assert largest_error(np.array([4.0, 5.1, 4.2]), reference, chosen, "b") == pytest.approx(5.0)
    assert largest_error(np.array([3.8, 5.0, 4.0]), reference, chosen, "c") == pytest.approx(5.0)


def test_largest_error_needs_a_period():
    with pytest.raises(MeasureError, match="no clock period"):
        largest_error(np.ones(3), np.ones(3), np.zeros(3, dtype=bool), "none")


def test_discharge_resistance():
    time = np.linspace(0, 1 * US, 2001)
    co, rd = 22e-12, 4.7e3
    vout = 5.0 * np.exp(-time / (rd * co))
    assert discharge_resistance(time, vout, np.zeros_like(time), co, 0.0, 0.2) == pytest.approx(rd, rel=0.01)
    with pytest.raises(MeasureError, match="does not fall"):
        discharge_resistance(time, vout + 1.0, np.zeros_like(time), co, 0.0, 0.2)


def replayed_record(folder, parameters):
    """The model's own replay of the record, written as a transistor run."""
    replay = model.run_replay(folder, parameters)
    write_raw(folder / "model.raw", {
        "time": replay["time"],
        "v(vdd)": np.full_like(replay["time"], VDD),
        "idd": replay["idd"],
        "v(vout)": replay["vout"],
        "iload": replay["iload"],
        "clk": VDD * replay["clk"],
        "full": VDD * replay["full"],
    })
    return folder


PARAMETERS = dict(VOC_FAST=5.7, RO_FAST=19.6e3, CO_FAST=22e-12, K_FAST=5.2, IQ_FAST=95e-6,
                  VOC_HOLD=5.6, RO_HOLD=200e3, CO_HOLD=22e-12, K_HOLD=5.0, IQ_HOLD=12e-6, RD=4.7e3)


@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    folder = replayed_record(tmp_path_factory.mktemp("replayed"), PARAMETERS)
    return model.measure(folder).values()


@pytest.fixture(scope="module")
def replayed_run(tmp_path_factory):
    return model.run_replay(tmp_path_factory.mktemp("clocks"), PARAMETERS)


def test_model_bench_on_its_own_replay(replayed):
    # the model pumps in steps, so its own record fits a slightly smaller
    # output capacitance, and the hold-mode k, fitted on 14 periods that
    # mostly settle, follows it; the levels and the errors stay tight
    assert replayed["voc_fast_v"] == pytest.approx(5.7, rel=0.005)
    assert replayed["voc_hold_v"] == pytest.approx(5.6, rel=0.005)
    assert replayed["ro_fast_kohm"] == pytest.approx(19.6, rel=0.05)
    assert replayed["ro_hold_kohm"] == pytest.approx(200, rel=0.05)
    assert replayed["co_fast_pf"] == pytest.approx(22, rel=0.05)
    assert replayed["k_fast"] == pytest.approx(5.2, rel=0.02)
    assert replayed["k_hold"] == pytest.approx(5.0, rel=0.05)
    assert replayed["rd_kohm"] == pytest.approx(4.7, rel=0.1)
    for name in ("error_fast_pct", "error_hold_pct", "error_fast_settled_pct", "error_hold_settled_pct"):
        assert 0 <= replayed[name] < 0.2, name


def test_model_bench_sees_a_slower_pump(tmp_path):
    # a transistor record whose pump has twice the output resistance
    slow = dict(PARAMETERS, RO_FAST=2 * PARAMETERS["RO_FAST"], RO_HOLD=2 * PARAMETERS["RO_HOLD"])
    figures = model.measure(replayed_record(tmp_path, slow)).values()
    assert figures["ro_fast_kohm"] == pytest.approx(39.2, rel=0.05)
    assert figures["ro_hold_kohm"] == pytest.approx(400, rel=0.05)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read raw file"):
        model.measure(tmp_path)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "model.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\n")
    with pytest.raises(MeasureError):
        model.measure(tmp_path)


def test_short_run_fails(tmp_path):
    time = np.linspace(0, 10 * US, 101)
    write_raw(tmp_path / "model.raw", {"time": time, "v(vdd)": np.full_like(time, VDD), "idd": time,
                                       "v(vout)": time, "iload": time, "clk": time, "full": time})
    with pytest.raises(MeasureError, match="stopped at"):
        model.measure(tmp_path)


def test_garbled_replay_fails(tmp_path):
    path = tmp_path / "replay.txt"
    path.write_text("0.000 1.0 2.0 3.0 0 1\n1.000 x 2.0 3.0 0 1\n")
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_replay(path)
    path.write_text("0.000 1.0 2.0 3.0 0 1\n1.000 1.0 2.0 3.0 0 1\n")
    with pytest.raises(MeasureError, match="ends at"):
        model.read_replay(path)


def test_load_rules_of_the_record():
    # at most 5 uA from the moment mode falls; mode high 1.5 us before the
    # load rises above 5 uA, except at enable, where fast mode is forced
    load = model.load_points(model.RECORD)
    times = [point[0] for point in load]
    levels = [point[1] for point in load]
    rose = None
    for segment in model.RECORD:
        if segment.mode and rose is None:
            rose = segment.start
        if not segment.mode:
            rose = None
            assert np.interp(segment.start, times, levels) <= 5e-6
        elif segment.load > 5e-6 and segment.start > model.T_EN:
            assert segment.start - rose >= 1.5 * US - 1 * NS


def test_replay_clocks_match_the_deck(replayed_run):
    # clk follows clk_fast, then clk_hold, whose first rising edges the deck
    # puts 10 ns after en; a half period out would move every hand-over
    time, clk = replayed_run["time"], replayed_run["clk"]
    rises = time[1:][(clk[1:] > 0.5) & (clk[:-1] < 0.5)]
    first = model.T_EN + 10 * NS
    fast = rises[(rises > 1 * US) & (rises < 6 * US)]
    hold = rises[(rises > 9 * US) & (rises < 15 * US)]
    assert len(fast) > 90 and len(hold) > 10
    for edges, period in ((fast, 50 * NS), (hold, 500 * NS)):
        phase = np.mod(edges - first + period / 2, period) - period / 2
        assert np.all(np.abs(phase) < 1.5 * NS)
