import re
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasureError

HV_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")
LV_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
CAP_MODELS = ("cap_cmim",)
MOS_TERMINALS = ("d", "g", "s", "b")
TERMINALS = {model: MOS_TERMINALS for model in HV_MODELS + LV_MODELS}
TERMINALS["cap_cmim"] = ("t", "m")
TERMINALS["pnpmpa"] = ("c", "b", "e")

# kit subcircuits that a deck instantiates without defining them
KIT_DEVICES = (
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic", "rsil", "rppd", "rhigh",
    "ddnwpsub", "dpwdnw", "dantenna", "dpantenna", "schottky_nbl1", "isolbox", "ntap1", "ptap1",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "pnpmpa",
)
KIT_CELL_PREFIX = "sg13g2_"
GROUND_NAMES = ("0", "gnd")
GROUND = "0"
MAX_DEPTH = 32

TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")
TAIL_COMMENT = re.compile(r";|(?:^|\s)\$(?:\s|$)")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*(?![\w(])")
FUNCTIONS = {"sqrt": lambda x: x ** 0.5, "abs": abs, "min": min, "max": max}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: dict
    params: dict = field(default_factory=dict, compare=False)


def _logical_lines(path, top):
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error.strerror}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if top and number == 1:
            continue
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = TAIL_COMMENT.search(line)
        if match:
            line = line[: match.start()].strip()
            if not line:
                continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0] + " " + line[1:], lines[-1][1])
        else:
            lines.append((line, number))
    return [(line.lower(), f"{path}:{number}") for line, number in lines]


def _tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def _positional(tokens):
    words = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        words.append(token)
    return words


def _include_path(word, including, folder, where):
    name = word.strip("'\"")
    for base in (Path(including).parent, folder):
        candidate = base / name
        if candidate.is_file():
            return candidate
    raise MeasureError(f"{where}: included file {name} not found")


def _statements(path, folder, top=False, depth=0):
    if depth > MAX_DEPTH:
        raise MeasureError(f"{path}: includes nested too deep")
    skip_until = None
    for line, where in _logical_lines(path, top):
        tokens = _tokens(line)
        keyword = tokens[0]
        if skip_until:
            if keyword == skip_until:
                skip_until = None
            continue
        if keyword == ".control":
            skip_until = ".endc"
        elif keyword == ".lib" and len(tokens) == 2:
            skip_until = ".endl"
        elif keyword in (".include", ".inc"):
            if len(tokens) < 2:
                raise MeasureError(f"{where}: include without a file")
            included = _include_path(tokens[1], path, folder, where)
            yield from _statements(included, folder, depth=depth + 1)
        elif keyword == ".end":
            return
        else:
            yield tokens, where


def _instance(tokens, where):
    words = _positional(tokens)
    if len(words) < 2:
        raise MeasureError(f"{where}: instance {tokens[0]} has no subcircuit name")
    params = dict(token.split("=", 1) for token in tokens[len(words):] if "=" in token)
    return words[0], words[1:-1], words[-1], params


def spice_number(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"{where}: cannot read '{text}' as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _python_expression(text):
    def number(match):
        return repr(spice_number(match.group(0), text))

    return SPICE_NUMBER.sub(number, text).replace("^", "**")


def evaluate(text, values):
    """A parameter value as a number where it can be worked out, else the text unchanged."""
    body = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    body = body.strip("'")
    try:
        result = eval(_python_expression(body), {"__builtins__": {}}, {**FUNCTIONS, **values})
    except Exception:
        return text
    if isinstance(result, bool) or not isinstance(result, (int, float)):
        return text
    return float(result)


def _resolved(params, values):
    """Instance parameters with every value that evaluates written as a plain number."""
    out = {}
    for key, text in params.items():
        number = evaluate(text, values)
        out[key] = text if isinstance(number, str) else repr(number)
    return out


def _scope(assignments, values):
    scope = dict(values)
    for key, text in assignments:
        number = evaluate(text, scope)
        if not isinstance(number, str):
            scope[key] = number
    return scope


def is_kit_device(model):
    return model in KIT_DEVICES or model.startswith(KIT_CELL_PREFIX)


def read_devices(deck, models=HV_MODELS):
    deck = Path(deck)
    subcircuits = {}
    global_nets = set()
    top = []
    open_definitions = []

    for tokens, where in _statements(deck, deck.parent, top=True):
        keyword = tokens[0]
        if keyword == ".subckt":
            words = _positional(tokens)
            if len(words) < 2:
                raise MeasureError(f"{where}: .subckt without a name")
            defaults = [tuple(token.split("=", 1)) for token in tokens[len(words):] if "=" in token]
            open_definitions.append((words[1], words[2:], [], defaults))
        elif keyword == ".ends":
            if not open_definitions:
                raise MeasureError(f"{where}: .ends without .subckt")
            name, ports, body, defaults = open_definitions.pop()
            subcircuits[name] = (ports, body, defaults)
        elif keyword == ".global":
            global_nets.update(tokens[1:])
        elif keyword == ".param":
            assignments = [("param",) + tuple(token.split("=", 1)) for token in tokens[1:] if "=" in token]
            (open_definitions[-1][2] if open_definitions else top).extend(assignments)
        elif keyword.startswith("x"):
            instance = _instance(tokens, where) + (where,)
            (open_definitions[-1][2] if open_definitions else top).append(instance)
    if open_definitions:
        raise MeasureError(f"{deck}: .subckt {open_definitions[-1][0]} has no .ends")

    devices = []

    def net(node, prefix, ports):
        if node in GROUND_NAMES:
            return GROUND
        if node in global_nets:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def expand(statements, prefix, ports, values, depth):
        if depth > MAX_DEPTH:
            raise MeasureError(f"subcircuits nested too deep under {prefix.rstrip('.')}")
        values = _scope([entry[1:] for entry in statements if entry[0] == "param"], values)
        for entry in statements:
            if entry[0] == "param":
                continue
            name, nodes, model, params, where = entry
            path = prefix + name
            nets = [net(node, prefix, ports) for node in nodes]
            if model in models:
                terminals = TERMINALS[model]
                if len(nets) != len(terminals):
                    raise MeasureError(f"{where}: {model} {path} needs {len(terminals)} nodes, has {len(nets)}")
                devices.append(Device(path, model, dict(zip(terminals, nets)), _resolved(params, values)))
            elif model in subcircuits:
                inner_ports, body, defaults = subcircuits[model]
                if len(inner_ports) != len(nets):
                    raise MeasureError(
                        f"{where}: {path} connects {len(nets)} nodes to {model}, which has {len(inner_ports)}"
                    )
                inner = _scope(defaults, values)
                for key, text in params.items():
                    number = evaluate(text, values)
                    if not isinstance(number, str):
                        inner[key] = number
                expand(body, path + ".", dict(zip(inner_ports, nets)), inner, depth + 1)
            elif not is_kit_device(model):
                raise MeasureError(
                    f"{where}: {path} instantiates {model}, which is neither defined in the deck nor a kit device"
                )

    expand(top, "", {}, {}, 0)
    return devices
