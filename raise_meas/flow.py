import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import MeasureError
from .logic import RTL, SYNTHESIS, current_netlist
from .tools import existing, tool

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
NETLIST = ROOT / "build" / "ctrl" / "raise_ctrl.v"
STDCELL_LIBS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
DRC_SCRIPT = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DESIGN = "raise_ctrl"
FLOW_THREADS = 2

# corner name, the kit's Liberty for it
CORNERS = [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^(setup|hold)_slack (\S+)$", re.M)
DRC_DONE = "Total DRC Run time"


def parse_route(text, source):
    """Violations left after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source}: not JSON ({error})") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{source}: no count under {ROUTE_KEY}")
    return value


def parse_drc(text, source):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"{source}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError(f"{source}: no items section")
    return len(items.findall("item"))


def parse_sta(text, source):
    """Worst setup and hold slack in ns, as flow/sta.tcl prints them."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise MeasureError(f"{source}: {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: {kind} slack {value!r} is not a number") from None
        if not abs(found[kind]) < 1e6:
            raise MeasureError(f"{source}: {kind} slack {value} is not finite, so nothing was timed")
    for kind in ("setup", "hold"):
        if kind not in found:
            raise MeasureError(f"{source}: no {kind} slack")
    return found["setup"], found["hold"]


def read(path, what):
    return existing(path, what).read_text(errors="replace")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return Path(value)


def run_logged(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    return result.returncode


def place_and_route(folder, netlist):
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    command = [tool("make"), "-C", str(environment("FLOW_HOME")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={FLOW_THREADS}", "finish"]
    if run_logged(command, folder / "orfs.log") != 0:
        raise MeasureError(f"the stock flow failed, see {folder / 'orfs.log'}")
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"
    taken = read(results / "1_2_yosys.v", "flow input netlist")
    if taken != netlist.read_text():
        raise MeasureError("the flow did not take build/ctrl/raise_ctrl.v as its netlist")
    return results, logs


# density rules are left out: they hold for the filled chip, and a block
# this small carries no active, poly or metal fill of its own
def design_rules(folder, gds):
    run = folder / "drc"
    shutil.rmtree(run, ignore_errors=True)
    script = environment("PDK_ROOT") / DRC_SCRIPT
    command = [sys.executable, str(existing(script, "kit DRC script")), f"--path={gds}", f"--topcell={DESIGN}",
               f"--run_dir={run}", "--mp=1", "--density_thr=1", "--no_density", "--antenna"]
    run_logged(command, folder / "drc.log")
    if DRC_DONE not in read(folder / "drc.log", "DRC log"):
        raise MeasureError(f"the kit's DRC did not finish, see {folder / 'drc.log'}")
    databases = list(run.glob(f"*_{DESIGN}_full.lyrdb"))
    if len(databases) != 1:
        raise MeasureError(f"expected one merged DRC report in {run}, found {len(databases)}")
    return parse_drc(databases[0].read_text(), databases[0].name)


def slack(folder, results, corner, liberty):
    log = folder / f"sta_{corner}.log"
    options = {
        "RAISE_LIBERTY": str(existing(environment("PDK_ROOT") / STDCELL_LIBS / liberty, "Liberty")),
        "RAISE_NETLIST": str(existing(results / "6_final.v", "routed netlist")),
        "RAISE_SPEF": str(existing(results / "6_final.spef", "extracted parasitics")),
        "RAISE_SDC": str(existing(FLOW / f"{DESIGN}.sdc", "constraints")),
    }
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")]
    if run_logged(command, log, env={**os.environ, **options}) != 0:
        raise MeasureError(f"OpenSTA failed at the {corner} corner, see {log}")
    text = log.read_text()
    if re.search(r"^(Error|Warning)", text, re.M):
        raise MeasureError(f"OpenSTA reported a problem at the {corner} corner, see {log}")
    return parse_sta(text, log.name)


def measure(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = current_netlist(NETLIST, [RTL, SYNTHESIS])
    results, logs = place_and_route(folder, netlist)

    figures = {
        "route_violations": parse_route(read(logs / "5_2_route.json", "route metrics"), "5_2_route.json"),
        "drc_violations": design_rules(folder, existing(results / "6_final.gds", "final GDS")),
    }
    for corner, liberty in CORNERS:
        setup, hold = slack(folder, results, corner, liberty)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m raise_meas.flow")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
