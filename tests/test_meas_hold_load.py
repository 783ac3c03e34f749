import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.hold_load import measure
from raise_meas.rawfile import write_raw

US = 1e-6
VDD = 1.2
F_HOLD = 1e6
PARAMS = {"vdd": VDD, "t_meas": 2 * US, "t_stop_hold": 10 * US, "t_return": 10.5 * US, "t_stop": 14 * US, "f_hold": F_HOLD}


def grid():
    steps = np.arange(0, 14001) * 1e-3
    return np.sort(np.concatenate([steps, steps[:-1] + 3e-4]))


def periodic(time, period, points):
    return np.interp(np.mod(time, period), [point[0] for point in points], [point[1] for point in points])


def triangle(time, start, stop, height):
    return np.interp(time, [start, (start + stop) / 2, stop], [0.0, height, 0.0])


def hold_run(d1_levels=(0.0, 1.2), d2_levels=(0.1, 1.1), dip=0.14, fall_from=14.0, fall_mv_per_us=0.0):
    time = grid()
    phase = periodic(time, 1.0, [(0.0, 0.0), (0.01, 1.0), (0.5, 1.0), (0.51, 0.0), (1.0, 0.0)])
    spikes = periodic(time, 0.5, [(0.0, 0.0), (0.02, 50e-6), (0.04, 0.0), (0.5, 0.0)])
    ripple = periodic(time, 0.5, [(0.0, 0.0), (0.125, 0.015), (0.375, -0.015), (0.5, 0.0)])
    ripple = np.where(time < 10.25, ripple, 0.0)
    low1, high1 = d1_levels
    low2, high2 = d2_levels
    return {
        "time": time * US,
        "vdd": np.full_like(time, VDD),
        "i(idd)": 4e-6 - 2e-6 * phase + spikes,
        "v(vout)": 3.395 + ripple + triangle(time, 0.9, 1.1, -0.4) + triangle(time, 10.6, 11.6, -dip)
        - 1e-3 * fall_mv_per_us * np.maximum(time - fall_from, 0.0),
        "en": np.full_like(time, VDD),
        "mode": np.where(time < 10.5, 0.0, VDD),
        "d1": low1 + (high1 - low1) * phase,
        "d2": low2 + (high2 - low2) * (1 - phase),
    }


def write_run(folder, vectors, params=PARAMS):
    write_raw(folder / "hold_load.raw", vectors)
    (folder / "hold_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    return folder


@pytest.fixture(scope="module")
def vectors():
    return hold_run()


@pytest.fixture(scope="module")
def figures(vectors, tmp_path_factory):
    return measure(write_run(tmp_path_factory.mktemp("hold"), vectors)).values()


def test_output(figures):
    assert figures["vout_v"] == pytest.approx(3.38, rel=1e-9)
    assert figures["ripple_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["vout_return_v"] == pytest.approx(3.255, rel=1e-9)


@pytest.mark.parametrize(
    "dip, fall_mv_per_us, vout_return",
    [(0.0, 12.0, 3.395 - 0.012 * 2), (0.14, 50.0, 3.255)],
)
def test_return_after_settling(tmp_path, dip, fall_mv_per_us, vout_return):
    # a slow tail may hold the minimum, and a fast one may end the window above it
    vectors = hold_run(dip=dip, fall_from=12.0, fall_mv_per_us=fall_mv_per_us)
    figures = measure(write_run(tmp_path, vectors)).values()
    assert figures["vout_return_v"] == pytest.approx(vout_return, rel=1e-9)


def test_return_still_falling_fails(tmp_path):
    vectors = hold_run(dip=0.0, fall_from=12.0, fall_mv_per_us=30.0)
    with pytest.raises(MeasureError, match="still falls at -30 mV/us"):
        measure(write_run(tmp_path, vectors))


def test_power(figures):
    # 3 uA between the edges and 1 pC in each of the 16 edge spikes over 8 us
    assert figures["power_uw"] == pytest.approx(VDD * 5.0, rel=1e-9)


def test_quiet_current(figures):
    # 8 half periods at 2 uA (d1 high) and 7 at 4 uA lie whole in the hold window
    assert figures["idd_quiet_ua"] == pytest.approx((8 * 2.0 + 7 * 4.0) / 15, rel=1e-9)


@pytest.mark.parametrize(
    "d1_levels, d2_levels, swing",
    [((0.0, 1.2), (0.1, 1.1), 1.0), ((0.2, 1.0), (0.0, 1.2), 0.8)],
)
def test_plate_swing_takes_the_smaller(tmp_path, d1_levels, d2_levels, swing):
    figures = measure(write_run(tmp_path, hold_run(d1_levels, d2_levels))).values()
    assert figures["plate_swing_pct"] == pytest.approx(100 * swing / VDD, rel=1e-9)


def test_clock_not_matching_f_hold_fails(vectors, tmp_path):
    with pytest.raises(MeasureError, match="does not match f_hold"):
        measure(write_run(tmp_path, vectors, dict(PARAMS, f_hold=3e6)))


def test_missing_plate_fails(vectors, tmp_path):
    partial = {name: value for name, value in vectors.items() if name != "d2"}
    with pytest.raises(MeasureError, match="no vector d2"):
        measure(write_run(tmp_path, partial))


def test_return_window_past_the_run_fails(vectors, tmp_path):
    with pytest.raises(MeasureError, match="return window"):
        measure(write_run(tmp_path, vectors, dict(PARAMS, t_stop=20 * US)))


def test_garbled_par_fails(vectors, tmp_path):
    write_run(tmp_path, vectors)
    (tmp_path / "hold_load.par").write_text("vdd 1.2\nt_meas 2u\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure(tmp_path)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "hold_load.par").write_text("vdd 1.2\n")
    with pytest.raises(MeasureError, match="cannot read raw file"):
        measure(tmp_path)
