import math
import re

import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.fast_load import RELEASE_DROP, SWITCHES, measure
from raise_meas.rawfile import write_raw
from raise_meas.substrate import collector_junction, depletion_charge, junction_ratio

NS = 1e-9
PERIOD = 100.0
CYCLES = 40
VDD = 1.2
VOUT = 3.5
T_EN = 100.0
TAU = 100.0
T_MEAS = 2000.0
T_STOP = 4000.0
I_LOAD = 50e-6
VG2 = 2.4
LINE_HIGH = 2.3
LOGIC_EDGE = 0.2

# kick lines in ns within a cycle: fall ramp start, rise ramp start
LINES = {"k1": (20.0, 40.0), "k2": (70.0, 90.0)}

# plates in ns within a cycle: rise ramp start, fall ramp start
PLATES = {"d1": (10.0, 50.0), "d2": (60.0, 100.0)}
NODE_PLATES = {"a1": "d1", "a2": "d2", "a3": "d1", "a4": "d2", "b1": "d2", "b2": "d1", "b3": "d2", "b4": "d1"}

# conducting drop of every switch; each branch adds up to 4 vdd - VOUT
DROPS = {
    "sa1": 0.42, "sa2": 0.46, "sa3": 0.50, "sa4": 0.54, "sao": 0.58,
    "sb1": 0.44, "sb2": 0.48, "sb3": 0.51, "sb4": 0.55, "sbo": 0.52,
}

# gate bumps outside the kick, and larger spikes inside the stage-1 kicks
BUMP_START = {"k1": 60.0, "k2": 45.0}
SPIKE = 1.5
SPIKE_START = {"sa1": 78.0, "sb1": 28.0}

# clock generator: window close to timeout, line rise to sensed rise
TIMEOUT = 8.0
SENSE_DELAY = 1.5

ORDER = list(SWITCHES)

# boot output in ns, and vg2 held near vdd until just after it falls
BOOT = (300.0, 1250.0)
VG2_BOOT = 1.1

# two p+ regions over wells of their own: forward bias while pumping, and a
# larger one in start-up that only sets the junction ratio
WELL = 3.0
FORWARD = {"1": (3010.0, 0.31), "2": (3460.0, 0.27)}
STARTUP_FORWARD = 0.62

# stand-in collector current in A: start-up level, pumping level, a 50 ns pulse
STARTUP_CURRENT = 1.5e-6
PUMPING_CURRENT = 0.3e-6
PULSE = (3100.0, 2.0e-6)
COLLECTOR_AREA = 100.0

DECK = """* fast_load case
.temp 27
xp1 0 0 pj1 wj1 sg13_hv_pmos w=1u l=0.45u
xp2 0 0 pj2 wj2 sg13_hv_pmos w=1u l=0.45u
xq1 sub wj1 pj1 pnpMPA a=3.4p p=21.4u ac=100p pc=40u
.end
"""


def grid():
    halves = np.arange(0.0, 2 * CYCLES * PERIOD + 1) * 0.5
    inner = np.concatenate([halves[:-1] + 0.13, halves[:-1] + 0.31])
    return np.sort(np.concatenate([halves, inner]))


def pwl(time, points):
    points = sorted(points)
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def periodic(time, points):
    return np.interp(np.mod(time, PERIOD), [point[0] for point in points], [point[1] for point in points])


def triangle(time, start, stop, height):
    return periodic(time, [(0.0, 0.0), (start, 0.0), ((start + stop) / 2, height), (stop, 0.0), (PERIOD, 0.0)])


def bump(time, start, stop, height):
    return np.interp(time, [start, (start + stop) / 2, stop], [0.0, height, 0.0])


def pulses(time, spans, high=VDD, edge=LOGIC_EDGE):
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise, 0.0), (rise + edge, high), (fall, high), (fall + edge, 0.0)]
    return pwl(time, points)


def line(time, name):
    fall, rise = LINES[name]
    return LINE_HIGH - pulses(time, [(cycle * PERIOD + fall, cycle * PERIOD + rise) for cycle in range(CYCLES)],
                              LINE_HIGH, 1.0)


def deciding_edge(switch):
    # the difference falls when a moving input falls, or else when the output rises
    _, node_in, node_out = SWITCHES[switch]
    return (node_out, "rise") if node_in == "vdd" else (node_in, "fall")


def shifts(switch):
    index = ORDER.index(switch)
    values = np.full(CYCLES, 0.5 * index)
    values[37 if index % 2 == 0 else 22] -= 2.0
    values[10] = -5.0
    return values


def expected_release(switch):
    base = 19.5 if SWITCHES[switch][1] == "vdd" else 9.5
    return base + 0.5 * ORDER.index(switch) - 2.0 + RELEASE_DROP / VDD


def plate_of(time, node):
    rise, fall = PLATES[NODE_PLATES[node]]
    moved = {edge: np.zeros(CYCLES) for edge in ("rise", "fall")}
    for switch in ORDER:
        if deciding_edge(switch)[0] == node:
            moved[deciding_edge(switch)[1]] = shifts(switch)
    spans = [
        (cycle * PERIOD + rise + moved["rise"][cycle], cycle * PERIOD + fall + moved["fall"][cycle])
        for cycle in range(CYCLES)
    ]
    return pulses(time, spans, 1.0, 1.0)


def nominal_step(switch):
    return 0.4 + 0.05 * ORDER.index(switch)


def step_per_cycle(switch):
    index = ORDER.index(switch)
    steps = np.full(CYCLES, nominal_step(switch))
    steps[21 if index % 2 == 0 else 38] *= 0.75
    steps[5] = 0.05
    return steps


def bump_height(switch):
    return 0.7 + 0.02 * ORDER.index(switch)


def wells(time, forward):
    """Well and p+ vectors, with the forward bias of each region as a bump."""
    ramp = WELL * 0.5 * (1 - np.cos(np.pi * np.clip((time - T_EN) / 500.0, 0.0, 1.0)))
    vectors = {}
    for name, (start, height) in forward.items():
        well = ramp + 0.4 * np.sin(2 * np.pi * time / PERIOD + float(name))
        vectors[f"wj{name}"] = well
        vectors[f"pj{name}"] = well - 0.5 + bump(time, start, start + 10, 0.5 + height)
    vectors["pj1"] = vectors["pj1"] + bump(time, 800.0, 810.0, 0.5 + STARTUP_FORWARD)
    return vectors


def collector_current(time, startup=STARTUP_CURRENT):
    current = np.where((time >= T_EN) & (time <= T_MEAS), startup, 0.0)
    current = np.where(time > T_MEAS, PUMPING_CURRENT, current)
    return current + np.where((time >= PULSE[0]) & (time <= PULSE[0] + 50), PULSE[1], 0.0)


def substrate_current(time, well, startup=STARTUP_CURRENT):
    capacitance, built_in = collector_junction(27.0)
    stored = depletion_charge(-well, capacitance * COLLECTOR_AREA, built_in)
    return collector_current(time, startup) - np.gradient(stored, time * NS)


def fast_run(step_scale=None, bumps=None, moved_capacitor=None, timeouts=None, sensed_late=None,
             boot=BOOT, forward=None, startup_current=STARTUP_CURRENT):
    step_scale = step_scale or {}
    bumps = bumps or {}
    timeouts = timeouts or {}
    time = grid()
    cycle = np.minimum((time // PERIOD).astype(int), CYCLES - 1)
    lines = {name: line(time, name) for name in LINES}
    vectors = {"time": time * NS}

    # supply and output
    settling = np.where(time >= T_EN, 1.0 - np.exp(-(time - T_EN) / TAU), 0.0)
    vectors["v(vdd)"] = np.full_like(time, VDD)
    vectors["i(idd)"] = 200e-6 + triangle(time, 0, 20, 100e-6)
    vectors["v(vout)"] = VOUT * settling + triangle(time, 72, 88, -0.04)
    vectors["v(en)"] = np.where(time >= T_EN, VDD, 0.0)
    vectors["vg2"] = (
        np.interp(time, [boot[1] + 10, boot[1] + 210], [VG2_BOOT, VG2])
        + triangle(time, 25, 35, -0.1) + triangle(time, 75, 85, -0.25)
    )
    vectors["boot"] = pulses(time, [boot])
    vectors.update(lines)

    # junctions and substrate current
    vectors.update(wells(time, forward or FORWARD))
    vectors["isub"] = substrate_current(time, vectors["wj1"], startup_current)

    # pump nodes: a low level from the chain of drops, one plate swing above it
    nodes = {"vdd": vectors["v(vdd)"]}
    for branch in "ab":
        level = VDD
        for stage in range(1, 5):
            node = f"{branch}{stage}"
            switch = f"s{branch}{stage}"
            level += (VDD if SWITCHES[switch][1] != "vdd" else 0.0) - DROPS[switch]
            nodes[node] = level + VDD * plate_of(time, node)
            vectors[node] = nodes[node]

    # gates follow the output node and drop by the kick step; the output switch gates
    # float through their kick, so the vout ripple inside it does not reach them
    nodes["vout"] = VOUT * settling
    for switch in ORDER:
        line_name, _, node_out = SWITCHES[switch]
        kick_line = lines[moved_capacitor[1] if moved_capacitor and moved_capacitor[0] == switch else line_name]
        step = step_scale.get(switch, 1.0) * step_per_cycle(switch)[cycle]
        start = BUMP_START[line_name]
        gate = nodes[node_out] - step * (1 - kick_line / LINE_HIGH)
        gate = gate + triangle(time, start, start + 4, bumps.get(switch, bump_height(switch)))
        if switch in SPIKE_START:
            gate = gate + triangle(time, SPIKE_START[switch], SPIKE_START[switch] + 4, SPIKE)
        vectors[f"g_{switch}"] = gate
    vectors["d1"] = VDD * plate_of(time, "a1")
    vectors["d2"] = VDD * plate_of(time, "a2")

    # clock generator: windows lead their lines, sensed lines lag them
    for number, name in ((1, "k1"), (2, "k2")):
        fall, rise = LINES[name]
        bases = [cycle_index * PERIOD for cycle_index in range(CYCLES)]
        vectors[f"w{number}"] = pulses(time, [(base + fall - 1, base + rise - 1) for base in bases])
        sensed = [base + rise + SENSE_DELAY for base in bases]
        if sensed_late and sensed_late[0] == name:
            sensed[sensed_late[1]] += 60.0
        vectors[f"{name}h"] = VDD - pulses(time, [(base + fall + 1, up) for base, up in zip(bases, sensed)])
        delays = timeouts.get(name, {})
        vectors[f"to{number}"] = pulses(
            time,
            [(base + rise - 1 + delays[index], base + PERIOD + fall - 1) for index, base in enumerate(bases)
             if index in delays],
        )
    return vectors


def line_one_timeouts(changes=None):
    delays = {index: TIMEOUT for index in range(CYCLES)}
    delays[27] = 4.0
    delays[10] = 1.0
    delays.update(changes or {})
    return {"k1": delays}


PARAMS = {"vdd": VDD, "i_load": I_LOAD, "t_en": T_EN * NS, "t_meas": T_MEAS * NS, "t_stop": T_STOP * NS}


def write_run(folder, vectors, params=PARAMS, deck=DECK):
    write_raw(folder / "fast_load.raw", vectors)
    (folder / "run.sp").write_text(deck)
    (folder / "fast_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    return folder


def run(folder, **changes):
    changes.setdefault("timeouts", line_one_timeouts())
    return measure(write_run(folder, fast_run(**changes))).values()


@pytest.fixture(scope="module")
def vectors():
    return fast_run(timeouts=line_one_timeouts())


@pytest.fixture(scope="module")
def figures(vectors, tmp_path_factory):
    return measure(write_run(tmp_path_factory.mktemp("fast"), vectors)).values()


VOUT_MEAN = VOUT - 0.04 * 16 / 2 / PERIOD
POWER = VDD * 210e-6


# output and supply

def test_output_and_supply(figures):
    assert figures["vout_v"] == pytest.approx(VOUT - 0.04, rel=1e-6)
    assert figures["ripple_mv"] == pytest.approx(40.0, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(1e6 * POWER, rel=1e-9)
    assert figures["efficiency_pct"] == pytest.approx(100 * VOUT_MEAN * I_LOAD / POWER, rel=1e-6)
    assert figures["vg2_min_v"] == pytest.approx(VG2 - 0.25)


def test_startup_against_the_settled_output(figures):
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-3)
    expected = TAU * math.log(VOUT / (VOUT - 0.9 * VOUT_MEAN)) * 1e-3
    assert figures["startup_us"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("rise_mv, drift_mv", [(30.0, 15.0), (-30.0, 15.0)])
def test_small_drift_is_reported(tmp_path, rise_mv, drift_mv):
    vectors = fast_run(timeouts=line_one_timeouts())
    time = vectors["time"] / NS
    ramp = 1e-3 * rise_mv * np.clip((time - T_MEAS) / (T_STOP - T_MEAS), 0.0, 1.0)
    vectors["v(vout)"] = vectors["v(vout)"] + ramp
    figures = measure(write_run(tmp_path, vectors)).values()
    assert figures["drift_mv"] == pytest.approx(drift_mv, rel=1e-4)

    # the start-up target is 90% of the second half's mean, not of the whole window's
    settled = VOUT_MEAN + 1e-3 * rise_mv * 0.75
    expected = TAU * math.log(VOUT / (VOUT - 0.9 * settled)) * 1e-3
    assert figures["startup_us"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("rise_mv", [50.0, -50.0])
def test_output_still_moving_fails(tmp_path, rise_mv):
    vectors = fast_run(timeouts=line_one_timeouts())
    time = vectors["time"] / NS
    vectors["v(vout)"] = vectors["v(vout)"] + 1e-3 * rise_mv * np.clip((time - T_MEAS) / (T_STOP - T_MEAS), 0, 1)
    with pytest.raises(MeasureError, match=re.escape(f"drifts by {rise_mv / 2:+g} mV")):
        measure(write_run(tmp_path, vectors))


# kick steps

@pytest.mark.parametrize("switch", ORDER)
def test_kick_step(figures, switch):
    assert figures[f"kick_step_v_{switch}"] == pytest.approx(0.75 * nominal_step(switch), rel=1e-9)


@pytest.mark.parametrize("scale, weakest", [({}, "sa1"), ({"sbo": 0.2}, "sbo")])
def test_kick_step_min_takes_the_weakest(tmp_path, scale, weakest):
    figures = run(tmp_path, step_scale=scale)
    expected = 0.75 * nominal_step(weakest) * scale.get(weakest, 1.0)
    assert figures["kick_step_min_v"] == pytest.approx(expected, rel=1e-9)
    assert figures["kick_step_min_v"] == min(figures[f"kick_step_v_{switch}"] for switch in ORDER)


def test_kick_capacitor_on_the_other_line_shows_no_step(tmp_path):
    figures = run(tmp_path, moved_capacitor=("sa3", "k1"))
    assert figures["kick_step_v_sa3"] == pytest.approx(0.0, abs=1e-9)
    assert figures["kick_step_min_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["kick_step_v_sa4"] == pytest.approx(0.75 * nominal_step("sa4"), rel=1e-9)


# reverse voltage while kicked

@pytest.mark.parametrize("switch", ORDER)
def test_no_reverse_while_kicked(figures, vectors, switch):
    # outside the kick every switch is reverse biased by a plate swing less its drop
    _, node_in, node_out = SWITCHES[switch]
    names = {"vdd": "v(vdd)", "vout": "v(vout)"}
    v_in, v_out = vectors[names.get(node_in, node_in)], vectors[names.get(node_out, node_out)]
    assert np.max(v_out - v_in) > 0.5
    assert figures[f"reverse_kicked_v_{switch}"] == pytest.approx(-DROPS[switch], rel=1e-9)
    assert figures["reverse_kicked_max_v"] == pytest.approx(-min(DROPS.values()), rel=1e-9)


@pytest.mark.parametrize("rise_a2, rise_b4, worst", [(0.8, 0.7, 0.34), (0.6, 1.0, 0.45)])
def test_reverse_inside_a_kick_is_caught(tmp_path, rise_a2, rise_b4, worst):
    vectors = fast_run(timeouts=line_one_timeouts())
    time = vectors["time"] / NS
    vectors["a2"] = vectors["a2"] + bump(time, 3028, 3032, rise_a2)
    vectors["b4"] = vectors["b4"] + bump(time, 3278, 3282, rise_b4)
    figures = measure(write_run(tmp_path, vectors)).values()
    assert figures["reverse_kicked_v_sa2"] == pytest.approx(rise_a2 - DROPS["sa2"], rel=1e-9)
    assert figures["reverse_kicked_v_sb4"] == pytest.approx(rise_b4 - DROPS["sb4"], rel=1e-9)
    assert figures["reverse_kicked_max_v"] == pytest.approx(worst, rel=1e-9)


def test_reverse_outside_the_kicks_does_not_count(figures, tmp_path):
    vectors = fast_run(timeouts=line_one_timeouts())
    time = vectors["time"] / NS
    vectors["a2"] = vectors["a2"] + bump(time, 3055, 3065, 2.0)
    vectors["b4"] = vectors["b4"] + bump(time, 3005, 3015, 2.0)
    changed = measure(write_run(tmp_path, vectors)).values()
    for switch in ("sa2", "sb4"):
        assert changed[f"reverse_kicked_v_{switch}"] == figures[f"reverse_kicked_v_{switch}"]
    assert changed["reverse_kicked_max_v"] == figures["reverse_kicked_max_v"]


# release to fall

@pytest.mark.parametrize("switch", ORDER)
def test_release_to_fall(figures, switch):
    assert figures[f"release_to_fall_ns_{switch}"] == pytest.approx(expected_release(switch), rel=1e-9)


def test_release_without_a_fall_fails(tmp_path):
    # b4 stays high through the half cycle after the sbo release at 3040.5 ns
    vectors = fast_run(timeouts=line_one_timeouts())
    time = vectors["time"] / NS
    held = (time > 3045) & (time < 3115)
    vectors["b4"] = np.where(held, np.max(vectors["b4"]), vectors["b4"])
    with pytest.raises(MeasureError, match=r"of sbo does not fall by 50 mV .* release at t = 3\.0405e-06 s"):
        measure(write_run(tmp_path, vectors))


# forward bias

def test_forward_max_on_each_device_bulk(figures):
    assert figures["forward_max_v"] == pytest.approx(FORWARD["1"][1], rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.31, 0.27), (0.22, 0.35)])
def test_forward_max_takes_the_worst(tmp_path, first, second):
    forward = {"1": (FORWARD["1"][0], first), "2": (FORWARD["2"][0], second)}
    figures = run(tmp_path, forward=forward)
    assert figures["forward_max_v"] == pytest.approx(max(first, second), rel=1e-9)


def test_forward_names_the_device(vectors, tmp_path):
    report = measure(write_run(tmp_path, vectors))
    assert any(note.startswith("forward_max_v: 0.31 V forward from s = pj1 to b = wj1 of xp1 ")
               for note in report.notes)


def test_bulk_without_a_vector_fails(vectors, tmp_path):
    with pytest.raises(MeasureError, match=r"no vector for node wj9 \(b of xp2\)"):
        measure(write_run(tmp_path, vectors, deck=DECK.replace("pj2 wj2", "pj2 wj9")))


def test_g1_overshoot(figures):
    # the larger spikes inside the kicks do not count here
    assert figures["g1_overshoot_v_a"] == pytest.approx(bump_height("sa1"), rel=1e-9)
    assert figures["g1_overshoot_v_b"] == pytest.approx(bump_height("sb1"), rel=1e-9)


# step endings

def test_every_step_ended_by_the_sensed_line(figures):
    # line 1 times out 4 ns after its close in cycle 27, 2.5 ns after its sensed rise;
    # line 2 never times out, so its margin runs to the next close
    assert figures["timeout_steps"] == 0
    assert figures["sense_margin_ns"] == pytest.approx(4.0 - 1.0 - SENSE_DELAY, rel=1e-9)


def test_timeout_ahead_of_the_sensed_line_is_counted(tmp_path):
    figures = run(tmp_path, timeouts=line_one_timeouts({33: 1.5, 35: 2.0}))
    assert figures["timeout_steps"] == 2
    assert figures["sense_margin_ns"] == pytest.approx(1.5 - 1.0 - SENSE_DELAY, rel=1e-9)


@pytest.mark.parametrize("line_two_delay, margin", [(3.5, 3.5 - 1.0 - SENSE_DELAY), (6.0, 4.0 - 1.0 - SENSE_DELAY)])
def test_sense_margin_takes_the_smaller_line(tmp_path, line_two_delay, margin):
    timeouts = line_one_timeouts()
    timeouts["k2"] = {index: 8.0 for index in range(CYCLES)}
    timeouts["k2"][31] = line_two_delay
    figures = run(tmp_path, timeouts=timeouts)
    assert figures["timeout_steps"] == 0
    assert figures["sense_margin_ns"] == pytest.approx(margin, rel=1e-9)


def test_step_that_the_sensed_line_never_ends_is_counted(tmp_path):
    figures = run(tmp_path, sensed_late=("k2", 25))
    assert figures["timeout_steps"] == 1
    assert figures["sense_margin_ns"] == pytest.approx(0.0, abs=1e-9)


# start-up with the boot kicks

def test_boot_window(figures):
    assert figures["boot_us"] == pytest.approx((BOOT[1] + LOGIC_EDGE / 2 - T_EN) * 1e-3, rel=1e-9)
    assert figures["vg2_boot_min_v"] == pytest.approx(VG2_BOOT - 0.25, rel=1e-9)
    assert figures["vg2_boot_end_v"] == pytest.approx(VG2_BOOT, rel=1e-9)

    # cycle 5, outside the measurement window, holds the weakest kick of every switch; the output
    # switch gates still follow the rising vout there
    assert figures["kick_step_boot_min_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["kick_step_boot_median_v"] == pytest.approx(nominal_step("sa1"), rel=1e-9)


@pytest.mark.parametrize("scale, weakest", [({}, "sa1"), ({"sb3": 0.2}, "sb3")])
def test_boot_kick_step_ends_with_boot(tmp_path, scale, weakest):
    # boot falls before cycle 5, so the weakest switch of cycles 1 to 4 decides
    figures = run(tmp_path, step_scale=scale, boot=(300.0, 450.0))
    expected = nominal_step(weakest) * scale.get(weakest, 1.0)
    assert figures["kick_step_boot_min_v"] == pytest.approx(expected, rel=1e-9)
    assert figures["kick_step_boot_median_v"] == pytest.approx(expected, rel=1e-9)


def test_boot_already_high_at_enable(tmp_path, figures):
    assert run(tmp_path, boot=(0.0, BOOT[1]))["boot_us"] == figures["boot_us"]


@pytest.mark.parametrize(
    "boot, message", [((5000.0, 6000.0), "boot never rises"), ((300.0, 5000.0), "boot never falls")]
)
def test_boot_without_an_edge_fails(tmp_path, boot, message):
    with pytest.raises(MeasureError, match=message):
        run(tmp_path, boot=boot)


# substrate current

def test_substrate_current(figures):
    scale = 1 + junction_ratio(27.0, STARTUP_FORWARD, 3.4, 21.4)
    assert figures["substrate_ratio"] == pytest.approx(scale - 1, rel=1e-9)
    assert figures["substrate_startup_mean_ua"] == pytest.approx(1e6 * STARTUP_CURRENT * scale, rel=1e-4)
    assert figures["substrate_pumping_mean_ua"] == pytest.approx(1e6 * (PUMPING_CURRENT + PULSE[1]) * scale, rel=1e-4)
    assert figures["substrate_mean_peak_ua"] == figures["substrate_pumping_mean_ua"]
    charge = STARTUP_CURRENT * (T_MEAS - T_EN) * NS
    assert figures["substrate_startup_pc"] == pytest.approx(1e12 * charge * scale, rel=1e-4)
    charge = (PUMPING_CURRENT * (T_STOP - T_MEAS) + PULSE[1] * 50) * NS
    assert figures["substrate_pumping_pc"] == pytest.approx(1e12 * charge * scale, rel=2e-3)


def test_substrate_peak_in_start_up(tmp_path):
    figures = run(tmp_path, startup_current=4e-6)
    scale = 1 + junction_ratio(27.0, STARTUP_FORWARD, 3.4, 21.4)
    assert figures["substrate_mean_peak_ua"] == pytest.approx(4.0 * scale, rel=1e-4)


def test_deck_without_stand_ins_fails(vectors, tmp_path):
    deck = DECK.replace("xq1 sub wj1 pj1 pnpMPA a=3.4p p=21.4u ac=100p pc=40u\n", "")
    with pytest.raises(MeasureError, match="no pnpMPA stand-in"):
        measure(write_run(tmp_path, vectors, deck=deck))


def test_all_figures_are_printed(figures):
    assert len(figures) == 7 + 3 * len(SWITCHES) + 2 + 2 + 2 + 5 + 1 + 6


# bad input

@pytest.mark.parametrize("name", ["g_sb3", "to2", "k1h", "w2", "boot", "isub"])
def test_missing_vector_fails(vectors, tmp_path, name):
    partial = {key: value for key, value in vectors.items() if key != name}
    with pytest.raises(MeasureError, match=f"no vector {name}"):
        measure(write_run(tmp_path, partial))


def test_flat_kick_line_fails(vectors, tmp_path):
    flat = dict(vectors, k2=np.full_like(vectors["k2"], LINE_HIGH))
    with pytest.raises(MeasureError, match="k2 has no full cycle"):
        measure(write_run(tmp_path, flat))


def test_windows_that_never_close_fail(vectors, tmp_path):
    quiet = dict(vectors, w1=np.zeros_like(vectors["w1"]), w2=np.zeros_like(vectors["w2"]))
    with pytest.raises(MeasureError, match="fewer than two kick windows close"):
        measure(write_run(tmp_path, quiet))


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
