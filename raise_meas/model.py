import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import Report
from .pumpfit import clock_windows, discharge_resistance, fit_mode, largest_error, regular, window_means
from .rawfile import read_raw
from .tools import tool

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
NS = 1e-9

F_FAST = 20e6
F_HOLD = 2e6
T_EN = 0.1 * US
LOAD_EDGE = 10 * NS
CONTROL_EDGE = 0.2 * NS


@dataclass(frozen=True)
class Segment:
    start: float
    load: float
    mode: int
    part: str


# the fit part starts once boot has lifted vg2. each mode change keeps the
# port table's load rules: the load is at most 5 uA from the moment mode
# falls, and mode is high 1.5 us before the load rises above 5 uA
RECORD = (
    Segment(T_EN, 50e-6, 1, "fit"),
    Segment(3.6 * US, 20e-6, 1, "fit"),
    Segment(6.0 * US, 5e-6, 0, "fit"),
    Segment(11.0 * US, 1e-6, 0, "fit"),
    Segment(15.5 * US, 3e-6, 0, "check"),
    Segment(18.5 * US, 3e-6, 1, "check"),
    Segment(20.0 * US, 35e-6, 1, "check"),
    Segment(23.0 * US, 3e-6, 0, "check"),
)
T_FIT = 2.5 * US
T_CHECK = min(segment.start for segment in RECORD if segment.part == "check")
T_OFF = 27.0 * US
T_STOP = 28.0 * US

# the controller forces fast mode for 128 clk_fast cycles from run, which
# rises on the second clk_fast edge after en
T_FORCED = T_EN + 10 * NS + 130 / F_FAST

# a period counts as settled this long after the last load or mode change
SETTLE = 1.5 * US

# the discharge fit runs down to this level
DISCHARGE_FLOOR = 0.2

# ngspice caps its step at the print step when .tran has no maximum step.
# the run's print step suits the hold segments, and a train of breakpoints
# holds the fast segments near the 1 ns steps of the other benches
PRINT_STEP = 10 * NS
TICK = 4 * NS

# the fast clock runs for up to three periods after mode falls
HANDOVER_FAST = 0.2 * US

CELLS_TOP = "cells/raise_top.sp"


def load_points(record):
    points = [(0.0, 0.0)]
    level = 0.0
    for segment in record:
        if segment.load == level:
            continue
        # a fall ends at the change, so that it is done when mode falls
        if segment.load < level:
            points += [(segment.start - LOAD_EDGE, level), (segment.start, segment.load)]
        else:
            points += [(segment.start, level), (segment.start + LOAD_EDGE, segment.load)]
        level = segment.load
    return points


def mode_points(record):
    points = [(0.0, 0.0)]
    level = 0
    for segment in record:
        if segment.mode != level:
            points += [(segment.start, level), (segment.start + CONTROL_EDGE, segment.mode)]
            level = segment.mode
    return points


def fast_spans(record):
    """Spans in which the clock is clk_fast, from a rise of mode to its fall."""
    spans = []
    opened = None
    for segment in record:
        if segment.mode and opened is None:
            opened = segment.start
        elif not segment.mode and opened is not None:
            spans.append((opened, max(segment.start, T_FORCED) + HANDOVER_FAST))
            opened = None
    if opened is not None:
        spans.append((opened, T_OFF + HANDOVER_FAST))
    return spans


def pwl(points, scale=1.0, unit=""):
    return " ".join(f"{time / NS:.6g}n {value * scale:.6g}{unit}" for time, value in points)


def vdd_pwl(points):
    return " ".join(f"{time / NS:.6g}n {{{value}*vdd}}" for time, value in points)


def deck_text(header, netlist, root, print_step=PRINT_STEP, tick=TICK):
    lines = [
        "model: fit and check record of the whole circuit",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/{CELLS_TOP}",
        "",
        "* supply ramps up first, so vg2 and the kick lines start from 0 V",
        f"vsup vdd 0 pwl(0 0 {T_EN / NS:g}n {{vdd}})",
        "",
        "* clocks and controls through 50 ohm, 200 ps edges, from the settled supply",
        f"vcf cf 0 pulse(0 {{vdd}} {(T_EN + 10 * NS) / NS:g}n 0.2n 0.2n 24.8n 50n)",
        "rcf cf clk_fast 50",
        f"vch ch 0 pulse(0 {{vdd}} {(T_EN + 10 * NS) / NS:g}n 0.2n 0.2n 249.8n 500n)",
        "rch ch clk_hold 50",
        "ven en0 0 pwl(" + vdd_pwl([(0, 0), (T_EN, 0), (T_EN + CONTROL_EDGE, 1), (T_OFF, 1), (T_OFF + CONTROL_EDGE, 0)]) + ")",
        "ren en0 en 50",
        "vmo mo 0 pwl(" + vdd_pwl(mode_points(RECORD)) + ")",
        "rmo mo mode 50",
        "",
        "xdut vdd 0 en mode clk_fast clk_hold vout sub raise",
        "vsub sub 0 0",
        "",
        "* rail load. the sink folds to zero as vout nears 0 V, so it never pulls",
        "* vout below ground. vload carries its schedule in uA",
        "cload vout 0 20p",
        "vload sched 0 pwl(" + pwl(load_points(RECORD), 1e6) + ")",
        "vsense vout sink 0",
        "bsink sink 0 i = 1u * v(sched) * tanh(v(sink) / 50m)",
    ]
    if tick:
        lines += ["", "* breakpoints every tick through the fast segments"]
        for number, (start, stop) in enumerate(fast_spans(RECORD)):
            count = int(np.ceil((stop - start) / (4 * tick)))
            lines.append(
                f"vtick{number} tick{number} 0 pulse(0 1 {start / NS:g}n {tick / NS:g}n {tick / NS:g}n"
                f" {tick / NS:g}n {4 * tick / NS:g}n {count})"
            )
            lines.append(f"rtick{number} tick{number} 0 1k")
    lines += [
        "",
        f".tran {print_step / NS:g}n {T_STOP / NS:g}n",
        "",
        ".control",
        "set num_threads=1",
        "save v(vdd) i(vsup) v(vout) i(vsense) v(en) v(mode) v(xdut.clk) v(xdut.full)",
        "run",
        "rusage time",
        "let idd = -i(vsup)",
        "let iload = i(vsense)",
        "let clk = v(xdut.clk)",
        "let full = v(xdut.full)",
        "set filetype=binary",
        "write model.raw v(vdd) idd v(vout) iload v(en) v(mode) clk full",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run the bench through signoff")
    return value


def run_ngspice(folder, deck):
    path = folder / "model.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "model_ngspice.log", "w") as log:
        result = subprocess.run([tool("ngspice"), "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {folder / 'model_ngspice.log'}")
    return seconds


def transistor_record(folder):
    waves = read_raw(folder / "model.raw")
    time = waves.time
    if time[-1] < T_STOP * (1 - 1e-6):
        raise MeasureError(f"the transistor run stopped at {time[-1]:g} s of {T_STOP:g} s")
    return waves


# replay of the same inputs with the controller's RTL and the model
REPLAY = """`timescale 1ns / 1ps

module raise_replay;

  logic en, mode = 0, clk_fast = 0, clk_hold = 0;
  wire  clk, run, full, dis, boot;
  real  iload = 0.0, vout, idd;
  integer out;

  raise_ctrl ctrl (.*);
  raise_model #({parameters}) model (.*);

  initial begin
    #({clock_start});
    forever begin
      clk_fast = ~clk_fast;
      #25;
    end
  end

  initial begin
    #({clock_start});
    forever begin
      clk_hold = ~clk_hold;
      #250;
    end
  end

  initial begin
    out = $fopen("{output}", "w");
    forever begin
      $fwrite(out, "%.3f %.6e %.6e %.6e %b %b\\n", $realtime, vout, idd, iload, clk === 1'b1, full === 1'b1);
      #1;
    end
  end

  // en falls from unknown at 0, which resets the controller
  initial begin
    en = 0;
{schedule}
    $finish;
  end

endmodule
"""


def replay_schedule(record):
    events = [(T_EN + CONTROL_EDGE / 2, "en = 1;")]
    mode = 0
    load = 0.0
    for segment in record:
        if segment.mode != mode:
            events.append((segment.start + CONTROL_EDGE / 2, f"mode = {segment.mode};"))
            mode = segment.mode
        if segment.load != load:
            middle = segment.start - LOAD_EDGE / 2 if segment.load < load else segment.start + LOAD_EDGE / 2
            events.append((middle, f"iload = {segment.load:.6g};"))
            load = segment.load
    events.append((T_OFF + CONTROL_EDGE / 2, "en = 0;"))
    events.append((T_STOP, ""))
    events.sort(key=lambda event: event[0])
    lines = []
    now = 0.0
    for instant, statement in events:
        lines.append(f"    #({(instant - now) / NS:.4f}); {statement}".rstrip())
        now = instant
    return "\n".join(lines)


def model_parameters(fits, rd):
    values = {}
    for mode, fit in fits.items():
        suffix = mode.upper()
        values[f"VOC_{suffix}"] = fit.voc
        values[f"RO_{suffix}"] = fit.ro
        values[f"CO_{suffix}"] = fit.co
        values[f"K_{suffix}"] = fit.k
        values[f"IQ_{suffix}"] = fit.iq
    values["RD"] = rd
    return values


def run_replay(folder, parameters):
    source = folder / "raise_replay.sv"
    output = folder / "replay.txt"
    text = REPLAY.replace("{parameters}", ", ".join(f".{name}({value:.9g})" for name, value in parameters.items()))
    text = text.replace("{clock_start}", f"{(T_EN + 10 * NS + CONTROL_EDGE / 2) / NS:.4f}")
    text = text.replace("{output}", output.name)
    text = text.replace("{schedule}", replay_schedule(RECORD))
    source.write_text(text)
    image = folder / "raise_replay.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "raise_replay", "-o", str(image), str(source),
               str(ROOT / "model" / "raise_model.sv"), str(ROOT / "rtl" / "raise_ctrl.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on the replay: {result.stderr.strip()[-2000:]}")
    output.unlink(missing_ok=True)
    result = subprocess.run([tool("vvp"), "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode} on the replay; see {folder / 'replay.log'}")
    return read_replay(output)


REPLAY_COLUMNS = ("time", "vout", "idd", "iload", "clk", "full")


def read_replay(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the model's record {path}: {error}") from None
    if table.shape[1] != len(REPLAY_COLUMNS) or len(table) < 2:
        raise MeasureError(f"{path}: expected {len(REPLAY_COLUMNS)} columns and at least two rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a non-finite value")
    time = table[:, 0] * NS
    if time[-1] < T_STOP * (1 - 1e-6) - 2 * NS:
        raise MeasureError(f"{path}: the model's record ends at {time[-1]:g} s of {T_STOP:g} s")
    columns = dict(zip(REPLAY_COLUMNS, table.T))
    columns["time"] = time
    return columns


def last_change(record, instant):
    changes = [T_EN]
    previous = None
    for segment in record:
        if previous is not None and (segment.load != previous.load or segment.mode != previous.mode):
            changes.append(segment.start)
        previous = segment
    return max(change for change in changes if change <= instant)


def measure(folder, cpu_seconds=None):
    waves = transistor_record(folder)
    time = waves.time
    vdd = float(np.max(waves["vdd"]))
    windows = clock_windows(time, waves["clk"], vdd / 2, waves["vout"], waves["idd"], waves["iload"], waves["full"])
    report = Report()

    # fit part
    in_fit = (windows.start >= T_FIT) & (windows.stop <= T_CHECK)
    fits = {
        "fast": fit_mode(windows, in_fit & windows.full & regular(windows, 1 / F_FAST), "fast-mode fit"),
        "hold": fit_mode(windows, in_fit & ~windows.full & regular(windows, 1 / F_HOLD), "hold-mode fit"),
    }

    # the discharge segment after the check part gives R_d; no error figure covers it
    rd = discharge_resistance(time, waves["vout"], waves["iload"], fits["fast"].co, T_OFF, DISCHARGE_FLOOR)

    # the model on the same inputs, compared on the transistor's clock periods
    replay = run_replay(folder, model_parameters(fits, rd))
    model_means = window_means(replay["time"], replay["vout"], np.append(windows.start, windows.stop[-1]))

    checked = (windows.start >= max(T_CHECK, T_FORCED)) & (windows.stop <= T_OFF)
    settled = np.array([start - last_change(RECORD, start) >= SETTLE for start in windows.start])
    for mode, chosen in (("fast", windows.full), ("hold", ~windows.full)):
        report.figure(f"error_{mode}_pct", largest_error(model_means, windows.vout, checked & chosen, f"{mode} check"))
    for mode, chosen in (("fast", windows.full), ("hold", ~windows.full)):
        report.figure(
            f"error_{mode}_settled_pct",
            largest_error(model_means, windows.vout, checked & chosen & settled, f"{mode} settled check"),
        )

    for mode, fit in fits.items():
        report.figure(f"voc_{mode}_v", fit.voc)
        report.figure(f"ro_{mode}_kohm", fit.ro / 1e3)
        report.figure(f"co_{mode}_pf", fit.co * 1e12)
        report.figure(f"k_{mode}", fit.k)
        report.figure(f"iq_{mode}_ua", fit.iq * 1e6)
    report.figure("rd_kohm", rd / 1e3)
    if cpu_seconds is not None:
        report.figure("cpu_s", cpu_seconds)
    return report


def main(arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    try:
        if arguments == ["--measure"]:
            # measure the run folder again without simulating
            folder = Path(environment("SIGNOFF_DIR"))
            report = measure(folder)
        elif arguments:
            raise MeasureError("usage: python3 -m raise_meas.model [--measure]")
        else:
            folder = Path(environment("SIGNOFF_DIR"))
            folder.mkdir(parents=True, exist_ok=True)
            deck = deck_text(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), ROOT)
            seconds = run_ngspice(folder, deck)
            report = measure(folder, seconds)
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    for name, value in report.figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
