import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import load_points  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = "tests/cases/datasheet"
CASES = ROOT / CASE


def generate(tmp_path, folder, *extra):
    document = tmp_path / "sheet.md"
    shutil.copy(CASES / "sheet.md", document)
    status = datasheet.main([
        "clean-clone run of test case", "--root", str(ROOT),
        "--config", f"{CASE}/sheet.toml", "--folder", f"sheet={CASES / folder}",
        "--document", str(document), "--bursts", f"{CASE}/bursts.csv", "--pending", f"{CASE}/pending",
        "--no-plots", *extra,
    ])
    return status, document.read_text()


def table_row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| `{name}`")]
    assert len(found) == 1, f"row {name} appears {len(found)} times"
    return [cell.strip() for cell in found[0].strip("|").split(" | ")]


def power_row(text, start):
    found = [line for line in text.splitlines() if line.startswith(f"| {start}")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split(" | ")]


# good run

def test_good_run_gives_every_row(tmp_path):
    status, text = generate(tmp_path, "good")
    assert status == 0
    assert "from clean-clone run of test case." in text
    assert "--partial" not in text
    vout = table_row(text, "vout_fast")
    assert vout[2:] == ["at least 3.2 V", "4 V", "3.5 V", "4.5 V", "schematic with the extracted core"]
    power = table_row(text, "power_fast")
    assert power[2:] == ["at most 900 uW", "400 uW", "(381 uW)", "not judged", "schematic with the extracted core"]
    assert table_row(text, "ctrl_fast")[-1] == "schematic"
    assert table_row(text, "logic_bench")[-1] == "RTL and cell netlist in Icarus"
    assert "52.5 % to 53 % over 2 samples" in table_row(text, "efficiency_mismatch")
    assert "Rows listed in `signoff/pending` at generation: `logic_bench`." in text


def test_efficiency_includes_controller(tmp_path):
    _, text = generate(tmp_path, "good")

    # 50 % of 400 uW over 400 + 100 uW; 50 % would leave the controller out
    assert power_row(text, "efficiency, fast mode, 50 uA, with the controller")[1] == "40 %"
    assert power_row(text, "supply power, fast mode, with the controller")[1:] == ["500 uW", "absent", "absent"]
    absent = [line for line in text.splitlines() if line.startswith("Absent from this run:")]
    assert len(absent) == 1 and "ctrl_power.power_fast_uw at slow" in absent[0]


def test_power_rows_say_the_controller_is_left_out(tmp_path):
    _, text = generate(tmp_path, "good")

    # 400 uW of analog blocks and 100 uW of controller at tt
    about = table_row(text, "power_fast")[1]
    assert "without the controller's own power (`ctrl_power.power_fast_uw`)" in about
    assert "500 uW at tt" in about
    assert "400 uW" not in about


def test_efficiency_formula():
    assert datasheet.efficiency_with_controller(50.0, 400.0, 100.0) == pytest.approx(40.0)
    assert datasheet.efficiency_with_controller(53.36, 449.3, 0.0) == pytest.approx(53.36)
    assert datasheet.efficiency_with_controller(60.0, 100.0, 300.0) == pytest.approx(15.0)
    with pytest.raises(DatasheetError):
        datasheet.efficiency_with_controller(50.0, 0.0, 7.0)


def test_model_line():
    # 5 V less 20 kOhm x 50 uA; a swapped sign gives 6 V
    assert datasheet.model_vout(5.0, 20.0, 50.0) == pytest.approx(4.0)
    assert datasheet.model_vout(5.0, 200.0, 5.0) == pytest.approx(4.0)


def test_model_parameters_per_corner(tmp_path):
    _, text = generate(tmp_path, "good")
    assert power_row(text, "open-circuit voltage V_oc, fast mode")[1:] == ["5.6 V", "4.8 V", "6.4 V"]
    assert power_row(text, "output resistance R_o, fast mode")[1:] == ["19.6 kOhm", "26 kOhm", "16 kOhm"]


def test_bursts_table(tmp_path):
    _, text = generate(tmp_path, "good")
    assert "| slow | 3.62 V | 101 uW | model burst record test |" in text


# missing and garbled input

def test_missing_row_fails(tmp_path, capsys):
    status, text = generate(tmp_path, "missing_row")
    assert status == 1
    assert "row sheet:spec:vout_fast at slow is missing" in capsys.readouterr().err
    assert text == (CASES / "sheet.md").read_text()


def test_missing_row_partial_says_absent(tmp_path):
    status, text = generate(tmp_path, "missing_row", "--partial")
    assert status == 0
    assert table_row(text, "vout_fast")[3:6] == ["4 V", "absent", "4.5 V"]
    assert "run with `--partial`" in text


def test_garbled_value_fails(tmp_path, capsys):
    status, _ = generate(tmp_path, "garbled")
    assert status == 1
    assert "'4.S' is not a number" in capsys.readouterr().err


def test_garbled_values_fail(tmp_path):
    cases = {
        "row,where,unit\nvout_fast,tt,V\n": "no column value",
        "row,where,value,unit\nvout_fast,tt,4.0\n": "3 fields",
        "row,where,value,unit\nvout_fast,tt,nan,V\n": "not a finite number",
        "row,where,value,unit\nvout_fast,tt,4.0,V\nvout_fast,tt,4.1,V\n": "given twice",
        "": "empty",
    }
    for content, message in cases.items():
        path = tmp_path / "values.csv"
        path.write_text(content)
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_values(path)


def test_bench_without_corners(tmp_path):
    output = tmp_path / "out"
    shutil.copytree(CASES / "good", output)
    values = output / "spec/values.csv"
    values.write_text(values.read_text().replace("logic_bench,tt,0.0", "logic_bench,all,2.0"))
    status, text = generate(tmp_path, str(output))
    assert status == 0
    assert table_row(text, "logic_bench")[3] == "2"

    values.write_text(values.read_text() + "logic_bench,again,3.0,,schematic\n")
    status, _ = generate(tmp_path, str(output))
    assert status == 1


def test_missing_values_file_fails(tmp_path, capsys):
    status, _ = generate(tmp_path, "no_such_folder")
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_bursts_fails(tmp_path, capsys):
    status, _ = generate(tmp_path, "good", "--bursts", f"{CASE}/no_bursts.csv")
    assert status == 1
    assert "burst record" in capsys.readouterr().err


def test_bursts_need_both_parameter_sets(tmp_path):
    path = tmp_path / "bursts.csv"
    path.write_text("parameters,vout_min_v,power_mean_uw,run\ntt,4.4,120,record\n")
    with pytest.raises(DatasheetError, match="no line for parameters slow"):
        datasheet.read_bursts(path)


def test_missing_block_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no generated block 'plots'"):
        datasheet.replace_blocks((CASES / "sheet.md").read_text(), {"plots": "x", "spec": "y"}, "sheet.md")


def test_run_needs_a_name():
    with pytest.raises(DatasheetError, match="no name"):
        datasheet.Run("  ", [])


# sources

def test_sources():
    configuration = datasheet.Configuration(CASES / "sheet.toml", ROOT)
    rows = {row.name: row for row in configuration.rows}
    assert configuration.source(rows["vout_fast"]) == "schematic with the extracted core"
    assert configuration.source(rows["ctrl_fast"]) == "schematic"
    configuration.kind = "analog"
    assert configuration.source(rows["ctrl_fast"]) == "extracted layout"


def test_unknown_command_bench_fails():
    configuration = datasheet.Configuration(CASES / "sheet.toml", ROOT)
    configuration.benches["noise"] = {"name": "noise", "command": "true"}
    row = configuration.rows[0]
    row.bench = "noise"
    with pytest.raises(DatasheetError, match="no source"):
        configuration.source(row)


def test_rows_follow_the_configuration():
    configuration = datasheet.Configuration(CASES / "sheet.toml", ROOT)
    names = [row.name for row in configuration.rows]
    assert names == ["vout_fast", "power_fast", "efficiency_mismatch", "logic_bench", "ctrl_fast"]


# figures

def test_figure_text():
    assert datasheet.figure_text(449.325, "uW") == "449 uW"
    assert datasheet.figure_text(4.80394) == "4.8"
    assert datasheet.figure_text(0.0) == "0"
    assert datasheet.figure_text(-0.00214, "V") == "-0.00214 V"
    assert datasheet.figure_text(3.0) == "3"


def test_printed_figures_skip_notes():
    figures = datasheet.read_printed(CASES / "good/spec/fast_load/slow")
    assert figures == {"vout_v": 3.5, "power_uw": 381.2, "efficiency_pct": 45.91}


# load points

def test_load_points_read():
    run, points = datasheet.read_load_points(CASES / "load_points.csv")
    assert run == "sweep test case"
    assert points == [("fast", 20.0, 4.4), ("fast", 80.0, 3.8)]


def test_load_points_garbled():
    with pytest.raises(DatasheetError, match="run:"):
        datasheet.read_load_points(CASES / "load_points_no_run.csv")
    with pytest.raises(DatasheetError, match="neither fast nor hold"):
        datasheet.read_load_points(CASES / "load_points_bad_mode.csv")


def test_load_point_sweep(tmp_path):
    points = load_points.load_points(CASES / "sweep")
    assert points == [(pytest.approx(20.0), 4.4), (pytest.approx(80.0), 3.8)]
    path = tmp_path / "points.csv"
    load_points.write_points(path, points, "sweep test case")
    assert datasheet.read_load_points(path) == ("sweep test case", [("fast", 20.0, 4.4), ("fast", 80.0, 3.8)])
    assert path.read_text().startswith("# generated by doc/load_points.py")


def test_load_point_sweep_that_did_not_reach_the_deck():
    with pytest.raises(DatasheetError, match="the deck ran at 5e-05 A, the sweep asked 2e-05 A"):
        load_points.load_points(CASES / "sweep_stuck")


def test_load_point_currents():
    assert load_points.current("20u") == pytest.approx(20e-6)
    assert load_points.current("1.5m") == pytest.approx(1.5e-3)
    with pytest.raises(DatasheetError):
        load_points.current("20x")
