import shutil
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import datasheet_plots  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from raise_meas.rawfile import write_raw  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"
RUN = "clean-clone run of plot case"


def bench_run(folder, bench, corner, vectors, parameters):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    write_raw(path / f"{bench}.raw", vectors)
    (path / f"{bench}.par").write_text("".join(f"{key} {value:g}\n" for key, value in parameters.items()))


def plot_case(tmp_path, corners=("tt", "fast")):
    output = tmp_path / "out"
    shutil.copytree(CASES / "good", output)
    (tmp_path / "doc").mkdir()
    time = np.linspace(0.0, 7.5e-6, 751)
    vout = np.where(time < 5e-6, 6.0 * (1 - np.exp(-time / 1e-6)), 0.0)
    en = np.where(time < 5e-6, 1.2, 0.0)
    for corner in corners:
        bench_run(output, "no_load", corner, {"time": time, "vout": vout, "en": en},
                  {"vdd": 1.32 if corner == "fast" else 1.2, "t_off": 5e-6})
    bench_run(output, "fast_load", "tt", {"time": time, "vout": vout, "vg2": 0.4 * vout}, {"vdd": 1.2})
    configuration = datasheet.Configuration(CASES / "sheet.toml", ROOT)
    run = datasheet.Run(RUN, [("sheet", output)])
    arguments = Namespace(load_points="tests/cases/datasheet/load_points.csv")
    return [configuration], run, arguments


def test_plots_name_their_run(tmp_path):
    configurations, run, arguments = plot_case(tmp_path)
    (tmp_path / "tests/cases/datasheet").mkdir(parents=True)
    shutil.copy(CASES / "load_points.csv", tmp_path / "tests/cases/datasheet/load_points.csv")
    text = datasheet_plots.plots_block(configurations, run, datasheet.Absent(False), tmp_path, arguments)
    for name in ("vout_load", "no_load_fast", "startup", "discharge"):
        path = tmp_path / "doc" / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert RUN.encode() in path.read_bytes()
        assert f"({name}.png)" in text
    assert "No-load Vout at 1.32 V" in text
    assert "Crosses are fast_load at tt at other loads, from sweep test case." in text


def test_missing_waveform_fails(tmp_path):
    configurations, run, arguments = plot_case(tmp_path, corners=("tt",))
    arguments.load_points = str(CASES / "load_points.csv")
    with pytest.raises(DatasheetError, match="no no_load.raw at fast"):
        datasheet_plots.plots_block(configurations, run, datasheet.Absent(False), tmp_path, arguments)


def test_missing_waveform_partial_says_absent(tmp_path):
    configurations, run, arguments = plot_case(tmp_path, corners=("tt",))
    arguments.load_points = None
    absent = datasheet.Absent(True)
    text = datasheet_plots.plots_block(configurations, run, absent, tmp_path, arguments)
    assert "The no-load waveform at the fast corner is absent from this run." in text
    assert not (tmp_path / "doc" / "no_load_fast.png").exists()
    assert any("no_load waveform at fast" in what for what in absent.missing)
    assert "The fast-mode load points at tt are absent." in text


def test_missing_load_points_fail(tmp_path):
    configurations, run, arguments = plot_case(tmp_path)
    with pytest.raises(DatasheetError, match="load points"):
        datasheet_plots.plots_block(configurations, run, datasheet.Absent(False), tmp_path, arguments)
