import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.bench import main
from raise_meas.parfile import read_par
from raise_meas.rawfile import bare_name, read_raw, write_raw
from raise_meas.waveform import Window, crossings, split_integral, value_at

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# ngspice output

@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    # the deck runs in a scratch folder, so no waveform file is kept in the tree
    folder = tmp_path_factory.mktemp("pulse")
    deck = CASES / "ngspice" / "pulse.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def test_real_ngspice_binary_raw(pulse_run):
    waves = read_raw(pulse_run / "pulse.raw")
    assert waves.names() == ["idd", "vdd", "xdut.xcore.n"]
    assert np.ptp(np.diff(waves.time)) > 0
    window = Window(waves.time, 0, 20e-9)
    assert window.mean(waves["vdd"]) == pytest.approx(0.6, rel=1e-9)
    assert window.mean(waves["idd"]) == pytest.approx(0.3e-3, rel=1e-9)
    assert window.mean(waves["xdut.xcore.n"]) == pytest.approx(0.3, rel=1e-9)
    times, rising = window.crossings(waves["vdd"], 0.5)
    assert times == pytest.approx([1.5e-9, 7.5e-9, 11.5e-9, 17.5e-9], rel=1e-9)
    assert list(rising) == [True, False, True, False]


def test_real_ngspice_par(pulse_run):
    params = read_par(pulse_run / "pulse.par")
    assert params["t_meas"] == 0
    assert params["t_stop"] == 20e-9


# raw files

def test_bare_names():
    assert bare_name("V(XDUT.XCORE.A1)") == "xdut.xcore.a1"
    assert bare_name("i(idd)") == "idd"
    assert bare_name("vout") == "vout"
    assert bare_name("vdd#branch") == "vdd#branch"


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.array([0.0, 1e-9, 3e-9, 7e-9])
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "v(vout)": time * 2, "i(idd)": -time, "xdut.a1": time + 1}, binary=binary)
    waves = read_raw(path)
    assert waves.time == pytest.approx(time)
    assert waves["vout"] == pytest.approx(time * 2)
    assert waves["idd"] == pytest.approx(-time)
    assert waves["xdut.a1"] == pytest.approx(time + 1)


def test_node_voltage_wins_over_source_current(tmp_path):
    time = np.array([0.0, 1.0, 2.0])
    path = tmp_path / "all.raw"
    write_raw(path, {"time": time, "v(vdd)": [1.2] * 3, "i(vdd)": [-1e-3] * 3})
    waves = read_raw(path)
    assert waves["vdd"] == pytest.approx([1.2] * 3)
    assert waves["i(vdd)"] == pytest.approx([-1e-3] * 3)


def test_ambiguous_vector_fails(tmp_path):
    time = np.array([0.0, 1.0, 2.0])
    path = tmp_path / "twice.raw"
    write_raw(path, {"time": time, "vout": [1.0] * 3, "v(vout)": [2.0] * 3})
    with pytest.raises(MeasureError, match="more than once"):
        read_raw(path)["vout"]


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": [0.0, 1.0], "vout": [0.0, 1.0]})
    with pytest.raises(MeasureError, match="no vector vg2"):
        read_raw(path)["vg2"]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read raw file"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": np.arange(10.0), "vout": np.ones(10)}, binary=binary)
    path.write_bytes(path.read_bytes()[:-30])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_header_without_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(MeasureError, match="header ends"):
        read_raw(path)


def test_extra_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": np.arange(4.0), "vout": np.ones(4)})
    path.write_bytes(path.read_bytes() + b"\0" * 16)
    with pytest.raises(MeasureError, match="beyond"):
        read_raw(path)


@pytest.mark.parametrize("time", [[0.0, 2.0, 2.0, 3.0], [0.0, 2.0, 1.0, 3.0], [0.0]])
def test_bad_time_fails(tmp_path, time):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "vout": np.ones(len(time))})
    with pytest.raises(MeasureError, match="time"):
        read_raw(path)


def test_non_finite_vector_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": [0.0, 1.0, 2.0], "vout": [1.0, np.nan, 1.0]})
    with pytest.raises(MeasureError, match="non-finite"):
        read_raw(path)["vout"]


# parameter files

def test_par_values(tmp_path):
    path = tmp_path / "run.par"
    path.write_text("t_en 2E-07\n\nvdd 1.2\nvdd 1.2\n")
    params = read_par(path)
    assert params["t_en"] == 2e-7
    assert params["vdd"] == 1.2
    with pytest.raises(MeasureError, match="no key t_stop"):
        params["t_stop"]


@pytest.mark.parametrize(
    "text, message",
    [
        ("t_en 2E-07 s\n", "expected 'name value'"),
        ("t_en\n", "expected 'name value'"),
        ("t_en two\n", "not a number"),
        ("t_en nan\n", "not a number"),
        ("vdd 1.2\nvdd 1.3\n", "twice"),
    ],
)
def test_garbled_par_fails(tmp_path, text, message):
    path = tmp_path / "run.par"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_par(path)


def test_non_positive_par_fails(tmp_path):
    path = tmp_path / "run.par"
    path.write_text("vdd 0\n")
    with pytest.raises(MeasureError, match="not positive"):
        read_par(path).positive("vdd")


def test_missing_par_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read parameter file"):
        read_par(tmp_path / "none.par")


# waveform arithmetic

def test_mean_is_time_weighted():
    # crowded samples on the high part would pull a plain average up
    time = np.concatenate(([0.0, 1.0], np.linspace(1.001, 1.1, 100), [2.0]))
    values = np.where(time > 1.0, 1.0, 0.0)
    window = Window(time, 0.0, 2.0)
    assert window.mean(values) == pytest.approx((0.001 / 2 + 0.999) / 2)
    assert window.integral(values) == pytest.approx(0.9995)


def test_window_interpolates_its_ends():
    time = np.array([0.0, 1.0])
    ramp = np.array([0.0, 1.0])
    window = Window(time, 0.25, 0.75)
    assert window.mean(ramp) == pytest.approx(0.5)
    assert window.minimum(ramp) == pytest.approx(0.25)
    assert window.maximum(ramp) == pytest.approx(0.75)
    assert window.peak_to_peak(ramp) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 0.5), (0.5, 1.5), (0.6, 0.4)])
def test_window_outside_simulation_fails(start, stop):
    with pytest.raises(MeasureError, match="window"):
        Window(np.array([0.0, 1.0]), start, stop)


def test_value_outside_simulation_fails():
    with pytest.raises(MeasureError, match="outside"):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 1.5)


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.0])
    times, rising = crossings(time, values, 0.25)
    assert times == pytest.approx([0.25, 2.5])
    assert list(rising) == [True, False]


def test_segments_keep_full_spans_only():
    # low from 1 to 3 and from 5 to 7, window ends at 6
    time = np.array([0.0, 1.0, 1.0 + 1e-3, 3.0, 3.0 + 1e-3, 5.0, 5.0 + 1e-3, 7.0, 7.0 + 1e-3, 8.0])
    line = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    window = Window(time, 0.5, 6.0)
    lows = window.segments(line, 0.5, "fall")
    assert lows == [pytest.approx((1.0005, 3.0005))]
    highs = window.segments(line, 0.5, "rise")
    assert highs == [pytest.approx((3.0005, 5.0005))]


def test_first_reach():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    window = Window(time, 1.6, 3.0)
    assert window.first_reach(values, 1.0, "rise") == pytest.approx(2.5)
    assert window.first_reach(values, 1.0, "fall") == pytest.approx(1.6)
    assert Window(time, 0.8, 3.0).first_reach(values, 1.0, "fall") == pytest.approx(1.5)
    assert window.first_reach(values, 3.0, "rise") is None


def test_slope_of_a_line_is_exact():
    time = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    window = Window(time, 0.05, 0.9)
    assert window.slope(3.0 - 2.0 * time) == pytest.approx(-2.0, rel=1e-12)


def test_slope_is_time_weighted():
    # a symmetric vee has no slope, however its samples are crowded
    time = np.concatenate(([0.0], np.linspace(0.5, 1.0, 200)))
    values = np.abs(time - 0.5)
    assert Window(time, 0.0, 1.0).slope(values) == pytest.approx(0.0, abs=1e-12)
    assert Window(time, 0.5, 1.0).slope(values) == pytest.approx(1.0, rel=1e-12)


def test_time_of_minimum():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([2.0, -1.0, 0.0, -3.0])
    assert Window(time, 0.0, 2.2).time_of_minimum(values) == pytest.approx(1.0)
    assert Window(time, 0.0, 2.5).time_of_minimum(values) == pytest.approx(2.5)
    assert Window(time, 0.0, 3.0).time_of_minimum(values) == pytest.approx(3.0)


def test_split_integral_is_exact():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([3.0, -1.0, -1.0])
    forward, reverse = split_integral(time, values)
    assert forward == pytest.approx(3.0 * 0.75 / 2)
    assert reverse == pytest.approx(1.0 * 0.25 / 2 + 1.0)


# entry point

def test_main_prints_figures(capsys, tmp_path):
    from raise_meas.bench import Report

    def measure(folder):
        report = Report()
        report.figure("vout_v", 3.456789012)
        report.note("checked")
        return report

    assert main("demo", measure, [str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.out == "vout_v = 3.45679\n"
    assert "checked" in captured.err


def test_main_turns_errors_into_exit_2(capsys, tmp_path):
    def measure(folder):
        raise MeasureError("no vector vout")

    assert main("demo", measure, [str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "demo: error: no vector vout" in captured.err


def test_module_without_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "raise_meas.hold_load"],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_module_with_empty_run_folder_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "raise_meas.fast_load"],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 2
    assert result.stdout == ""
    assert "fast_load.raw" in result.stderr
