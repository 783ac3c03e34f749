import math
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

ROOT = Path(__file__).resolve().parents[1]
STRESS_CASE = Path(__file__).resolve().parent / "cases" / "stress"
US = 1e-6
VDD = 1.2
TAU = 0.2
EN_FALL = 2.005
PARAMS = {"vdd": VDD, "t_meas": 0.5 * US, "t_off": 2.0 * US, "t_stop": 4.0 * US}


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


def no_load_run(gate1_dip=1.7, gate2_peak=2.9, discharged=True):
    time = np.sort(np.concatenate([np.arange(0, 4001) * 1e-3, 0.9 + np.arange(1, 4000) * 1e-4]))
    time = np.unique(np.round(time, 9))
    decay = np.exp(-np.maximum(time - EN_FALL, 0.0) / TAU)
    floor = 0.0 if discharged else 0.5
    vout = np.interp(time, [0.0, 0.4], [0.0, 3.0]) + triangle(time, 1.0, 1.2, -0.3)
    vout = np.where(time < EN_FALL, vout, floor + (3.0 - floor) * decay)
    return {
        "time": time * US,
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, -1e-4),
        "v(en)": np.interp(time, [2.0, 2.01], [VDD, 0.0]),
        "v(vout)": vout,
        "i(idis)": triangle(time, 2.05, 2.15, 1.5e-3) + triangle(time, 0.95, 1.05, 4e-3),
        "v(xdut.mid)": 2.0 * decay,
        "v(xdut.xs1.gate)": 0.2 + triangle(time, 1.5, 1.6, -gate1_dip) + triangle(time, 0.2, 0.3, -5.0),
        "v(xdut.xs2.gate)": 0.4 + triangle(time, 2.5, 2.6, gate2_peak),
    }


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


@pytest.mark.parametrize(
    "text, message",
    [
        ("t\n.include none.spice\n", "none.spice not found"),
        ("t\n.subckt cell a b\nx1 a b c d sg13_hv_pmos\n.ends\nxc n1 cell\n", "has 2"),
        ("t\nx1 a b c sg13_hv_nmos\n", "needs 4 nodes"),
        ("t\n.subckt cell a b\n", "no .ends"),
        ("t\n+ w=1u\n", "continuation"),
    ],
)
def test_bad_netlist_fails(tmp_path, text, message):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_devices(tmp_path / "run.sp")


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


def test_missing_node_fails(tmp_path):
    vectors = no_load_run()
    del vectors["v(xdut.xs2.gate)"]
    with pytest.raises(MeasureError, match=r"xdut.xs2.gate \(g of xdut.xs2.xn\)"):
        measure(run_folder(tmp_path, vectors))


def test_output_that_never_discharges_fails(tmp_path):
    with pytest.raises(MeasureError, match="never falls below 0.2 V"):
        measure(run_folder(tmp_path, no_load_run(discharged=False)))


def test_enable_that_never_falls_fails(tmp_path):
    vectors = no_load_run()
    vectors["v(en)"] = np.full_like(vectors["v(en)"], VDD)
    with pytest.raises(MeasureError, match="en does not fall"):
        measure(run_folder(tmp_path, vectors))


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
        "vout_v", "vout_ratio", "discharge_us", "peak_discharge_ma",
        "stress_v", "stress_pumping_v", "stress_discharge_v",
    ]
    assert float(lines["stress_v"]) == pytest.approx(3.5, rel=1e-5)
    assert "xdut.xs1.xn" in result.stderr
