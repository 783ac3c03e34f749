import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "layout"
RULES = ROOT / "layout" / "rules.py"
CORE = ROOT / "build" / "layout" / "raise_core.gds"


def build(case, folder):
    # boxes as "layer/datatype x0 y0 x1 y1", one flat cell
    library = gdstk.Library()
    cell = library.new_cell("case")
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, *numbers = line.split()
        number, datatype = (int(part) for part in layer.split("/"))
        x0, y0, x1, y1 = (float(value) for value in numbers)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = folder / f"{case}.gds"
    library.write_gds(str(path))
    return path


def rules(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def finding(output, rule):
    return next(line for line in output.splitlines() if line.startswith(f"{rule}:"))


def test_clean_geometry_passes(tmp_path):
    code, output = rules(build("clean", tmp_path))
    assert code == 0, output
    assert finding(output, "LU.b").startswith("LU.b: 0.000 um2 of 5.000 um2")
    for rule in ("M1.e", "M2.e", "M5.e", "M5.f", "TM2.bR"):
        assert finding(output, rule).startswith(f"{rule}: 0 gaps")


def test_n_plus_beyond_reach_of_the_tie(tmp_path):
    code, output = rules(build("tie_reach", tmp_path))
    assert code == 1, output
    area = float(finding(output, "LU.b").split()[1])

    # the strip runs from 10 to 30 um, so roughly its last third is out of reach
    assert 4.0 < area < 6.0


@pytest.mark.parametrize("case, rule", [
    ("metal1_wide", "M1.e"),
    ("metal2_wide", "M2.e"),
    ("metal4_ten", "M4.f"),
    ("topmetal2_wide", "TM2.bR"),
])
def test_wide_line_spacing_is_flagged(tmp_path, case, rule):
    code, output = rules(build(case, tmp_path))
    assert code == 1, output
    assert finding(output, rule).startswith(f"{rule}: 1 gaps")


def test_short_run_is_left_to_the_plain_space(tmp_path):
    code, output = rules(build("metal1_short_run", tmp_path))
    assert code == 0, output
    assert finding(output, "M1.e").startswith("M1.e: 0 gaps")


def test_missing_file_fails(tmp_path):
    code, output = rules(tmp_path / "none.gds")
    assert code == 2
    assert "no such file" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, output = rules(path)
    assert code == 2, output


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    for name in ("one", "two"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    code, output = rules(path)
    assert code == 2
    assert "2 top cells" in output


def test_drawn_core():
    assert CORE.is_file(), f"{CORE} is missing: run make build first"
    code, output = rules(CORE)
    assert code == 0, output


def test_drawn_core_wells_sit_inside_substrate_rings():
    assert CORE.is_file(), f"{CORE} is missing: run make build first"
    layout = db.Layout()
    layout.read(str(CORE))
    top = layout.top_cell()

    def region(number, datatype):
        found = db.Region(top.begin_shapes_rec(layout.find_layer(number, datatype)))
        found.merge()
        return found

    wells = region(31, 0)
    ties = (region(1, 0) & region(14, 0)) - wells
    rings = ties.holes()
    assert wells.count() == 14
    assert rings.count() == 2, "one substrate ring around each column of wells"
    assert wells.not_inside(rings).is_empty()
