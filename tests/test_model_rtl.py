import re
import subprocess
from pathlib import Path

from raise_meas.tools import tool

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "rtl"
TALLY = ROOT / "benches" / "logic"
CLOSING = re.compile(r"^(\w+): (\d+) passed, (\d+) failed$", re.M)


def test_model_pumps_on_edges_only(tmp_path):
    image = tmp_path / "tb_model.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(TALLY), "-o", str(image),
                               str(BENCHES / "tb_model.sv"), str(ROOT / "model" / "raise_model.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    print(result.stdout)
    counts = CLOSING.findall(result.stdout)
    assert counts, "tb_model printed no closing line"
    _, passed, failed = counts[-1]
    assert result.returncode == 0 and int(failed) == 0 and int(passed) > 0


def test_model_refuses_an_unknown_corner(tmp_path):
    image = tmp_path / "model.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-P", 'raise_model.CORNER="nokit"', "-s", "raise_model",
                               "-o", str(image), str(ROOT / "model" / "raise_model.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no parameter set for corner 'nokit'" in result.stdout + result.stderr
