import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import Report, load, main
from .netlist import CAP_MODELS, GROUND, HV_MODELS, LV_MODELS, read_devices
from .substrate import Substrate, substrate_figures
from .waveform import Window, trapezoid, value_at

DISCHARGED = 0.2

# figure name, terminal pair; gate to bulk is its own figure, because it
# depends on where the bulk is tied (substrate or an isolated well), not on
# the channel
CHANNEL_PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"))
BULK_PAIRS = (("vgb", "g", "b"),)
PAIRS = CHANNEL_PAIRS + BULK_PAIRS
# the kit's lv model cards bound the junctions to the bulk as well
LV_PAIRS = PAIRS + (("vdb", "d", "b"), ("vsb", "s", "b"))
ALL_PAIRS = LV_PAIRS + (("plates", "t", "m"),)

# terminals that form a junction with the p-substrate (nmos n+ diffusion, pmos n-well);
# for an nmos in an isolated p-well the n-ring sits on its drain, so the drain
# voltage is also that ring's junction to the substrate
JUNCTIONS = {"sg13_hv_nmos": ("d", "s"), "sg13_hv_pmos": ("b",)}

# discharge paths, each with its inlet and outlet in the pumping direction
PATHS = (
    ("xpa4", "xdut.a4", "vout"), ("xpa3", "xdut.a3", "xdut.a4"),
    ("xpb4", "xdut.b4", "vout"), ("xpb3", "xdut.b3", "xdut.b4"),
)
CASCODES = ("xn5", "xn4", "xn3", "xn2")


class Stress:
    def __init__(self, value, device, pair, instant):
        self.value = value
        self.device = device
        self.pair = pair
        self.instant = instant

    def describe(self):
        _, first, second = next(entry for entry in ALL_PAIRS if entry[0] == self.pair)
        nodes = self.device.nodes
        return (
            f"{self.value:.6g} V as |{self.pair}| of {self.device.name} ({self.device.model},"
            f" {first} = {nodes[first]}, {second} = {nodes[second]}) at t = {self.instant:.6g} s"
        )


class Junction:
    def __init__(self, value, device, terminal, instant):
        self.value = value
        self.device = device
        self.terminal = terminal
        self.instant = instant

    def describe(self):
        return (
            f"{self.value:.6g} V from {self.terminal} of {self.device.name} ({self.device.model},"
            f" {self.terminal} = {self.device.nodes[self.terminal]}) to the substrate at t = {self.instant:.6g} s"
        )


class Forward:
    def __init__(self, value, device, anode, cathode, instant):
        self.value = value
        self.device = device
        self.anode = anode
        self.cathode = cathode
        self.instant = instant

    def describe(self):
        def name(terminal):
            return "substrate" if terminal is None else f"{terminal} = {self.device.nodes[terminal]}"

        return (
            f"{self.value:.6g} V forward from {name(self.anode)} to {name(self.cathode)} of"
            f" {self.device.name} ({self.device.model}) at t = {self.instant:.6g} s"
        )


class Nodes:
    def __init__(self, window, waves):
        self.window = window
        self.waves = waves
        self.local = {}

    def __call__(self, device, terminal):
        if terminal is None:
            return np.zeros_like(self.window.time)
        net = device.nodes[terminal]
        if net not in self.local:
            if net == GROUND:
                self.local[net] = np.zeros_like(self.window.time)
            elif net not in self.waves:
                raise MeasureError(f"no vector for node {net} ({terminal} of {device.name})")
            else:
                self.local[net] = self.window.take(self.waves[net])
        return self.local[net]


def worst_stress(window, devices, waves, pairs=CHANNEL_PAIRS):
    node = Nodes(window, waves)
    worst = None
    for device in devices:
        for pair, first, second in pairs:
            stress = np.abs(node(device, first) - node(device, second))
            index = int(np.argmax(stress))
            if worst is None or stress[index] > worst.value:
                worst = Stress(float(stress[index]), device, pair, float(window.time[index]))
    return worst


def forward_junctions(device):
    """(anode, cathode) of every junction of a device, None for the substrate."""
    if device.model.endswith("_pmos"):
        return (("d", "b"), ("s", "b"), (None, "b"))
    if device.nodes["b"] == GROUND:
        return ((None, "d"), (None, "s"))
    # an isolated p-well, with its n-ring and buried layer on the drain
    return (("b", "d"), ("b", "s"), (None, "d"))


def worst_forward(window, devices, waves):
    node = Nodes(window, waves)
    worst = None
    for device in devices:
        for anode, cathode in forward_junctions(device):
            bias = node(device, anode) - node(device, cathode)
            index = int(np.argmax(bias))
            if worst is None or bias[index] > worst.value:
                worst = Forward(float(bias[index]), device, anode, cathode, float(window.time[index]))
    return worst


def worst_junction(window, devices, waves):
    node = Nodes(window, waves)
    worst = None
    for device in devices:
        for terminal in JUNCTIONS[device.model]:
            reverse = node(device, terminal)
            index = int(np.argmax(reverse))
            if worst is None or reverse[index] > worst.value:
                worst = Junction(float(reverse[index]), device, terminal, float(window.time[index]))
    return worst


def path_reverse(window, waves, period):
    """Largest charge per clock cycle that a discharge path carries against the pumping direction."""
    cycles = (window.stop - window.start) / period
    worst = None
    for name, inlet, outlet in PATHS:
        # the model's ids is a magnitude, so the direction comes from the nodes
        current = np.abs(window.take(waves[f"ipath_{name}"]))
        backward = window.take(waves[outlet]) > window.take(waves[inlet])
        charge = trapezoid(window.time, np.where(backward, current, 0.0)) / cycles
        if worst is None or charge > worst[0]:
            worst = (charge, name, inlet, outlet)
    charge, name, inlet, outlet = worst
    return charge, f"{1e15 * charge:.6g} fC a cycle through {name} from {outlet} to {inlet}"


def stack_overdrive(time, waves, instant):
    """Smallest gate overdrive of the cascodes at an instant."""
    worst = None
    for name in CASCODES:
        overdrive = value_at(time, waves[f"vgt_{name}"], instant)
        if worst is None or overdrive < worst[0]:
            worst = (overdrive, name)
    overdrive, name = worst
    return overdrive, f"{overdrive:.6g} V of {name} at t = {instant:.6g} s"


def measure(folder):
    waves, params = load(folder, "no_load")
    time = waves.time
    vdd = params.positive("vdd")
    t_off = params["t_off"]
    t_return = params["t_return"]
    if not params["t_ramp"] <= params["t_en"] < params["t_meas"] < t_off < t_return < params["t_stop"]:
        raise MeasureError("the bench's times are not in the order t_ramp, t_en, t_meas, t_off, t_return, t_stop")
    pumping = Window(time, params["t_meas"], t_off, "pumping window")
    discharge = Window(time, t_off, t_return, "discharge window")
    report = Report()

    # output while pumping
    vout = waves["vout"]
    vout_mean = pumping.mean(vout)
    report.figure("vout_v", vout_mean)
    report.figure("vout_ratio", vout_mean / vdd)

    # power-down
    times, rising = discharge.crossings(waves["en"], vdd / 2)
    falls = times[~rising]
    if not falls.size:
        raise MeasureError("en does not fall through vdd/2 after t_off")
    if rising.any():
        raise MeasureError("en rises again before t_return")
    released = float(falls[0])
    pumped = value_at(time, vout, released)
    if pumped < 2 * vdd:
        raise MeasureError(
            f"vout is {pumped:.4g} V when en falls, below 2 vdd ({2 * vdd:g} V), so the pump never ran"
        )
    tail = Window(time, released, t_return, "discharge window")
    discharged = tail.first_reach(vout, DISCHARGED, "fall")
    if discharged is None:
        raise MeasureError(
            f"vout never falls below {DISCHARGED} V before en returns (last value"
            f" {value_at(time, vout, t_return):.4g} V)"
        )
    report.figure("discharge_us", 1e6 * (discharged - released))
    report.figure("peak_discharge_ma", 1e3 * discharge.maximum(waves["idis"]))

    # enable again after the power-down
    back = Window(time, t_return, params["t_stop"], "return window")
    times, rising = back.crossings(waves["en"], vdd / 2)
    if not rising.any():
        raise MeasureError("en does not rise through vdd/2 after t_return")
    report.figure("vout_at_return_v", value_at(time, vout, float(times[rising][0])))

    # stack at low vout, and the paths while pumping
    overdrive, overdrive_note = stack_overdrive(time, waves, discharged)
    reverse, reverse_note = path_reverse(pumping, waves, params.positive("t_clock"))
    report.figure("stack_overdrive_v", overdrive)
    report.figure("path_reverse_fc", 1e15 * reverse)

    # device ratings, over the whole record from the end of the supply ramp
    everything = read_devices(Path(folder) / "run.sp", HV_MODELS + LV_MODELS + CAP_MODELS)
    devices = [device for device in everything if device.model in HV_MODELS]
    low_voltage = [device for device in everything if device.model in LV_MODELS]
    capacitors = [device for device in everything if device.model in CAP_MODELS]
    if not devices:
        raise MeasureError("the netlist holds no sg13_hv_pmos or sg13_hv_nmos device")
    if not low_voltage:
        raise MeasureError("the netlist holds no sg13_lv_pmos or sg13_lv_nmos device")
    if not capacitors:
        raise MeasureError("the netlist holds no cap_cmim")
    whole = Window(time, params["t_ramp"], params["t_stop"], "whole record")
    startup = Window(time, params["t_ramp"], params["t_meas"], "start-up window")
    overall = worst_stress(whole, devices, waves)
    first = worst_stress(startup, devices, waves)
    during = worst_stress(pumping, devices, waves)
    after = worst_stress(discharge, devices, waves)
    again = worst_stress(back, devices, waves)
    gate_bulk = worst_stress(whole, devices, waves, BULK_PAIRS)
    gate_bulk_first = worst_stress(startup, devices, waves, BULK_PAIRS)
    gate_bulk_again = worst_stress(back, devices, waves, BULK_PAIRS)
    junction = worst_junction(whole, devices, waves)
    low = worst_stress(whole, low_voltage, waves, LV_PAIRS)
    plates = worst_stress(whole, capacitors, waves, (("plates", "t", "m"),))
    mos = devices + low_voltage
    forward_start = worst_forward(startup, mos, waves)
    forward_off = worst_forward(discharge, mos, waves)
    forward_back = worst_forward(back, mos, waves)
    entries = (
        ("stress_v", overall), ("stress_startup_v", first), ("stress_pumping_v", during),
        ("stress_discharge_v", after), ("stress_return_v", again),
        ("stress_gb_v", gate_bulk), ("stress_gb_startup_v", gate_bulk_first), ("stress_gb_return_v", gate_bulk_again),
        ("junction_v", junction), ("lv_stress_v", low), ("cap_v", plates),
        ("forward_startup_v", forward_start), ("forward_discharge_v", forward_off), ("forward_return_v", forward_back),
    )
    for name, worst in entries:
        report.figure(name, worst.value)
    for name, worst in entries:
        report.note(f"{name}: {worst.describe()}")
    report.note(f"stack_overdrive_v: {overdrive_note}")
    report.note(f"path_reverse_fc: {reverse_note}")
    substrate_current(report, folder, waves, params, whole, mos)
    return report


def substrate_current(report, folder, waves, params, whole, devices):
    pmos = [device for device in devices if device.model.endswith("_pmos")]
    bias = worst_forward(whole, pmos, waves).value
    windows = {
        "startup": (params["t_ramp"], params["t_meas"]),
        "pumping": (params["t_meas"], params["t_off"]),
        "discharge": (params["t_off"], params["t_return"]),
        "return": (params["t_return"], params["t_stop"]),
    }
    substrate_figures(report, Substrate(Path(folder) / "run.sp", waves), windows, bias)


if __name__ == "__main__":
    sys.exit(main("no_load", measure))
