import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import Report, load, main
from .netlist import GROUND, read_devices
from .waveform import Window, value_at

DISCHARGED = 0.2

# figure name, terminal pair; gate to bulk is its own figure, because it
# depends on where the bulk is tied (substrate or an isolated well), not on
# the channel
CHANNEL_PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"))
BULK_PAIRS = (("vgb", "g", "b"),)
PAIRS = CHANNEL_PAIRS + BULK_PAIRS

# terminals that form a junction with the p-substrate (nmos n+ diffusion, pmos n-well);
# for an nmos in an isolated p-well the n-ring sits on its drain, so the drain
# voltage is also that ring's junction to the substrate
JUNCTIONS = {"sg13_hv_nmos": ("d", "s"), "sg13_hv_pmos": ("b",)}


class Stress:
    def __init__(self, value, device, pair, instant):
        self.value = value
        self.device = device
        self.pair = pair
        self.instant = instant

    def describe(self):
        _, first, second = next(entry for entry in PAIRS if entry[0] == self.pair)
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


class Nodes:
    def __init__(self, window, waves):
        self.window = window
        self.waves = waves
        self.local = {}

    def __call__(self, device, terminal):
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


def measure(folder):
    waves, params = load(folder, "no_load")
    time = waves.time
    vdd = params.positive("vdd")
    t_off = params["t_off"]
    pumping = Window(time, params["t_meas"], t_off, "pumping window")
    discharge = Window(time, t_off, params["t_stop"], "discharge window")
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
    released = float(falls[0])
    pumped = value_at(time, vout, released)
    if pumped < 2 * vdd:
        raise MeasureError(
            f"vout is {pumped:.4g} V when en falls, below 2 vdd ({2 * vdd:g} V), so the pump never ran"
        )
    tail = Window(time, released, params["t_stop"], "discharge window")
    discharged = tail.first_reach(vout, DISCHARGED, "fall")
    if discharged is None:
        raise MeasureError(
            f"vout never falls below {DISCHARGED} V after en falls (last value {vout[-1]:.4g} V)"
        )
    report.figure("discharge_us", 1e6 * (discharged - released))
    report.figure("peak_discharge_ma", 1e3 * discharge.maximum(waves["idis"]))

    # device stress
    devices = read_devices(Path(folder) / "run.sp")
    if not devices:
        raise MeasureError("the netlist holds no sg13_hv_pmos or sg13_hv_nmos device")
    during = worst_stress(pumping, devices, waves)
    after = worst_stress(discharge, devices, waves)
    overall = max(during, after, key=lambda stress: stress.value)
    report.figure("stress_v", overall.value)
    report.figure("stress_pumping_v", during.value)
    report.figure("stress_discharge_v", after.value)
    whole = Window(time, params["t_meas"], params["t_stop"], "stress window")
    gate_bulk = worst_stress(whole, devices, waves, BULK_PAIRS)
    junction = worst_junction(whole, devices, waves)
    report.figure("stress_gb_v", gate_bulk.value)
    report.figure("junction_v", junction.value)
    report.note(f"stress_v: {overall.describe()}")
    report.note(f"stress_pumping_v: {during.describe()}")
    report.note(f"stress_discharge_v: {after.describe()}")
    report.note(f"stress_gb_v: {gate_bulk.describe()}")
    report.note(f"junction_v: {junction.describe()}")
    return report


if __name__ == "__main__":
    sys.exit(main("no_load", measure))
