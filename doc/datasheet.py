#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from raise_meas import MeasureError  # noqa: E402
from raise_meas.rawfile import read_raw  # noqa: E402

GENERATOR = "doc/datasheet.py"

# load of fast_load and hold_load, for efficiency and the plots
FAST_LOAD_UA = 50.0
HOLD_LOAD_UA = 5.0

# command benches: what their figures are taken on
COMMAND_SOURCES = {
    "model": "model against the schematic",
    "logic": "RTL and cell netlist in Icarus",
    "flow": "routed controller, stock flow",
}

# fitted model parameters: figure, label, unit
MODEL_PARAMETERS = (
    ("voc_{mode}_v", "open-circuit voltage V_oc", "V"),
    ("ro_{mode}_kohm", "output resistance R_o", "kOhm"),
    ("co_{mode}_pf", "output capacitance C_o", "pF"),
    ("k_{mode}", "supply current per load current k", ""),
    ("iq_{mode}_ua", "quiescent supply current I_q", "uA"),
)
MODES = ("fast", "hold")

# long-burst record of the model, one line a parameter set
BURST_COLUMNS = ("parameters", "vout_min_v", "power_mean_uw", "run")
BURST_PARAMETERS = ("tt", "slow")

LOAD_POINT_COLUMNS = ("mode", "i_load_ua", "vout_v")

# whole-circuit power figures, which leave out the event-driven controller,
# and the ctrl_power figure that adds it
ANALOG_POWER = {
    "fast_load.power_uw": "ctrl_power.power_fast_uw",
    "hold_load.power_uw": "ctrl_power.power_hold_uw",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")

BLOCK_START = "<!-- generated: {name} (" + GENERATOR + "), edit the script, not this part -->"
BLOCK_END = "<!-- end generated: {name} -->"
BLOCK_PATTERN = re.compile(r"<!-- generated: (\w+) \(([^)]*)\)[^>]*-->(.*?)<!-- end generated: (\w+) -->", re.S)


class DatasheetError(Exception):
    pass


def number(text, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: '{text}' is not a finite number")
    return value


def figure_text(value, unit=""):
    if value == 0:
        text = "0"
    elif abs(value) >= 100 or (not unit and value == int(value)):
        text = f"{value:.0f}"
    else:
        text = f"{value:.3g}"
        if "e" in text:
            text = f"{value:.2e}"
    return f"{text} {unit}".strip()


# configuration

class Row:
    def __init__(self, configuration, entry, source):
        self.configuration = configuration
        try:
            self.name = entry["name"]
            self.figure = entry["figure"]
        except KeyError as missing:
            raise DatasheetError(f"{source}: a [[spec]] entry has no {missing.args[0]}") from None
        self.bench, _, self.value_name = self.figure.partition(".")
        if not self.value_name:
            raise DatasheetError(f"{source}: row {self.name} has figure '{self.figure}', not BENCH.NAME")
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        if self.minimum is None and self.maximum is None:
            raise DatasheetError(f"{source}: row {self.name} has neither min nor max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.corners = entry.get("corners")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = int(entry.get("samples", 0))

    @property
    def key(self):
        return f"{self.configuration}:spec:{self.name}"

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}{unit}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}{unit}"
        else:
            text = f"at most {self.maximum:g}{unit}"
        return f"{text} (stretch)" if self.stretch else text


def merge_tables(target, addition, source):
    for key, value in addition.items():
        if key == "include":
            continue
        if key not in target:
            target[key] = value
        elif isinstance(target[key], list) and isinstance(value, list):
            target[key] = target[key] + value
        elif isinstance(target[key], dict) and isinstance(value, dict):
            merge_tables(target[key], value, source)
        elif target[key] != value:
            raise DatasheetError(f"{source}: {key} is set again with another value")


def read_configuration_file(path, root, seen=()):
    path = Path(path)
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    merged = {}
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        merge_tables(merged, read_configuration_file(Path(root) / include, root, seen + (path,)), include)
    merge_tables(merged, table, path)
    return merged


class Configuration:
    def __init__(self, path, root=ROOT):
        self.path = Path(path)
        self.root = Path(root)
        table = read_configuration_file(self.path, self.root)
        self.name = table.get("name", self.path.stem)
        self.kind = table.get("kind")
        if not self.kind:
            raise DatasheetError(f"{self.path}: no kind")
        self.corners = table.get("corner", [])
        if not self.corners:
            raise DatasheetError(f"{self.path}: no [[corner]]")
        self.corner_names = [corner["name"] for corner in self.corners]
        self.benches = {bench["name"]: bench for bench in table.get("bench", [])}
        self.drawn = {cell["name"] for cell in table.get("cell", []) if cell.get("layout")}
        self.rows = [Row(self.name, entry, self.path) for entry in table.get("spec", [])]
        if not self.rows:
            raise DatasheetError(f"{self.path}: no [[spec]] rows")
        for row in self.rows:
            if row.corners:
                unknown = set(row.corners) - set(self.corner_names)
                if unknown:
                    raise DatasheetError(f"{self.path}: row {row.name} names unknown corners {sorted(unknown)}")

    def row_corners(self, row):
        return list(row.corners) if row.corners else list(self.corner_names)

    def deck_text(self, path, depth=0):
        if depth > 8:
            raise DatasheetError(f"{path}: includes nest too deep")
        try:
            text = Path(path).read_text(encoding="latin-1")
        except OSError as error:
            raise DatasheetError(f"cannot read deck {path}: {error.strerror}") from None
        parts = [text]
        for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
            target = match.group(1).strip("\"'")
            if target.startswith("$ROOT/"):
                parts.append(self.deck_text(self.root / target[len("$ROOT/"):], depth + 1))
        return "\n".join(parts)

    def source(self, row):
        if self.kind == "analog":
            return "extracted layout"
        bench = self.benches.get(row.bench)
        if bench is None:
            if row.bench in COMMAND_SOURCES:
                return COMMAND_SOURCES[row.bench]
            raise DatasheetError(f"{self.path}: row {row.name} names bench {row.bench}, which is not configured")
        if "command" in bench:
            if row.bench not in COMMAND_SOURCES:
                raise DatasheetError(f"command bench {row.bench} has no source in {GENERATOR}")
            return COMMAND_SOURCES[row.bench]
        lines = [line for line in self.deck_text(self.root / bench["deck"]).splitlines()
                 if not line.lstrip().startswith("*")]
        text = "\n".join(lines)
        if any(re.search(rf"\b{re.escape(cell)}\b", text) for cell in self.drawn):
            return "schematic with the extracted core"
        return "schematic"


# figures of a run

def read_values(path):
    """Rows of a values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]
    for column in ("row", "where", "value"):
        if column not in header:
            raise DatasheetError(f"{path}: no column {column} in the header {header}")
    values = {}
    for number_, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number_}: {len(fields)} fields, the header has {len(header)}")
        entry = dict(zip(header, (field.strip() for field in fields)))
        if not entry["row"] or not entry["where"]:
            raise DatasheetError(f"{path}:{number_}: empty row or where")
        value = number(entry["value"], f"{path}:{number_}")
        found = values.setdefault(entry["row"], [])
        for where, old, _ in found:
            if where == entry["where"] and old != value:
                raise DatasheetError(f"{path}:{number_}: row {entry['row']} at {where} given twice")
        found.append((entry["where"], value, entry.get("unit", "")))
    return values


def read_printed(folder):
    """Figures that a run printed as 'name = value' in its post, run or command log."""
    figures = {}
    for log in ("post.log", "run.log", "command.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        for line in path.read_text(encoding="latin-1").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name = match.group(1)
            value = number(match.group(2), f"{path}: {name}")
            if name in figures and figures[name] != value:
                raise DatasheetError(f"{path}: {name} printed twice with different values")
            figures[name] = value
    return figures


class Run:
    """The values.csv and run folders of one sign-off run, over one or more output folders."""

    def __init__(self, name, folders):
        if not name or not name.strip():
            raise DatasheetError("the run has no name")
        self.name = name.strip()
        self.partial = False
        self.folders = {}
        self.values = {}
        for configuration, folder in folders:
            folder = Path(folder)
            table = read_values(folder / "spec" / "values.csv")
            self.folders.setdefault(configuration, []).append(folder)
            merged = self.values.setdefault(configuration, {})
            for row, entries in table.items():
                for entry in entries:
                    for where, value, _ in merged.get(row, []):
                        if where == entry[0] and value != entry[1]:
                            raise DatasheetError(f"row {row} at {where} differs between the output folders")
                    merged.setdefault(row, []).append(entry)

    def row_entries(self, configuration, row):
        return self.values.get(configuration, {}).get(row, [])

    def row_value(self, configuration, row, corner):
        found = [value for where, value, _ in self.row_entries(configuration, row) if where == corner]
        return found[0] if found else None

    def run_folders(self, bench, corner):
        found = []
        for folders in self.folders.values():
            for folder in folders:
                path = folder / "spec" / bench / corner
                if path.is_dir():
                    found.append(path)
        return found

    def printed(self, bench, name, corner):
        values = {read_printed(folder).get(name) for folder in self.run_folders(bench, corner)}
        values.discard(None)
        if len(values) > 1:
            raise DatasheetError(f"{bench}.{name} at {corner} differs between the output folders")
        return values.pop() if values else None

    def figure(self, configurations, figure, corner):
        """A figure at a corner from any row that judges it, else from the run's own log."""
        bench, _, name = figure.partition(".")
        for configuration in configurations:
            for row in configuration.rows:
                if row.figure == figure and not row.samples:
                    value = self.row_value(configuration.name, row.name, corner)
                    if value is not None:
                        return value
        return self.printed(bench, name, corner)

    def raw(self, bench, corner):
        found = [folder / f"{bench}.raw" for folder in self.run_folders(bench, corner)]
        found = [path for path in found if path.exists()]
        if not found:
            raise DatasheetError(f"no {bench}.raw at {corner} in the run's folders")
        if len(found) > 1:
            raise DatasheetError(f"{bench}.raw at {corner} found in more than one folder: {found}")
        try:
            return read_raw(found[0])
        except MeasureError as error:
            raise DatasheetError(str(error)) from None


class Absent:
    """Collects figures left out of a partial datasheet."""

    def __init__(self, partial):
        self.partial = partial
        self.missing = []

    def __call__(self, what):
        if not self.partial:
            raise DatasheetError(f"{what} is missing")
        self.missing.append(what)
        return "absent"


# tables

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |")
    return "\n".join(lines)


def run_line(run):
    line = f"Generated by `{GENERATOR}` from {run.name}."
    if run.partial:
        line += " It was run with `--partial`, so a figure missing from that run reads absent."
    return line


def corners_block(configurations, run):
    corners = configurations[0].corners
    for configuration in configurations[1:]:
        if configuration.corners != corners:
            raise DatasheetError(f"{configuration.path}: corners differ from {configurations[0].path}")
    rows = []
    for corner in corners:
        rows.append([
            corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
            corner.get("res", "typical"), corner.get("cap", "typical"), corner.get("hbt", "typical"),
        ])
    return markdown_table(["corner", "process", "vdd", "temperature", "res", "cap", "hbt"], rows)


def spec_cell(configuration, row, corner, run, absent):
    if corner in configuration.row_corners(row):
        value = run.row_value(configuration.name, row.name, corner)

        # a bench without corners runs once, whatever its entry is called
        if value is None and "no_corners" in configuration.benches.get(row.bench, {}):
            entries = run.row_entries(configuration.name, row.name)
            if len(entries) > 1:
                raise DatasheetError(f"row {row.key} of a bench without corners has {len(entries)} values")
            value = entries[0][1] if entries else None
        if value is None:
            return absent(f"row {row.key} at {corner}")
        return figure_text(value, row.unit)
    printed = run.printed(row.bench, row.value_name, corner)
    if printed is None:
        return "not judged"
    return f"({figure_text(printed, row.unit)})"


def sample_cell(configuration, row, run, absent):
    values = [value for _, value, _ in run.row_entries(configuration.name, row.name)]
    if not values:
        return absent(f"samples of row {row.key}")
    if len(values) != row.samples:
        raise DatasheetError(f"row {row.key} has {len(values)} values, {row.samples} samples expected")
    low, high = min(values), max(values)
    return f"{figure_text(low, row.unit)} to {figure_text(high, row.unit)} over {len(values)} samples"


def pending_keys(path):
    path = Path(path)
    if not path.exists():
        return []
    keys = []
    for line in path.read_text(encoding="utf-8").splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def power_about(configurations, configuration, run, row):
    """About text of a whole-circuit power row: the controller is left out, and the sum with it."""
    controller = ANALOG_POWER[row.figure]
    judged = configuration.row_corners(row)
    sums = []
    for corner in judged:
        analog = run.figure(configurations, row.figure, corner)
        control = run.figure(configurations, controller, corner)
        if analog is not None and control is not None:
            sums.append(f"{figure_text(analog + control, row.unit)} at {corner}")
    text = f"the analog blocks alone, without the controller's own power (`{controller}`)"
    if sums:
        text += ", which brings it to " + " and ".join(sums) + " (power table)"
    return text


def spec_block(configurations, run, absent, pending=()):
    corners = configurations[0].corner_names
    rows = []
    open_rows = []
    for configuration in configurations:
        for row in configuration.rows:
            about = row.about or ""
            if row.figure in ANALOG_POWER:
                about = power_about(configurations, configuration, run, row)
            cells = [f"`{row.name}` (`{row.figure}`)", about, row.limit_text()]
            if row.samples:
                sampled = sample_cell(configuration, row, run, absent)
                cells += [sampled] + ["sampled at tt" for _ in corners[1:]]
            else:
                cells += [spec_cell(configuration, row, corner, run, absent) for corner in corners]
            cells.append(configuration.source(row))
            rows.append(cells)
            if any(fnmatch.fnmatchcase(row.key, key) for key in pending):
                open_rows.append(f"`{row.name}`")
    parts = [run_line(run), markdown_table(["row", "about", "limit"] + corners + ["source"], rows)]
    if any(cell.startswith("(") for cells in rows for cell in cells[3:-1]):
        parts.append("A figure in parentheses was printed at a corner where its row is not judged.")
    if open_rows:
        parts.append("Rows listed in `signoff/pending` at generation: " + ", ".join(open_rows) + ".")
    return "\n\n".join(parts)


def power_block(configurations, run, absent):
    corners = configurations[0].corner_names

    def lookup(figure, corner):
        return run.figure(configurations, figure, corner)

    lines = []
    notes = []

    def text(value, unit, what=None):
        if value is None:
            if what:
                notes.append(what)
            return "absent"
        return figure_text(value, unit)

    for mode, bench, load in (("fast", "fast_load", FAST_LOAD_UA), ("hold", "hold_load", HOLD_LOAD_UA)):
        analog = {corner: lookup(f"{bench}.power_uw", corner) for corner in corners}
        control = {corner: lookup(f"ctrl_power.power_{mode}_uw", corner) for corner in corners}
        total = {
            corner: analog[corner] + control[corner]
            if analog[corner] is not None and control[corner] is not None else None
            for corner in corners
        }
        lines.append([f"supply power, {mode} mode, {load:g} uA, analog blocks (`{bench}.power_uw`)"]
                     + [text(analog[corner], "uW", f"{bench}.power_uw at {corner}") for corner in corners])
        lines.append([f"controller, {mode} mode (`ctrl_power.power_{mode}_uw`)"]
                     + [text(control[corner], "uW", f"ctrl_power.power_{mode}_uw at {corner}") for corner in corners])
        lines.append([f"supply power, {mode} mode, with the controller"]
                     + [text(total[corner], "uW") for corner in corners])
        if mode == "fast":
            recorded = {corner: lookup("fast_load.efficiency_pct", corner) for corner in corners}
            efficiency = {
                corner: efficiency_with_controller(recorded[corner], analog[corner], control[corner])
                if None not in (recorded[corner], analog[corner], control[corner]) else None
                for corner in corners
            }
            lines.append(["efficiency, fast mode, 50 uA, analog blocks (`fast_load.efficiency_pct`)"]
                         + [text(recorded[corner], "%", f"fast_load.efficiency_pct at {corner}")
                            for corner in corners])
            lines.append(["efficiency, fast mode, 50 uA, with the controller"]
                         + [text(efficiency[corner], "%") for corner in corners])

    parts = [
        run_line(run),
        markdown_table(["figure"] + corners, lines),
        "Efficiency with the controller is the mean Vout x 50 uA over the supply power with the controller,"
        " which is `fast_load.efficiency_pct` x `fast_load.power_uw` / (`fast_load.power_uw` +"
        " `ctrl_power.power_fast_uw`). The figure `fast_load.vout_v` is the lowest Vout in the window, not"
        " the mean, and is not used here.",
    ]
    if notes:
        absent.missing.extend(f"{what} (power table)" for what in notes)
        parts.append("Absent from this run: " + ", ".join(notes) + ". A sum or efficiency that needs one of"
                     " them is absent too.")
    return "\n\n".join(parts)


def efficiency_with_controller(efficiency_pct, power_uw, controller_uw):
    """Rescales the bench's own efficiency (mean Vout x load over its power) to the power with the controller."""
    total = power_uw + controller_uw
    if power_uw <= 0 or total <= 0:
        raise DatasheetError(f"supply power {power_uw:g} uW with {controller_uw:g} uW of controller is not positive")
    return efficiency_pct * power_uw / total


def model_parameters(configurations, run, corner):
    values = {}
    for mode in MODES:
        for pattern, _, _ in MODEL_PARAMETERS:
            name = pattern.format(mode=mode)
            values[name] = run.figure(configurations, f"model.{name}", corner)
    values["rd_kohm"] = run.figure(configurations, "model.rd_kohm", corner)
    return values


def model_block(configurations, run, absent):
    corners = configurations[0].corner_names
    parameters = {corner: model_parameters(configurations, run, corner) for corner in corners}
    lines = []
    for mode in MODES:
        for pattern, label, unit in MODEL_PARAMETERS:
            name = pattern.format(mode=mode)
            cells = []
            for corner in corners:
                value = parameters[corner][name]
                cells.append(absent(f"model.{name} at {corner}") if value is None else figure_text(value, unit))
            lines.append([f"{label}, {mode} mode (`model.{name}`)"] + cells)
    cells = []
    for corner in corners:
        value = parameters[corner]["rd_kohm"]
        cells.append(absent(f"model.rd_kohm at {corner}") if value is None else figure_text(value, "kOhm"))
    lines.append(["discharge resistance R_d (`model.rd_kohm`)"] + cells)
    return "\n\n".join([run_line(run), markdown_table(["parameter"] + corners, lines)])


def read_csv_table(path, columns, what):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}") from None
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: no header")
    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]
    for column in columns:
        if column not in header:
            raise DatasheetError(f"{path}: no column {column}")
    entries = []
    for number_, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number_} has {len(fields)} fields, the header {len(header)}")
        entries.append(dict(zip(header, (field.strip() for field in fields))))
    if not entries:
        raise DatasheetError(f"{path}: no data lines")
    return comments, entries


def read_bursts(path):
    _, entries = read_csv_table(path, BURST_COLUMNS, "burst record")
    bursts = {}
    for entry in entries:
        key = entry["parameters"]
        if key in bursts:
            raise DatasheetError(f"{path}: parameters {key} given twice")
        if not entry["run"]:
            raise DatasheetError(f"{path}: parameters {key} name no run")
        bursts[key] = {
            "vout_min_v": number(entry["vout_min_v"], f"{path}: {key} vout_min_v"),
            "power_mean_uw": number(entry["power_mean_uw"], f"{path}: {key} power_mean_uw"),
            "run": entry["run"],
        }
    for key in BURST_PARAMETERS:
        if key not in bursts:
            raise DatasheetError(f"{path}: no line for parameters {key}")
    return bursts


def bursts_block(path, absent, root=ROOT):
    """The burst table; path is named as given, and read under root when relative."""
    source = None if path is None else Path(root) / path
    if source is None or not source.exists():
        absent(f"the burst record {path}")
        return "The long-burst record is absent from this datasheet."
    bursts = read_bursts(source)
    rows = [
        [key, figure_text(bursts[key]["vout_min_v"], "V"), figure_text(bursts[key]["power_mean_uw"], "uW"),
         bursts[key]["run"]]
        for key in BURST_PARAMETERS
    ]
    return "\n\n".join([
        f"Generated by `{GENERATOR}` from `{path}`.",
        markdown_table(["model parameters", "lowest Vout", "mean supply power", "run"], rows),
    ])


def read_load_points(path):
    comments, entries = read_csv_table(path, LOAD_POINT_COLUMNS, "load points")
    runs = [text[len("run:"):].strip() for text in comments if text.startswith("run:")]
    if len(runs) != 1 or not runs[0]:
        raise DatasheetError(f"{path}: expected one '# run: NAME' line")
    points = []
    for entry in entries:
        if entry["mode"] not in MODES:
            raise DatasheetError(f"{path}: mode '{entry['mode']}' is neither fast nor hold")
        points.append((entry["mode"], number(entry["i_load_ua"], f"{path}: i_load_ua"),
                       number(entry["vout_v"], f"{path}: vout_v")))
    return runs[0], points


def model_vout(voc_v, ro_kohm, load_ua):
    return voc_v - ro_kohm * load_ua * 1e-3


# document

def replace_blocks(text, blocks, path):
    found = {match.group(1): match for match in BLOCK_PATTERN.finditer(text)}
    for match in found.values():
        if match.group(1) != match.group(4):
            raise DatasheetError(f"{path}: block {match.group(1)} ends as {match.group(4)}")
    for name in blocks:
        if name not in found and blocks[name] is not None:
            raise DatasheetError(f"{path}: no generated block '{name}'")
    for name in found:
        if name not in blocks:
            raise DatasheetError(f"{path}: block '{name}' is not one that {GENERATOR} writes")

    def replace(match):
        name = match.group(1)
        if blocks[name] is None:
            return match.group(0)
        return f"{BLOCK_START.format(name=name)}\n\n{blocks[name]}\n\n{BLOCK_END.format(name=name)}"

    return BLOCK_PATTERN.sub(replace, text)


def generate(arguments):
    root = Path(arguments.root)
    configurations = [Configuration(root / path, root) for path in arguments.config]
    folders = []
    for item in arguments.folder:
        configuration, _, folder = item.partition("=")
        if not folder:
            raise DatasheetError(f"--folder {item}: expected CONFIGURATION=FOLDER")
        if configuration not in {config.name for config in configurations}:
            raise DatasheetError(f"--folder {item}: no configuration named {configuration}")
        folders.append((configuration, root / folder))
    for configuration in configurations:
        if configuration.name not in {name for name, _ in folders}:
            raise DatasheetError(f"no output folder for configuration {configuration.name}")
    run = Run(arguments.run, folders)
    run.partial = arguments.partial
    absent = Absent(arguments.partial)

    blocks = {
        "corners": corners_block(configurations, run),
        "spec": spec_block(configurations, run, absent, pending_keys(root / arguments.pending)),
        "power": power_block(configurations, run, absent),
        "model": model_block(configurations, run, absent),
        "bursts": bursts_block(Path(arguments.bursts) if arguments.bursts else None, absent, root),
    }
    # without plots the plots block, where there is one, keeps its text
    blocks["plots"] = None
    if arguments.plots:
        import datasheet_plots

        blocks["plots"] = datasheet_plots.plots_block(configurations, run, absent, root, arguments)
    return blocks, absent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated parts of the RAISE datasheet.")
    parser.add_argument("run", help="name of the sign-off run, written beside every figure")
    parser.add_argument("--config", action="append", help="sign-off configurations, in table order")
    parser.add_argument("--folder", action="append", help="CONFIGURATION=FOLDER, a signoff output folder")
    parser.add_argument("--load-points", default="doc/load_points_tt.csv")
    parser.add_argument("--bursts", default="build/model/bursts.csv")
    parser.add_argument("--document", default="doc/datasheet.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--no-plots", dest="plots", action="store_false")
    parser.add_argument("--partial", action="store_true",
                        help="write 'absent' for missing figures and list them, instead of failing")
    arguments = parser.parse_args(argv)
    if not arguments.config:
        arguments.config = ["signoff/raise.toml", "signoff/raise_core.toml"]
    if not arguments.folder:
        arguments.folder = ["raise=build/signoff/raise", "raise_core=build/signoff/raise_core"]

    try:
        blocks, absent = generate(arguments)
        document = Path(arguments.root) / arguments.document
        try:
            text = document.read_text(encoding="utf-8")
        except OSError as error:
            raise DatasheetError(f"cannot read {document}: {error.strerror}") from None
        document.write_text(replace_blocks(text, blocks, document), encoding="utf-8")
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    for what in absent.missing:
        print(f"datasheet: absent: {what}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    # run through the importable module, so that the plots raise the same DatasheetError
    import datasheet

    sys.exit(datasheet.main())
