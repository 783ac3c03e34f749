import math

import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.fast_load import SWITCHES, measure
from raise_meas.rawfile import write_raw

NS = 1e-9
PERIOD = 100.0
CYCLES = 40
VDD = 1.2
T_EN = 100.0
TAU = 100.0
T_MEAS = 2000.0
T_STOP = 4000.0
I_LOAD = 50e-6

# kick lines in ns within a cycle: fall ramp start, rise ramp start
LINES = {"k1": (20.0, 40.0), "k2": (70.0, 90.0)}

# switch differences v_in - v_out: resting value, drop after a release, recovery phase per branch
REST = 0.3
DROP = 0.2
RECOVERY = {"a": 72.0, "b": 22.0}

CONTROLLED = ["sa1", "sa2", "sa3", "sa4", "sb1", "sb2", "sb3", "sb4"]
ORDER = list(SWITCHES)


def grid():
    halves = np.arange(0.0, 2 * CYCLES * PERIOD + 1) * 0.5
    inner = np.concatenate([halves[:-1] + 0.13, halves[:-1] + 0.31])
    return np.sort(np.concatenate([halves, inner]))


def pwl(time, points):
    points = sorted(points)
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def periodic(time, points):
    return np.interp(np.mod(time, PERIOD), [point[0] for point in points], [point[1] for point in points])


def line(time, name):
    fall, rise = LINES[name]
    points = [(0.0, VDD)]
    for cycle in range(CYCLES):
        base = cycle * PERIOD
        points += [(base + fall, VDD), (base + fall + 1, 0.0), (base + rise, 0.0), (base + rise + 1, VDD)]
    return pwl(time, points)


def nominal_step(switch):
    return 0.4 + 0.05 * ORDER.index(switch)


def step_per_cycle(switch):
    index = ORDER.index(switch)
    steps = np.full(CYCLES, nominal_step(switch))
    steps[21 if index % 2 == 0 else 38] *= 0.75
    steps[5] = 0.05
    return steps


def nominal_delay(switch):
    return 4.0 + CONTROLLED.index(switch)


def delay_per_cycle(switch):
    index = CONTROLLED.index(switch)
    delays = np.full(CYCLES, nominal_delay(switch))
    delays[37 if index % 2 == 0 else 22] -= 2.0
    delays[10] = 1.0
    return delays


def difference(time, switch):
    line_name = SWITCHES[switch][0]
    release = LINES[line_name][1] + 0.5
    recovery = RECOVERY[switch[1]]
    delays = delay_per_cycle(switch)
    points = [(0.0, REST)]
    for cycle in range(CYCLES):
        fall = cycle * PERIOD + release + delays[cycle]
        back = cycle * PERIOD + recovery
        if back < fall:
            back += PERIOD
        points += [(fall, REST), (fall + 2, REST - DROP), (back, REST - DROP), (back + 2, REST)]
    return pwl(time, points)


def triangle(time, start, stop, height):
    return periodic(time, [(0.0, 0.0), (start, 0.0), ((start + stop) / 2, height), (stop, 0.0), (PERIOD, 0.0)])


def fast_run():
    time = grid()
    lines = {name: line(time, name) for name in LINES}
    cycle = np.minimum((time // PERIOD).astype(int), CYCLES - 1)
    vectors = {"time": time * NS}

    rise = np.where(time >= T_EN, 1.0 - np.exp(-(time - T_EN) / TAU), 0.0)
    vectors["v(vout)"] = 3.5 * rise + triangle(time, 72, 88, -0.04)
    vectors["vdd"] = np.full_like(time, VDD)
    vectors["en"] = np.where(time >= T_EN, VDD, 0.0)
    vectors["i(idd)"] = 200e-6 + triangle(time, 0, 20, 100e-6)
    vectors["vg2"] = 2.0 + triangle(time, 25, 35, -0.1)
    vectors["i(i_ra)"] = triangle(time, 0, 20, 6e-6) + triangle(time, 50, 60, -3e-6)
    vectors["i(i_rb)"] = triangle(time, 40, 60, 4e-6) + triangle(time, 80, 90, -4e-6)
    vectors["k1"] = lines["k1"]
    vectors["k2"] = lines["k2"]

    # chains from vdd; sao and sbo follow from vout and never fall after a release
    for branch in "ab":
        node = np.full_like(time, VDD)
        for stage in range(1, 5):
            node = node - difference(time, f"s{branch}{stage}")
            vectors[f"v({branch}{stage})"] = node

    for index, switch in enumerate(ORDER):
        kick_line = lines[SWITCHES[switch][0]]
        steps = step_per_cycle(switch)[cycle]
        vectors[f"g_{switch}"] = 3.0 - steps * (1 - kick_line / VDD)
        ratio = 0.02 * (index + 1)
        vectors[f"i(i_{switch})"] = triangle(time, 0, 20, 10e-6) + triangle(time, 50, 60, -ratio * 10e-6)

    # overshoot bumps outside the kick, and larger spikes inside it that must not count
    vectors["g_sa1"] = vectors["g_sa1"] + triangle(time, 60, 64, 0.5) + triangle(time, 78, 82, 1.5)
    vectors["g_sb1"] = vectors["g_sb1"] + triangle(time, 8, 12, 0.4) + triangle(time, 28, 32, 1.5)
    return vectors


PARAMS = {"vdd": VDD, "i_load": I_LOAD, "t_en": T_EN * NS, "t_meas": T_MEAS * NS, "t_stop": T_STOP * NS}


def write_run(folder, vectors, params=PARAMS):
    write_raw(folder / "fast_load.raw", vectors)
    (folder / "fast_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    return folder


@pytest.fixture(scope="module")
def vectors():
    return fast_run()


@pytest.fixture(scope="module")
def figures(vectors, tmp_path_factory):
    return measure(write_run(tmp_path_factory.mktemp("fast"), vectors)).values()


VOUT_MEAN = 3.5 - 0.04 * 16 / 2 / PERIOD
POWER = VDD * 210e-6
VG2_CURRENT = 0.45e-6 + 0.2e-6


def test_output_and_supply(figures):
    assert figures["vout_v"] == pytest.approx(3.46, rel=1e-6)
    assert figures["ripple_mv"] == pytest.approx(40.0, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(1e6 * POWER, rel=1e-9)
    assert figures["efficiency_pct"] == pytest.approx(100 * VOUT_MEAN * I_LOAD / POWER, rel=1e-6)
    expected = TAU * math.log(3.5 / (3.5 - 0.9 * VOUT_MEAN)) * 1e-3
    assert figures["startup_us"] == pytest.approx(expected, rel=1e-4)


def test_vg2_supply(figures):
    assert figures["vg2_min_v"] == pytest.approx(1.9)
    assert figures["vg2_current_ua"] == pytest.approx(1e6 * VG2_CURRENT, rel=1e-9)
    assert figures["kick_power_uw"] == pytest.approx(1e6 * 2 * VDD * VG2_CURRENT, rel=1e-9)
    assert figures["kick_share_pct"] == pytest.approx(100 * 2 * VDD * VG2_CURRENT / POWER, rel=1e-9)
    assert figures["reverse_pct_ra"] == pytest.approx(25.0, rel=1e-9)
    assert figures["reverse_pct_rb"] == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("switch", ORDER)
def test_kick_step(figures, switch):
    assert figures[f"kick_step_v_{switch}"] == pytest.approx(0.75 * nominal_step(switch), rel=1e-9)


@pytest.mark.parametrize("switch", ORDER)
def test_reverse_charge(figures, switch):
    assert figures[f"reverse_pct_{switch}"] == pytest.approx(ORDER.index(switch) + 1.0, rel=1e-9)


@pytest.mark.parametrize("switch", CONTROLLED)
def test_release_to_fall(figures, switch):
    assert figures[f"release_to_fall_ns_{switch}"] == pytest.approx(nominal_delay(switch) - 1.5, rel=1e-9)


@pytest.mark.parametrize("switch", ["sao", "sbo"])
def test_release_without_fall_gives_span(figures, switch):
    assert figures[f"release_to_fall_ns_{switch}"] == pytest.approx(80.0, rel=1e-9)


def test_g1_overshoot(figures):
    assert figures["g1_overshoot_v_a"] == pytest.approx(3.0 - VDD + REST - DROP + 0.5, rel=1e-9)
    assert figures["g1_overshoot_v_b"] == pytest.approx(3.0 - VDD + REST - DROP + 0.4, rel=1e-9)


def test_all_figures_are_printed(figures):
    assert len(figures) == 9 + 3 * len(SWITCHES) + 4


def test_missing_vector_fails(vectors, tmp_path):
    partial = {name: value for name, value in vectors.items() if name != "g_sb3"}
    with pytest.raises(MeasureError, match="g_sb3"):
        measure(write_run(tmp_path, partial))


def test_flat_kick_line_fails(vectors, tmp_path):
    flat = dict(vectors, k2=np.full_like(vectors["k2"], VDD))
    with pytest.raises(MeasureError, match="k2 has no full cycle"):
        measure(write_run(tmp_path, flat))


def test_window_past_the_run_fails(vectors, tmp_path):
    with pytest.raises(MeasureError, match="outside the simulated time"):
        measure(write_run(tmp_path, vectors, dict(PARAMS, t_stop=5e-6)))


def test_missing_par_key_fails(vectors, tmp_path):
    params = {key: value for key, value in PARAMS.items() if key != "i_load"}
    with pytest.raises(MeasureError, match="no key i_load"):
        measure(write_run(tmp_path, vectors, params))


def test_garbled_par_fails(vectors, tmp_path):
    write_run(tmp_path, vectors)
    with open(tmp_path / "fast_load.par", "a") as handle:
        handle.write("t_stop 4e-6 s\n")
    with pytest.raises(MeasureError, match="name value"):
        measure(tmp_path)


def test_truncated_raw_fails(vectors, tmp_path):
    write_run(tmp_path, vectors)
    raw = tmp_path / "fast_load.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(MeasureError, match="truncated"):
        measure(tmp_path)
