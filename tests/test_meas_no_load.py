import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.netlist import Device, read_devices
from raise_meas.no_load import measure
from raise_meas.rawfile import write_raw
from raise_meas.substrate import collector_junction, depletion_charge, junction_ratio

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STRESS_CASE = CASES / "stress"
US = 1e-6
VDD = 1.2
TAU = 0.2
EN_FALL = 2.005
EN_RETURN = 3.505
PARAMS = {"vdd": VDD, "t_ramp": 0.3 * US, "t_en": 0.35 * US, "t_meas": 0.5 * US, "t_off": 2.0 * US}
PARAMS.update({"t_return": 3.5 * US, "t_stop": 4.0 * US, "t_clock": 0.05 * US})
DISCHARGED_AT = EN_FALL + TAU * math.log(3.0 / 0.2)

# stand-in collector current in A: start-up level to 0.45 us and the level after it, a 100 ns
# pulse in the discharge
STARTUP_CURRENT = 1e-6
LATER_CURRENT = 0.2e-6
PULSE = (2.5, 3e-6)
STAND_IN = "xqs sub nw vdd pnpMPA a=3.4p p=21.4u ac=50p pc=30u\n"


def device(name, model, d, g, s, b):
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b})


STRESS_DEVICES = [
    device("xdut.xs1.xp", "sg13_hv_pmos", "vdd", "en", "xdut.mid", "xdut.mid"),
    device("xdut.xs1.xn", "sg13_hv_nmos", "xdut.mid", "xdut.xs1.gate", "0", "0"),
    device("xdut.xs2.xp", "sg13_hv_pmos", "xdut.mid", "en", "vout", "vout"),
    device("xdut.xs2.xn", "sg13_hv_nmos", "vout", "xdut.xs2.gate", "0", "0"),
    device("xclamp", "sg13_hv_nmos", "vout", "en", "vdd", "0"),
]


def triangle(time, start, stop, height):
    return np.interp(time, [start, (start + stop) / 2, stop], [0.0, height, 0.0])


def enable(time, *edges):
    # en starts low and toggles at each edge, over 10 ns
    points, levels, level = [], [], 0.0
    for edge in edges:
        points += [edge, edge + 0.01]
        levels += [level, VDD - level]
        level = VDD - level
    return np.interp(time, points, levels)


def collector_current(time, startup):
    current = np.where((time >= 0.35) & (time <= 0.45), startup, 0.0)
    current = np.where(time > 0.45, LATER_CURRENT, current)
    return current + np.where((time >= PULSE[0]) & (time <= PULSE[0] + 0.1), PULSE[1], 0.0)


def no_load_run(gate1_dip=1.7, gate2_peak=2.9, discharged=True, pumped=3.0, startup_current=STARTUP_CURRENT,
                tau=TAU):
    time = np.sort(np.concatenate([np.arange(0, 4001) * 1e-3, 0.9 + np.arange(1, 4000) * 1e-4]))
    time = np.unique(np.round(time, 9))
    decay = np.exp(-np.maximum(time - EN_FALL, 0.0) / tau)
    floor = 0.0 if discharged else 0.5
    vout = np.interp(time, [0.0, 0.4], [0.0, pumped]) + triangle(time, 1.0, 1.2, -0.3)
    vout = np.where(time < EN_FALL, vout, floor + (pumped - floor) * decay)
    well = 2.0 + 0.5 * np.sin(2 * np.pi * time / 0.05)
    capacitance, built_in = collector_junction(27.0)
    stored = depletion_charge(-well, capacitance * 50.0, built_in)
    return {
        "time": time * US,
        "v(vdd)": np.interp(time, [0.0, 0.3], [0.0, VDD]),
        "i(vdd)": np.full_like(time, -1e-4),
        "v(en)": enable(time, 0.35, 2.0, 3.5),
        "v(vout)": vout,
        "i(idis)": triangle(time, 2.05, 2.15, 1.5e-3) + triangle(time, 0.95, 1.05, 4e-3),
        "v(xdut.mid)": 2.0 * decay,
        "v(xdut.xs1.gate)": 0.2 + triangle(time, 1.5, 1.6, -gate1_dip) + triangle(time, 0.2, 0.3, -5.0),
        "v(xdut.xs2.gate)": 0.4 + triangle(time, 2.5, 2.6, gate2_peak),
        "v(nw)": well,
        "isub": collector_current(time, startup_current) - np.gradient(stored, time * US),
        **path_vectors(time, vout),
    }


def path_vectors(time, vout):
    # every path idle, each node 0.3 V above the node it feeds
    vectors = {f"i(ipath_{name})": np.zeros_like(time) for name in ("xpa4", "xpa3", "xpb4", "xpb3")}
    vectors.update({"v(xdut.a4)": vout + 0.3, "v(xdut.b4)": vout + 0.3, "v(xdut.a3)": vout + 0.6, "v(xdut.b3)": vout + 0.6})
    vectors.update({"vgt_xn5": 0.5 - 0.1 * time, "vgt_xn4": np.full_like(time, 0.4)})
    vectors.update({"vgt_xn3": np.full_like(time, 1.0), "vgt_xn2": np.full_like(time, 1.0)})
    return vectors


def run_folder(folder, vectors, params=PARAMS):
    shutil.copytree(STRESS_CASE, folder, dirs_exist_ok=True)
    write_raw(folder / "no_load.raw", vectors)
    (folder / "no_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    return folder


# netlist

def test_devices_of_the_stress_case():
    assert read_devices(STRESS_CASE / "run.sp") == STRESS_DEVICES


def test_library_sections_and_comments_are_skipped(tmp_path):
    (tmp_path / "run.sp").write_text(
        "title line xtitle a b c d sg13_hv_pmos\n"
        ".inc 'parts.lib'\n"
        "x1 n1 n2\n+ gnd n4 sg13_hv_pmos $ w=1u\n"
        "* x2 a b c d sg13_hv_nmos\n"
        "X3 N1 N2 N3 N4 SG13_HV_NMOS ; tail\n"
    )
    (tmp_path / "parts.lib").write_text(".lib typical\nxg a b c d sg13_hv_nmos\n.endl typical\n")
    assert read_devices(tmp_path / "run.sp") == [
        device("x1", "sg13_hv_pmos", "n1", "n2", "0", "n4"),
        device("x3", "sg13_hv_nmos", "n1", "n2", "n3", "n4"),
    ]


def test_subcircuit_parameters_are_worked_out(tmp_path):
    (tmp_path / "run.sp").write_text(
        "title\n"
        ".subckt part d g s w=2u\n"
        ".param side={w*0.34u}\n"
        "xm d g s s sg13_hv_pmos w={w} ad={side+0.17p} l=0.45u\n"
        ".ends part\n"
        "x1 a b c part w=0.6u\n"
        "x2 a b c part\n"
        "x3 a b c d sg13_hv_nmos w={vdd*2u}\n"
    )
    first, second, third = read_devices(tmp_path / "run.sp")
    assert float(first.params["w"]) == pytest.approx(0.6e-6)
    assert float(first.params["ad"]) == pytest.approx(0.6e-6 * 0.34e-6 + 0.17e-12)
    assert float(second.params["ad"]) == pytest.approx(2e-6 * 0.34e-6 + 0.17e-12)
    assert float(first.params["l"]) == pytest.approx(0.45e-6)
    assert third.params["w"] == "{vdd*2u}"


@pytest.mark.parametrize(
    "text, message",
    [
        ("t\n.include none.spice\n", "none.spice not found"),
        ("t\n.subckt cell a b\nx1 a b c d sg13_hv_pmos\n.ends\nxc n1 cell\n", "has 2"),
        ("t\nx1 a b c sg13_hv_nmos\n", "needs 4 nodes"),
        ("t\n.subckt cell a b\n", "no .ends"),
        ("t\n+ w=1u\n", "continuation"),
        ("t\nx1 a b c d sg13_hv_nmoss\n", "x1 instantiates sg13_hv_nmoss"),
    ],
)
def test_bad_netlist_fails(tmp_path, text, message):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_devices(tmp_path / "run.sp")


def test_kit_parts_and_xspice_gates_need_no_definition():
    devices = read_devices(CASES / "netlist" / "kit_parts.sp")
    assert [device.name for device in devices] == ["x1.xp", "x1.xn"]


def test_undefined_subcircuit_fails():
    with pytest.raises(MeasureError, match="x1.xbuf instantiates level_shifter, which is neither defined"):
        read_devices(CASES / "netlist" / "undefined.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read netlist"):
        read_devices(tmp_path / "run.sp")


# figures

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return measure(run_folder(tmp_path_factory.mktemp("noload"), no_load_run())).values()


def test_pumping_output(figures):
    assert figures["vout_v"] == pytest.approx(3.0 - 0.03 / 1.5, rel=1e-9)
    assert figures["vout_ratio"] == pytest.approx((3.0 - 0.03 / 1.5) / VDD, rel=1e-9)


def test_discharge(figures):
    assert figures["discharge_us"] == pytest.approx(TAU * math.log(3.0 / 0.2), rel=1e-5)
    assert figures["peak_discharge_ma"] == pytest.approx(1.5, rel=1e-9)


def test_vout_when_en_returns(figures):
    assert figures["vout_at_return_v"] == pytest.approx(3.0 * math.exp(-(EN_RETURN - EN_FALL) / TAU), rel=1e-5)


def test_vout_is_taken_where_en_rises(tmp_path):
    # en is high from 3.7 to 3.85 us while vout climbs 1 V/us from t_return
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors["v(en)"] = enable(time, 0.35, 2.0, 3.7, 3.85)
    vectors["v(vout)"] = np.where(time > 3.5, time - 3.5, vectors["v(vout)"])
    figures = measure(run_folder(tmp_path, vectors)).values()
    assert figures["vout_at_return_v"] == pytest.approx(3.705 - 3.5, rel=1e-9)


def test_slow_discharge_that_ends_before_the_return(tmp_path):
    figures = measure(run_folder(tmp_path, no_load_run(tau=0.5))).values()
    assert figures["discharge_us"] == pytest.approx(0.5 * math.log(3.0 / 0.2), rel=1e-5)


@pytest.mark.parametrize(
    "gate1_dip, gate2_peak, pumping, discharge, worst",
    [
        (1.7, 2.9, 3.5, 3.3, "|vgd| of xdut.xs1.xn"),
        (1.3, 3.2, 3.1, 3.6, "|vgs| of xdut.xs2.xn"),
    ],
)
def test_stress_picks_the_worst_device(tmp_path, gate1_dip, gate2_peak, pumping, discharge, worst):
    report = measure(run_folder(tmp_path, no_load_run(gate1_dip, gate2_peak)))
    figures = report.values()
    assert figures["stress_pumping_v"] == pytest.approx(pumping, rel=1e-9)
    assert figures["stress_discharge_v"] == pytest.approx(discharge, rel=1e-9)
    assert figures["stress_v"] == pytest.approx(max(pumping, discharge), rel=1e-9)
    assert worst in report.notes[0]


def pulsed(folder, node, start, width, height):
    # the plain record with a triangular pulse on one node
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors[node] = vectors[node] + triangle(time, start, start + width, height)
    return measure(run_folder(folder, vectors))


@pytest.mark.parametrize(
    "start, discharge, returned",
    [
        (3.55, 3.3, 3.8),
        (3.35, 3.8, VDD),
    ],
)
def test_stress_either_side_of_the_return(tmp_path, start, discharge, returned):
    # a 3.8 V gate pulse on xdut.xs2.xn just after or just before t_return. without it
    # the return window holds vdd as |vgd| of xdut.xs1.xp, with en still low at t_return
    report = pulsed(tmp_path, "v(xdut.xs2.gate)", start, 0.1, 3.4)
    figures = report.values()
    assert figures["stress_discharge_v"] == pytest.approx(discharge, rel=1e-9)
    assert figures["stress_return_v"] == pytest.approx(returned, rel=1e-9)
    assert figures["stress_pumping_v"] == pytest.approx(3.5, rel=1e-9)
    assert figures["stress_v"] == pytest.approx(3.8, rel=1e-9)
    worst = "stress_v: 3.8 V as |vgs| of xdut.xs2.xn (sg13_hv_nmos, g = xdut.xs2.gate, s = 0)"
    assert report.notes[0] == f"{worst} at t = {(start + 0.05) * US:.6g} s"


@pytest.mark.parametrize("start, startup, pumping", [(0.31, 3.8, 3.5), (0.52, 3.0, 3.8)])
def test_stress_in_start_up(tmp_path, start, startup, pumping):
    # a 2 V dip on the gate of xdut.xs1.xn, between t_ramp and t_en or just after t_meas.
    # without it the start-up window holds vout as |vds| of xdut.xs2.xn
    report = pulsed(tmp_path, "v(xdut.xs1.gate)", start, 0.03, -2.0)
    figures = report.values()
    assert figures["stress_startup_v"] == pytest.approx(startup, rel=1e-9)
    assert figures["stress_pumping_v"] == pytest.approx(pumping, rel=1e-9)
    assert figures["stress_discharge_v"] == pytest.approx(3.3, rel=1e-9)
    assert figures["stress_v"] == pytest.approx(3.8, rel=1e-9)
    assert any(note.startswith(f"stress_startup_v: {startup:.6g} V as ") for note in report.notes)


def well_folder(folder, vectors):
    run_folder(folder, vectors)
    with open(folder / "run.sp", "r+") as deck:
        text = deck.read().replace(".control", "xwell vdd 0 vdd well sg13_hv_pmos w=1u l=0.45u\n.control")
        deck.seek(0)
        deck.write(text)
    return folder


def test_gate_to_bulk_is_its_own_figure(tmp_path):
    # the well of xwell sits 4.2 V above its gate while its other pairs stay at 1.2 V
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors["v(well)"] = 1.2 + triangle(time, 1.3, 1.5, 3.0)
    report = measure(well_folder(tmp_path, vectors))
    figures = report.values()
    assert figures["stress_gb_v"] == pytest.approx(4.2, rel=1e-9)
    assert figures["stress_pumping_v"] == pytest.approx(3.5, rel=1e-9)
    assert any(note.startswith("stress_gb_v: 4.2 V as |vgb| of xwell") for note in report.notes)


@pytest.mark.parametrize("startup, returned", [(4.0, 3.0), (3.0, 4.0)])
def test_gate_to_bulk_in_start_up_and_after_the_return(tmp_path, startup, returned):
    # well pulses between t_ramp and t_en and after t_return. without them the start-up
    # window holds vout at t_en (3 V * 0.35 / 0.4) as |vgb| of xdut.xs2.xp, and the return
    # window holds en as |vgb| of xclamp
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors["v(well)"] = VDD + triangle(time, 0.31, 0.34, startup - VDD) + triangle(time, 3.6, 3.8, returned - VDD)
    report = measure(well_folder(tmp_path, vectors))
    figures = report.values()
    assert figures["stress_gb_startup_v"] == pytest.approx(startup, rel=1e-9)
    assert figures["stress_gb_return_v"] == pytest.approx(returned, rel=1e-9)
    assert figures["stress_gb_v"] == pytest.approx(4.0, rel=1e-9)
    instant = 0.325 if startup > returned else 3.7
    assert any(note == f"stress_gb_v: 4 V as |vgb| of xwell (sg13_hv_pmos, g = 0, b = well) at t = {instant * US:.6g} s"
               for note in report.notes)


def test_gate_to_bulk_of_the_plain_record(figures):
    assert figures["stress_gb_startup_v"] == pytest.approx(3.0 * 0.35 / 0.4, rel=1e-9)
    assert figures["stress_gb_return_v"] == pytest.approx(VDD, rel=1e-9)


def junction_folder(folder, drain, source, well):
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors["v(nd)"] = triangle(time, 1.0, 1.2, drain) + triangle(time, 0.1, 0.3, 9.0)
    vectors["v(ns)"] = triangle(time, 2.5, 2.7, source)
    vectors["v(pw)"] = triangle(time, 1.6, 1.8, well)
    (folder / "run.sp").write_text(
        "junction case\n"
        ".temp 27\n"
        + STAND_IN +
        "xn nd 0 0 0 sg13_hv_nmos w=1u l=0.45u\n"
        "xs 0 0 ns 0 sg13_hv_nmos w=1u l=0.45u\n"
        "xp 0 0 0 pw sg13_hv_pmos w=1u l=0.45u\n"
        "xlv nd 0 ns 0 sg13_lv_nmos w=1u l=0.13u\n"
        "xc nd ns cap_cmim w=10u l=10u\n"
    )
    write_raw(folder / "no_load.raw", vectors)
    (folder / "no_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in PARAMS.items()))
    return folder


@pytest.mark.parametrize(
    "drain, source, well, junction, where",
    [
        (7.0, 5.0, 6.0, 7.0, "d of xn"),
        (5.0, 7.5, 6.0, 7.5, "s of xs"),
        (5.0, 6.0, 8.0, 8.0, "b of xp"),
    ],
)
def test_junction_takes_the_worst_terminal(tmp_path, drain, source, well, junction, where):
    # the 9 V drain spike before the supply has settled and the lv device do not count
    report = measure(junction_folder(tmp_path, drain, source, well))
    assert report.values()["junction_v"] == pytest.approx(junction, rel=1e-9)
    assert any(note.startswith(f"junction_v: {junction:.6g} V from {where} ") for note in report.notes)


def test_missing_node_fails(tmp_path):
    vectors = no_load_run()
    del vectors["v(xdut.xs2.gate)"]
    with pytest.raises(MeasureError, match=r"xdut.xs2.gate \(g of xdut.xs2.xn\)"):
        measure(run_folder(tmp_path, vectors))


def test_output_that_never_discharges_fails(tmp_path):
    with pytest.raises(MeasureError, match="never falls below 0.2 V"):
        measure(run_folder(tmp_path, no_load_run(discharged=False)))


@pytest.mark.parametrize("pumped", [2.35, 1.2, 0.0])
def test_output_that_never_pumped_fails(tmp_path, pumped):
    with pytest.raises(MeasureError, match="below 2 vdd"):
        measure(run_folder(tmp_path, no_load_run(pumped=pumped)))


def test_enable_that_never_falls_fails(tmp_path):
    vectors = no_load_run()
    vectors["v(en)"] = np.full_like(vectors["v(en)"], VDD)
    with pytest.raises(MeasureError, match="en does not fall"):
        measure(run_folder(tmp_path, vectors))


def test_enable_that_never_returns_fails(tmp_path):
    vectors = no_load_run()
    vectors["v(en)"] = enable(vectors["time"] / US, 0.35, 2.0)
    with pytest.raises(MeasureError, match="en does not rise through vdd/2 after t_return"):
        measure(run_folder(tmp_path, vectors))


@pytest.mark.parametrize("edges", [(3.0,), (3.0, 3.2, 3.5)])
def test_enable_back_inside_the_discharge_window_fails(tmp_path, edges):
    vectors = no_load_run()
    vectors["v(en)"] = enable(vectors["time"] / US, 0.35, 2.0, *edges)
    with pytest.raises(MeasureError, match="en rises again before t_return"):
        measure(run_folder(tmp_path, vectors))


def test_output_still_high_when_en_returns_fails(tmp_path):
    # with a 0.6 us time constant vout reaches 0.2 V at 3.63 us, after t_return
    last = 3.0 * math.exp(-(3.5 - EN_FALL) / 0.6)
    with pytest.raises(MeasureError, match=rf"never falls below 0.2 V before en returns \(last value {last:.4g} V\)"):
        measure(run_folder(tmp_path, no_load_run(tau=0.6)))


@pytest.mark.parametrize(
    "key, value",
    [("t_ramp", 0.4), ("t_en", 0.5), ("t_return", 1.9), ("t_return", 2.0), ("t_return", 4.0), ("t_stop", 3.4)],
)
def test_times_out_of_order_fail(tmp_path, key, value):
    params = {**PARAMS, key: value * US}
    with pytest.raises(MeasureError, match="not in the order t_ramp, t_en, t_meas, t_off, t_return, t_stop"):
        measure(run_folder(tmp_path, no_load_run(), params))


def test_supply_ramp_may_end_as_en_rises(tmp_path):
    figures = measure(run_folder(tmp_path, no_load_run(), {**PARAMS, "t_ramp": PARAMS["t_en"]})).values()
    assert figures["stress_startup_v"] == pytest.approx(3.0, rel=1e-9)
    assert figures["stress_gb_startup_v"] == pytest.approx(3.0 * 0.35 / 0.4, rel=1e-9)


@pytest.mark.parametrize("key", ["t_ramp", "t_return"])
def test_missing_ramp_or_return_time_fails(tmp_path, key):
    params = {name: value for name, value in PARAMS.items() if name != key}
    with pytest.raises(MeasureError, match=f"no key {key}"):
        measure(run_folder(tmp_path, no_load_run(), params))


def test_missing_deck_in_run_folder_fails(tmp_path):
    run_folder(tmp_path, no_load_run())
    (tmp_path / "run.sp").unlink()
    with pytest.raises(MeasureError, match="run.sp"):
        measure(tmp_path)


def test_module_prints_figures_and_the_worst_device(tmp_path):
    run_folder(tmp_path, no_load_run())
    result = subprocess.run(
        [sys.executable, "-m", "raise_meas.no_load", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == [
        "vout_v", "vout_ratio", "discharge_us", "peak_discharge_ma", "vout_at_return_v",
        "stack_overdrive_v", "path_reverse_fc",
        "stress_v", "stress_startup_v", "stress_pumping_v", "stress_discharge_v", "stress_return_v",
        "stress_gb_v", "stress_gb_startup_v", "stress_gb_return_v", "junction_v",
        "lv_stress_v", "cap_v", "forward_startup_v", "forward_discharge_v", "forward_return_v",
        "substrate_startup_mean_ua", "substrate_startup_pc", "substrate_pumping_mean_ua", "substrate_pumping_pc",
        "substrate_discharge_mean_ua", "substrate_discharge_pc", "substrate_return_mean_ua", "substrate_return_pc",
        "substrate_mean_peak_ua", "substrate_ratio",
    ]
    assert float(lines["stress_v"]) == pytest.approx(3.5, rel=1e-5)
    assert float(lines["junction_v"]) == pytest.approx(3.0, rel=1e-5)
    assert "xdut.xs1.xn" in result.stderr


def test_lv_devices_are_held_to_their_own_pairs(figures):
    # the lv nmos of the second stage holds vout across drain and source
    assert figures["lv_stress_v"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("drain, source", [(7.0, 5.0), (5.0, 7.5)])
def test_capacitor_takes_the_larger_plate_voltage(tmp_path, drain, source):
    report = measure(junction_folder(tmp_path, drain, source, 6.0))
    assert report.values()["cap_v"] == pytest.approx(max(drain, source), rel=1e-9)
    assert any(note.startswith(f"cap_v: {max(drain, source):.6g} V as |plates| of xc") for note in report.notes)


def dipped_junctions(folder, source_dips, well_dips):
    # the junction case with dips (start, stop, depth) on the source of xs and the well of xp
    junction_folder(folder, 7.0, 5.0, 6.0)
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors["v(nd)"] = triangle(time, 1.0, 1.2, 7.0)
    vectors["v(ns)"] = triangle(time, 2.5, 2.7, 5.0)
    vectors["v(pw)"] = triangle(time, 1.6, 1.8, 6.0)
    for node, dips in (("v(ns)", source_dips), ("v(pw)", well_dips)):
        for start, stop, depth in dips:
            vectors[node] = vectors[node] + triangle(time, start, stop, -depth)
    write_raw(folder / "no_load.raw", vectors)
    return folder


@pytest.mark.parametrize("source_dip, well_dip", [(0.6, 0.7), (0.7, 0.6)])
def test_forward_bias_in_start_up_and_discharge(tmp_path, source_dip, well_dip):
    report = measure(dipped_junctions(tmp_path, [(0.38, 0.46, source_dip)], [(3.0, 3.2, well_dip)]))
    figures = report.values()
    assert figures["forward_startup_v"] == pytest.approx(source_dip, rel=1e-9)
    assert figures["forward_discharge_v"] == pytest.approx(well_dip, rel=1e-9)
    assert any(note.startswith(f"forward_startup_v: {source_dip:.6g} V forward from substrate to s = ns")
               for note in report.notes)
    # the drain of xp sits on the substrate potential too, so either junction may be named
    assert any(re.match(rf"forward_discharge_v: {well_dip:.6g} V forward from .* to b = pw of xp ", note)
               for note in report.notes)


@pytest.mark.parametrize("discharge_dip, return_dip", [(0.6, 0.7), (0.7, 0.6)])
def test_forward_bias_after_the_return(tmp_path, discharge_dip, return_dip):
    wells = [(3.3, 3.45, discharge_dip), (3.55, 3.7, return_dip)]
    figures = measure(dipped_junctions(tmp_path, [], wells)).values()
    assert figures["forward_discharge_v"] == pytest.approx(discharge_dip, rel=1e-9)
    assert figures["forward_return_v"] == pytest.approx(return_dip, rel=1e-9)
    assert figures["forward_startup_v"] == 0.0


def test_deck_without_capacitors_fails(tmp_path):
    junction_folder(tmp_path, 7.0, 5.0, 6.0)
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("xc nd ns cap_cmim w=10u l=10u\n", ""))
    with pytest.raises(MeasureError, match="no cap_cmim"):
        measure(tmp_path)


# substrate current

def largest_source_bias(vectors):
    time = vectors["time"] / US
    return float(np.max((VDD - vectors["v(xdut.mid)"])[time >= 0.3]))


def test_substrate_current(figures):
    ratio = junction_ratio(27.0, largest_source_bias(no_load_run()), 3.4, 21.4)
    scale = 1 + ratio
    assert figures["substrate_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert figures["substrate_startup_mean_ua"] == pytest.approx(1.0 * scale, rel=1e-3)
    # the dense samples around 1 us leave a few nA of the junction's displacement current
    assert figures["substrate_pumping_mean_ua"] == pytest.approx(0.2 * scale, rel=1e-2)
    assert figures["substrate_discharge_mean_ua"] == pytest.approx(3.2 * scale, rel=1e-3)
    assert figures["substrate_return_mean_ua"] == pytest.approx(0.2 * scale, rel=1e-3)
    assert figures["substrate_mean_peak_ua"] == figures["substrate_discharge_mean_ua"]
    # the steps at 0.35 and 0.45 us each fall over one 1 ns sample
    startup = 1.0 * 0.1 + 0.2 * 0.05 + 1.0 * 0.0005 + 0.8 * 0.0005
    assert figures["substrate_startup_pc"] == pytest.approx(startup * scale, rel=1e-3)
    assert figures["substrate_pumping_pc"] == pytest.approx(0.3 * scale, rel=1e-3)
    discharge = 0.2 * 1.5 + 3.0 * 0.1 + 2 * 3.0 * 0.0005
    assert figures["substrate_discharge_pc"] == pytest.approx(discharge * scale, rel=1e-3)
    assert figures["substrate_return_pc"] == pytest.approx(0.2 * 0.5 * scale, rel=1e-3)


def test_substrate_peak_in_start_up(tmp_path):
    vectors = no_load_run(startup_current=5e-6)
    figures = measure(run_folder(tmp_path, vectors)).values()
    scale = 1 + junction_ratio(27.0, largest_source_bias(vectors), 3.4, 21.4)
    assert figures["substrate_mean_peak_ua"] == pytest.approx(5.0 * scale, rel=1e-3)


def test_substrate_peak_after_the_return(tmp_path):
    vectors = no_load_run()
    time = vectors["time"] / US
    vectors["isub"] = vectors["isub"] + np.where((time >= 3.7) & (time <= 3.8), 5e-6, 0.0)
    figures = measure(run_folder(tmp_path, vectors)).values()
    scale = 1 + junction_ratio(27.0, largest_source_bias(vectors), 3.4, 21.4)
    assert figures["substrate_return_mean_ua"] == pytest.approx(5.2 * scale, rel=1e-3)
    assert figures["substrate_discharge_mean_ua"] == pytest.approx(3.2 * scale, rel=1e-3)
    assert figures["substrate_mean_peak_ua"] == figures["substrate_return_mean_ua"]
    charge = 0.2 * 0.5 + 5.0 * 0.1 + 2 * 5.0 * 0.0005
    assert figures["substrate_return_pc"] == pytest.approx(charge * scale, rel=1e-3)


def test_stand_in_on_the_wrong_collector_fails(tmp_path):
    run_folder(tmp_path, no_load_run())
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("xqs sub nw", "xqs 0 nw"))
    with pytest.raises(MeasureError, match="stand-in xqs is on 0, not on sub"):
        measure(tmp_path)


@pytest.mark.parametrize("name, message", [("isub", "no vector isub"), ("v(nw)", "base of xqs")])
def test_missing_substrate_vector_fails(tmp_path, name, message):
    vectors = no_load_run()
    del vectors[name]
    with pytest.raises(MeasureError, match=message):
        measure(run_folder(tmp_path, vectors))


# discharge paths and the stack's overdrive

def test_overdrive_at_the_discharged_instant(figures):
    assert figures["stack_overdrive_v"] == pytest.approx(0.5 - 0.1 * DISCHARGED_AT, rel=1e-6)


@pytest.mark.parametrize("xn4, worst", [(0.4, "xn5"), (0.1, "xn4")])
def test_overdrive_picks_the_smallest_cascode(tmp_path, xn4, worst):
    vectors = no_load_run()
    vectors["vgt_xn4"] = np.full_like(vectors["vgt_xn4"], xn4)
    report = measure(run_folder(tmp_path, vectors))
    assert report.values()["stack_overdrive_v"] == pytest.approx(min(xn4, 0.5 - 0.1 * DISCHARGED_AT), rel=1e-6)
    assert any(note.startswith("stack_overdrive_v: ") and f" of {worst} at " in note for note in report.notes)


def reverse_run(a4_peak, b3_peak):
    # xpa4 conducts at 0.7 and 1.6 us, and only the second pulse runs from
    # vout back to a4. xpb3 conducts backwards once, at 1.1 us
    vectors = no_load_run()
    time = vectors["time"] / US
    vout = vectors["v(vout)"]
    backward = (time > 1.45) & (time < 1.75)
    vectors["v(xdut.a4)"] = np.where(backward, vout - 0.3, vout + 0.3)
    vectors["i(ipath_xpa4)"] = triangle(time, 1.5, 1.7, a4_peak) + triangle(time, 0.6, 0.8, 5e-6)
    vectors["v(xdut.b3)"] = np.where((time > 0.9) & (time < 1.3), vectors["v(xdut.b4)"] - 0.2, vectors["v(xdut.b3)"])
    vectors["i(ipath_xpb3)"] = triangle(time, 1.0, 1.2, b3_peak)
    return vectors


def test_reverse_charge_a_cycle(tmp_path):
    report = measure(run_folder(tmp_path, reverse_run(3e-6, 0.0)))
    # 0.1 us of a 3 uA triangle over 30 cycles of 50 ns
    assert report.values()["path_reverse_fc"] == pytest.approx(1e15 * 3e-6 * 0.1e-6 / 30, rel=1e-9)


@pytest.mark.parametrize("a4_peak, b3_peak, worst", [(3e-6, 1e-6, "xpa4 from vout to xdut.a4"),
                                                     (1e-6, 3e-6, "xpb3 from xdut.b4 to xdut.b3")])
def test_reverse_charge_picks_the_worst_path(tmp_path, a4_peak, b3_peak, worst):
    report = measure(run_folder(tmp_path, reverse_run(a4_peak, b3_peak)))
    assert report.values()["path_reverse_fc"] == pytest.approx(1e15 * 3e-6 * 0.1e-6 / 30, rel=1e-9)
    assert any(note.startswith("path_reverse_fc: ") and worst in note for note in report.notes)


def test_forward_conduction_is_not_reverse(figures, tmp_path):
    assert figures["path_reverse_fc"] == 0.0
    report = measure(run_folder(tmp_path, reverse_run(0.0, 0.0)))
    assert report.values()["path_reverse_fc"] == 0.0


@pytest.mark.parametrize("vector, message", [("i(ipath_xpb3)", "no vector ipath_xpb3"),
                                             ("vgt_xn4", "no vector vgt_xn4"),
                                             ("v(xdut.a3)", "no vector xdut.a3")])
def test_missing_path_or_cascode_vector_fails(tmp_path, vector, message):
    vectors = no_load_run()
    del vectors[vector]
    with pytest.raises(MeasureError, match=message):
        measure(run_folder(tmp_path, vectors))


def test_bulk_without_a_vector_fails(tmp_path):
    junction_folder(tmp_path, 7.0, 5.0, 6.0)
    vectors = no_load_run()
    vectors["v(nd)"] = np.zeros_like(vectors["v(vdd)"])
    vectors["v(ns)"] = np.zeros_like(vectors["v(vdd)"])
    write_raw(tmp_path / "no_load.raw", vectors)
    with pytest.raises(MeasureError, match=r"no vector for node pw \(b of xp\)"):
        measure(tmp_path)


def test_garbled_overdrive_fails(tmp_path):
    vectors = no_load_run()
    vectors["vgt_xn5"] = np.where(vectors["time"] > 2.5 * US, np.nan, vectors["vgt_xn5"])
    with pytest.raises(MeasureError, match="vgt_xn5 holds a non-finite value"):
        measure(run_folder(tmp_path, vectors))


@pytest.mark.parametrize("clock, message", [(None, "no key t_clock"), (0.0, "t_clock = 0 is not positive")])
def test_missing_or_bad_clock_period_fails(tmp_path, clock, message):
    params = {key: value for key, value in PARAMS.items() if key != "t_clock"}
    if clock is not None:
        params["t_clock"] = clock
    with pytest.raises(MeasureError, match=message):
        measure(run_folder(tmp_path, no_load_run(), params))
