import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .netlist import read_devices, spice_number
from .waveform import Window

KELVIN = 273.15
REFERENCE = 300.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# clk_fast period: the collector junction charge of a well returns to its
# value after every period while the pump runs
CLOCK_PERIOD = 50e-9

# p+ junction of sg13g2_hv_pmos_psp (juncap2) in the kit's sg13g2_moshv_parm.lib:
# idsatrbot (A/m2) and phigbot (V) of the bottom, idsatrsti (A/m) and phigsti
# (V) of the edge, trj (C). only these ideal terms inject into the well; the
# srh and trap-assisted terms recombine in the junction
HV_PMOS_JUNCTION = {"idsatrbot": 3.0606e-08, "phigbot": 1.0641, "idsatrsti": 3.6127e-15, "phigsti": 1.3946, "trj": 21.0}

# pnpMPA_mod in the kit's sg13g2_hbt_mod.lib: is per um2 of emitter (dev_a),
# tnom, xti, eg and nf; ccb0 (F per um2 of collector), vjc and mjc for the
# well-to-substrate junction. fc is not given, so ngspice's 0.5 applies. the
# corner factors sgp_mpa_is and sgp_mpa_cjc are taken as 1 (hbt_typ)
PNP = {
    "is": 1.66e-19, "tnom": 27.0, "xti": 2.54, "eg": 1.17, "nf": 1.015,
    "ccb0": 970e-18, "vjc": 0.58, "mjc": 0.3, "fc": 0.5,
}

# pnpMPA subcircuit defaults
STAND_IN_DEFAULTS = {"a": 2e-12, "p": 6e-6, "ac": 13.33e-12}

SUBSTRATE = "sub"


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def gap_shift(kelvin):
    return -7.02e-4 * kelvin**2 / (1108.0 + kelvin)


def juncap_scale(gap, temperature):
    reference = HV_PMOS_JUNCTION["trj"] + KELVIN
    kelvin = temperature + KELVIN
    gap_reference = gap + gap_shift(reference)
    gap_device = gap + gap_shift(kelvin)
    scale = (kelvin / reference) ** 1.5 * math.exp(
        0.5 * (gap_reference / thermal_voltage(reference) - gap_device / thermal_voltage(kelvin))
    )
    return scale**2


def mos_saturation(temperature, area, perimeter):
    """Saturation current of an hv PMOS p+ region of a given area (um2) and perimeter (um) at a temperature in C."""
    card = HV_PMOS_JUNCTION
    bottom = card["idsatrbot"] * 1e-12 * juncap_scale(card["phigbot"], temperature)
    edge = card["idsatrsti"] * 1e-6 * juncap_scale(card["phigsti"], temperature)
    return bottom * area + edge * perimeter


def pnp_saturation(temperature):
    """Saturation current per um2 of pnpMPA emitter at a temperature in C."""
    nominal = PNP["tnom"] + KELVIN
    kelvin = temperature + KELVIN
    exponent = (kelvin / nominal - 1) * PNP["eg"] / thermal_voltage(kelvin) + PNP["xti"] * math.log(kelvin / nominal)
    return PNP["is"] * math.exp(exponent)


def junction_ratio(temperature, bias, area, perimeter):
    """MOS junction current over stand-in collector current for one p+ region, at the same forward bias."""
    thermal = thermal_voltage(temperature + KELVIN)
    bias = max(bias, 0.0)
    return (
        mos_saturation(temperature, area, perimeter) * math.exp(bias / thermal)
        / (area * pnp_saturation(temperature) * math.exp(bias / (PNP["nf"] * thermal)))
    )


def built_in_shift(kelvin):
    thermal = thermal_voltage(kelvin)
    argument = -(1.16 + gap_shift(kelvin)) / (2 * thermal) + 1.1150877 / (2 * thermal_voltage(REFERENCE))
    return -2 * thermal * (1.5 * math.log(kelvin / REFERENCE) + argument)


def collector_junction(temperature):
    """Zero-bias capacitance per um2 and built-in voltage of the stand-in collector junction, as ngspice scales them."""
    nominal = PNP["tnom"] + KELVIN
    kelvin = temperature + KELVIN
    grading = PNP["mjc"]
    built_in_reference = (PNP["vjc"] - built_in_shift(nominal)) / (nominal / REFERENCE)
    old = (PNP["vjc"] - built_in_reference) / built_in_reference
    capacitance = PNP["ccb0"] / (1 + grading * (4e-4 * (nominal - REFERENCE) - old))
    built_in = kelvin / REFERENCE * built_in_reference + built_in_shift(kelvin)
    new = (built_in - built_in_reference) / built_in_reference
    capacitance *= 1 + grading * (4e-4 * (kelvin - REFERENCE) - new)
    return capacitance, built_in


def depletion_charge(bias, capacitance, built_in):
    """Charge of a junction at a forward bias, with ngspice's linear extension above fc times the built-in voltage."""
    grading, corner = PNP["mjc"], PNP["fc"]
    knee = corner * built_in
    below = np.minimum(bias, knee)
    charge = built_in * (1 - (1 - below / built_in) ** (1 - grading)) / (1 - grading)
    above = np.maximum(bias - knee, 0.0)
    slope = 1 - corner * (1 + grading)
    extra = (slope * above + grading / (2 * built_in) * ((knee + above) ** 2 - knee**2)) / (1 - corner) ** (1 + grading)
    return capacitance * (charge + extra)


@dataclass
class StandIn:
    name: str
    base: str
    area: float
    perimeter: float
    collector_area: float


def read_stand_ins(deck):
    stand_ins = []
    for device in read_devices(deck, ("pnpmpa",)):
        collector = device.nodes["c"]
        if collector != SUBSTRATE:
            raise MeasureError(
                f"the collector of the pnpMPA stand-in {device.name} is on {collector}, not on {SUBSTRATE},"
                f" so i(vsub) leaves its current out"
            )
        if "m" in device.params:
            raise MeasureError(f"the pnpMPA stand-in {device.name} carries m=, which ngspice can drop on a subcircuit")
        sizes = {
            key: spice_number(device.params[key], device.name) if key in device.params else default
            for key, default in STAND_IN_DEFAULTS.items()
        }
        if sizes["a"] <= 0:
            raise MeasureError(f"the pnpMPA stand-in {device.name} has no emitter area")
        stand_ins.append(
            StandIn(device.name, device.nodes["b"], sizes["a"] * 1e12, sizes["p"] * 1e6, sizes["ac"] * 1e12)
        )
    if not stand_ins:
        raise MeasureError(f"{deck} holds no pnpMPA stand-in, so i(vsub) carries no substrate current")
    return stand_ins


def deck_temperature(deck):
    text = Path(deck).read_text(encoding="latin-1")
    found = re.findall(r"^\s*\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise MeasureError(f"{deck} has no .temp line, so the junction ratio has no temperature")
    return spice_number(found[-1], f"{deck} .temp")


class Substrate:
    """Clock-period means of the stand-ins' collector current, with their collector junction charge taken out."""

    def __init__(self, deck, waves):
        self.temperature = deck_temperature(deck)
        self.stand_ins = read_stand_ins(deck)
        self.time = waves.time
        current = waves["isub"]

        capacitance, built_in = collector_junction(self.temperature)
        stored = np.zeros_like(self.time)
        for stand_in in self.stand_ins:
            if stand_in.base not in waves:
                raise MeasureError(f"no vector for node {stand_in.base} (base of {stand_in.name})")
            stored += depletion_charge(-waves[stand_in.base], capacitance * stand_in.collector_area, built_in)

        # the charge that left through sub, less what the collector junctions took up
        steps = np.diff(self.time) * (current[1:] + current[:-1]) / 2
        self.charge = np.concatenate(([0.0], np.cumsum(steps))) + (stored - stored[0])

    def ratio(self, bias):
        """The largest r of any stand-in, and that stand-in."""
        return max(
            (junction_ratio(self.temperature, bias, stand_in.area, stand_in.perimeter), stand_in.name)
            for stand_in in self.stand_ins
        )

    def window(self, start, stop, label):
        """Largest clock-period mean and the charge in a window, both of the collector current alone."""
        Window(self.time, start, stop, label)
        if stop - start < CLOCK_PERIOD:
            raise MeasureError(f"{label} is shorter than one clock period")
        ends = self.time[(self.time >= start + CLOCK_PERIOD) & (self.time <= stop)]
        ends = np.concatenate(([start + CLOCK_PERIOD], ends, [stop]))
        means = (np.interp(ends, self.time, self.charge) - np.interp(ends - CLOCK_PERIOD, self.time, self.charge))
        total = float(np.interp(stop, self.time, self.charge) - np.interp(start, self.time, self.charge))
        return float(means.max()) / CLOCK_PERIOD, total


def substrate_figures(report, substrate, windows, bias):
    """Figures of the substrate current estimate: each window's peak and charge, the largest peak and r."""
    ratio, largest = substrate.ratio(bias)
    scale = 1 + ratio
    peaks = []
    for name, (start, stop) in windows.items():
        peak, charge = substrate.window(start, stop, f"{name} window")
        peaks.append(scale * peak)
        report.figure(f"substrate_{name}_mean_ua", 1e6 * peaks[-1])
        report.figure(f"substrate_{name}_pc", 1e12 * scale * charge)
    report.figure("substrate_mean_peak_ua", 1e6 * max(peaks))
    report.figure("substrate_ratio", ratio)
    report.note(
        f"substrate current: estimate from i(vsub) of {len(substrate.stand_ins)} pnpMPA stand-ins, as"
        f" {CLOCK_PERIOD * 1e9:g} ns means with the collector junction charge taken out, times 1 + r"
        f" = {scale:.4g}, r being the largest ratio of hv PMOS p+ junction to stand-in current (at"
        f" {largest}) at {substrate.temperature:g} C and {max(bias, 0.0):.3g} V forward"
    )
