import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.core_load import measure
from raise_meas.rawfile import write_raw

NS = 1e-9
PERIOD = 50.0
VDD = 1.2
T_RUN = 162.0
RAMP = 1000.0
T_MEAS = 4000.0
T_STOP = 5000.0
I_LOAD = 50e-6

# settled output and its dips, one a period
VOUT = 3.6
DIP = 0.04
DIP_WIDTH = 20.0


def grid():
    steps = np.arange(0.0, T_STOP + 0.25, 0.5)
    return np.sort(np.concatenate([steps, steps[:-1] + 0.17]))


def triangle(time, start, stop, height):
    phase = np.mod(time, PERIOD)
    return np.interp(phase, [0.0, start, (start + stop) / 2, stop, PERIOD], [0.0, 0.0, height, 0.0, 0.0])


def core_run(a4_mean=4.5, b4_mean=4.48, drift=0.0):
    time = grid()
    ramp = np.clip((time - T_RUN) / RAMP, 0.0, 1.0)
    settled = time >= T_RUN + RAMP
    vout = VOUT * ramp + np.where(settled, triangle(time, 10, 10 + DIP_WIDTH, -DIP), 0.0)
    vout = vout + drift * np.maximum(time - T_MEAS, 0.0) * 1e-6
    return {
        "time": time * NS,
        "v(vdd)": np.full_like(time, VDD),
        "i(idd)": 250e-6 + triangle(time, 0, 20, 100e-6),
        "v(vout)": vout,
        "v(vg2)": 2.2 + triangle(time, 25, 35, -0.1),
        "v(k1)": 2.2 - triangle(time, 5, 20, 2.2),
        "v(k2)": 2.2 - triangle(time, 30, 45, 2.2),
        "v(a4)": a4_mean + triangle(time, 0, 50, 1.2) - 0.6,
        "v(b4)": b4_mean + triangle(time, 0, 50, 1.2) - 0.6,
    }


PARAMS = {"vdd": VDD, "i_load": I_LOAD, "t_run": T_RUN * NS, "t_meas": T_MEAS * NS, "t_stop": T_STOP * NS}


def write_run(folder, vectors, params=PARAMS):
    write_raw(folder / "core_load.raw", vectors)
    (folder / "core_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    return folder


@pytest.fixture(scope="module")
def vectors():
    return core_run()


@pytest.fixture(scope="module")
def figures(vectors, tmp_path_factory):
    return measure(write_run(tmp_path_factory.mktemp("core"), vectors)).values()


VOUT_MEAN = VOUT - DIP * DIP_WIDTH / 2 / PERIOD
POWER = VDD * (250e-6 + 100e-6 * 10 / PERIOD)


def test_output(figures):
    assert figures["vout_v"] == pytest.approx(VOUT - DIP, rel=1e-9)
    assert figures["vout_mean_v"] == pytest.approx(VOUT_MEAN, rel=1e-9)
    assert figures["ripple_mv"] == pytest.approx(1e3 * DIP, rel=1e-9)
    assert abs(figures["vout_slope_mv_per_us"]) < 0.5


def test_startup_against_the_settled_output(figures):
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["startup_us"] == pytest.approx(1e-3 * RAMP * 0.9 * VOUT_MEAN / VOUT, rel=1e-6)


def test_supply(figures):
    assert figures["power_uw"] == pytest.approx(1e6 * POWER, rel=1e-9)
    assert figures["efficiency_pct"] == pytest.approx(100 * VOUT_MEAN * I_LOAD / POWER, rel=1e-9)


def test_vg2_minimum(figures):
    assert figures["vg2_min_v"] == pytest.approx(2.1, rel=1e-9)


@pytest.mark.parametrize("a4, b4, offset_mv", [(4.5, 4.48, 20.0), (4.45, 4.5, -50.0)])
def test_branch_offset_keeps_its_sign(tmp_path, a4, b4, offset_mv):
    figures = measure(write_run(tmp_path, core_run(a4, b4))).values()
    assert figures["branch_offset_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_drift_is_reported(tmp_path):
    figures = measure(write_run(tmp_path, core_run(drift=10.0))).values()
    assert figures["vout_slope_mv_per_us"] == pytest.approx(10.0, abs=0.5)
    assert figures["drift_mv"] == pytest.approx(5.0, abs=0.1)
    assert figures["vout_v"] == pytest.approx(VOUT - DIP, abs=1e-3)


def test_unsettled_output_fails(tmp_path):
    # 50 mV/us over the 1 us window moves the second half's mean 25 mV above the first's
    with pytest.raises(MeasureError, match="has not settled"):
        measure(write_run(tmp_path, core_run(drift=50.0)))


# bad input

@pytest.mark.parametrize("name", ["v(vout)", "i(idd)", "v(vg2)", "v(b4)"])
def test_missing_vector_fails(vectors, tmp_path, name):
    partial = {key: value for key, value in vectors.items() if key != name}
    with pytest.raises(MeasureError, match="no vector"):
        measure(write_run(tmp_path, partial))


def test_missing_raw_fails(tmp_path):
    (tmp_path / "core_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in PARAMS.items()))
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_reversed_supply_fails(vectors, tmp_path):
    reversed_supply = dict(vectors)
    reversed_supply["i(idd)"] = -vectors["i(idd)"]
    with pytest.raises(MeasureError, match="not positive"):
        measure(write_run(tmp_path, reversed_supply))


def test_window_past_the_run_fails(vectors, tmp_path):
    with pytest.raises(MeasureError, match="outside the simulated time"):
        measure(write_run(tmp_path, vectors, dict(PARAMS, t_stop=6e-6)))


def test_missing_par_key_fails(vectors, tmp_path):
    params = {key: value for key, value in PARAMS.items() if key != "t_run"}
    with pytest.raises(MeasureError, match="no key t_run"):
        measure(write_run(tmp_path, vectors, params))


def test_garbled_par_fails(vectors, tmp_path):
    write_run(tmp_path, vectors)
    with open(tmp_path / "core_load.par", "a") as handle:
        handle.write("t_meas 4e-6 s\n")
    with pytest.raises(MeasureError, match="name value"):
        measure(tmp_path)


def test_truncated_raw_fails(vectors, tmp_path):
    write_run(tmp_path, vectors)
    raw = tmp_path / "core_load.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(MeasureError, match="truncated"):
        measure(tmp_path)
