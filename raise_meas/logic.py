import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError
from .tools import existing, tool

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "raise_ctrl.sv"
MODEL = ROOT / "model" / "raise_model.sv"
NETLIST = ROOT / "build" / "ctrl" / "raise_ctrl.v"
ICARUS_CELLS = ROOT / "build" / "ctrl" / "sg13g2_stdcell_icarus.v"
SYNTHESIS = ROOT / "rtl" / "raise_ctrl.ys"
UDP = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"

# name, clk_hold phase in ns, seed, model parameter set
LOGIC_RUNS = [
    ("aligned_tt", 0.0, 1, "tt"),
    ("aligned_slow", 0.0, 2, "slow"),
    ("unrelated_tt", 13.3, 3, "tt"),
    ("unrelated_slow", 37.9, 4, "slow"),
]

# unknown samples printed a run; the figure counts them all
UNKNOWNS_SHOWN = 20

# unjudged figures of the logic runs, and how the runs combine
LOGIC_FIGURES = {
    "vout_burst_min_v": min,
    "handover_fast_max_ns": max,
    "handover_hold_max_ns": max,
    "discharge_max_ns": max,
}

FAILURE = re.compile(r"^FAIL (\d+\.\d+) ns: (.+)$")
UNKNOWN = re.compile(r"^UNKNOWN (\d+\.\d+) ns: (.+)$")
FIGURE = re.compile(r"^FIGURE (\w+) (-?\d+\.\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
LOGIC_CLOSING = re.compile(r"^tb_logic: (\d+) checks, (\d+) failures$")
RESET_CLOSING = re.compile(r"^tb_reset: (\d+) samples, (\d+) unknown, (\d+) failures$")


def parse(text, source, closing):
    """Failure lines, unknown samples and figures of one run, checked against its closing line."""
    failures, unknowns, closings, figures = [], [], [], {}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if closings:
            raise MeasureError(f"{source}: line after the closing line: {line!r}")
        if match := FAILURE.match(line):
            failures.append(f"{match[1]} ns: {match[2]}")
        elif match := UNKNOWN.match(line):
            unknowns.append(f"{match[1]} ns: {match[2]}")
        elif match := FIGURE.match(line):
            if match[1] in figures:
                raise MeasureError(f"{source}: {match[1]} printed twice")
            figures[match[1]] = float(match[2])
        elif match := closing.match(line):
            closings.append([int(group) for group in match.groups()])
        else:
            raise MeasureError(f"{source}: unexpected line {line!r}")
    if not closings:
        raise MeasureError(f"{source}: no closing line")
    counts = closings[0]
    if counts[0] == 0:
        raise MeasureError(f"{source}: nothing was checked")
    if counts[-1] != len(failures):
        raise MeasureError(f"{source}: {counts[-1]} failures counted, {len(failures)} listed")
    if len(counts) == 3 and counts[1] != len(unknowns):
        raise MeasureError(f"{source}: {counts[1]} unknown samples counted, {len(unknowns)} listed")
    return failures, unknowns, figures


def parse_logic(text, source):
    failures, _, figures = parse(text, source, LOGIC_CLOSING)
    missing = set(LOGIC_FIGURES) - set(figures)
    if missing:
        raise MeasureError(f"{source}: no {', '.join(sorted(missing))}")
    return failures, figures


def parse_reset(text, source):
    failures, unknowns, figures = parse(text, source, RESET_CLOSING)
    if figures:
        raise MeasureError(f"{source}: unexpected figures {', '.join(figures)}")
    return failures, unknowns


def combine(runs):
    """The worst of each unjudged figure over the logic runs."""
    if not runs:
        raise MeasureError("no logic runs")
    return {key: pick(run[key] for run in runs) for key, pick in LOGIC_FIGURES.items()}


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return existing(Path(root) / relative, "kit file")


def current_netlist(netlist, sources):
    # a netlist older than its RTL would test the previous design
    netlist = existing(netlist, "netlist")
    for source in sources:
        if existing(source, "synthesis source").stat().st_mtime > netlist.stat().st_mtime:
            raise MeasureError(f"{netlist} is older than {source}: run make ctrl")
    return netlist


def simulate(folder, name, top, sources, parameters=()):
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"{name} does not compile: {compiled.stderr.strip()[-2000:]}")

    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name} stopped with exit code {result.returncode}: {result.stderr.strip()[-2000:]}")
    if result.stderr.strip():
        raise MeasureError(f"{name} wrote to stderr: {result.stderr.strip()[-2000:]}")
    return result.stdout


def measure(folder, rtl=RTL, model=MODEL, netlist=NETLIST):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = existing(rtl, "controller RTL")
    model = existing(model, "model")
    bench = existing(BENCHES / "tb_logic.sv", "testbench")
    reset_bench = existing(BENCHES / "tb_reset.sv", "testbench")
    cells = [existing(ICARUS_CELLS, "cell models (make ctrl builds them)"), kit_file(UDP)]
    netlist = current_netlist(netlist, [RTL, SYNTHESIS]) if netlist == NETLIST else existing(netlist, "netlist")

    failures, unknowns, figures = [], 0, []
    for name, phase, seed, corner in LOGIC_RUNS:
        parameters = [("HOLD_PHASE", phase), ("SEED", seed), ("CORNER", f'"{corner}"')]
        text = simulate(folder, name, "tb_logic", [bench, rtl, model], parameters)
        run_failures, run_figures = parse_logic(text, name)
        failures += [f"{name}: {line}" for line in run_failures]
        figures.append(run_figures)

    for name, sources in (("reset_rtl", [rtl]), ("reset_netlist", [netlist] + cells)):
        text = simulate(folder, name, "tb_reset", [reset_bench] + sources)
        run_failures, run_unknowns = parse_reset(text, name)
        failures += [f"{name}: {line}" for line in run_failures]
        for line in run_unknowns[:UNKNOWNS_SHOWN]:
            print(f"{name}: unknown output at {line}")
        if len(run_unknowns) > UNKNOWNS_SHOWN:
            print(f"{name}: {len(run_unknowns) - UNKNOWNS_SHOWN} more unknown samples in {name}.log")
        unknowns += len(run_unknowns)
    return failures, unknowns, combine(figures)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m raise_meas.logic")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--rtl", default=RTL, type=Path)
    parser.add_argument("--model", default=MODEL, type=Path)
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        failures, unknowns, figures = measure(folder, options.rtl, options.model, options.netlist)
    except MeasureError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 2
    for line in failures:
        print(line)
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
