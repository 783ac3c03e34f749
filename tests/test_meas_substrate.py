import math

import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas.bench import Report
from raise_meas.rawfile import read_raw, write_raw
from raise_meas.substrate import (
    CLOCK_PERIOD, Substrate, collector_junction, depletion_charge, junction_ratio, mos_saturation,
    pnp_saturation, substrate_figures, thermal_voltage,
)

NS = 1e-9
BIAS = 0.6
RATIO = junction_ratio(27.0, BIAS, 1.36, 8.68)
WINDOWS = {"startup": (100 * NS, 600 * NS), "pumping": (600 * NS, 2000 * NS)}

# stand-in collector areas in um2: the first one's junction takes up 2.4 pC over
# the start-up ramp, against 1 pC of collector current in that window
AREAS = {"w1": 1600.0, "w2": 60.0}

DECK = """* substrate case
.temp 27
xdut sub w1 w2 pump
.subckt pump sub well1 well2
xq1 sub well1 p1 pnpMPA a=3.4p p=21.4u ac=1600p pc=80u
xq2 sub well2 p2 pnpMPA a=1.36p p=8.68u ac=60p pc=31u
.ends pump
.end
"""


def well_voltages(time):
    ramp = 1.25 * (1 - np.cos(np.pi * np.minimum(time / 500.0, 1.0)))
    return {
        "w1": 1.2 + ramp + np.sin(2 * np.pi * time / 50.0),
        "w2": 1.5 + ramp + 0.8 * np.cos(2 * np.pi * time / 50.0),
    }


def collector_current(time, startup=2e-6):
    current = np.where((time >= 100) & (time <= 600), startup, 0.0)
    current = np.where(time > 600, 0.5e-6, current)
    return current + np.where((time >= 1200) & (time <= 1250), 4e-6, 0.0)


def stored_charge(wells, temperature=27.0):
    capacitance, built_in = collector_junction(temperature)
    return sum(depletion_charge(-wells[node], capacitance * area, built_in) for node, area in AREAS.items())


def substrate_run(folder, deck=DECK, startup=2e-6, drop=None):
    time = np.arange(0.0, 2000.0 + 0.125, 0.25)
    wells = well_voltages(time)
    displacement = -np.gradient(stored_charge(wells), time * NS)
    vectors = {"time": time * NS, "isub": collector_current(time, startup) + displacement}
    vectors.update({f"v({node})": values for node, values in wells.items()})
    if drop:
        del vectors[drop]
    write_raw(folder / "run.raw", vectors)
    (folder / "run.sp").write_text(deck)
    return read_raw(folder / "run.raw"), folder / "run.sp"


def figures(folder, **changes):
    waves, deck = substrate_run(folder, **changes)
    report = Report()
    substrate_figures(report, Substrate(deck, waves), WINDOWS, BIAS)
    return report


# model cards

def test_saturation_currents_at_their_reference_temperatures():
    assert mos_saturation(21.0, 1.0, 0.0) == pytest.approx(3.0606e-20, rel=1e-12)
    assert mos_saturation(21.0, 0.0, 1.0) == pytest.approx(3.6127e-21, rel=1e-12)
    assert pnp_saturation(27.0) == pytest.approx(1.66e-19, rel=1e-12)


# ngspice 45 with the kit's models (mos_tt, hbt_typ): a pnpMPA with a 10 um2 emitter at
# 0.5 V forward, the charge into a 20 um2 collector as its base rises from 0 to 3 V, and an
# hv PMOS with a 10 um2 source forward biased at 0.7 V, where its ideal term dominates at 85 C
NGSPICE = {
    -40.0: {"collector_a": 8.767177e-14, "charge_c": 3.9453128e-14},
    27.0: {"collector_a": 3.090456e-10, "charge_c": 4.1420559e-14},
    85.0: {"collector_a": 3.363718e-08, "charge_c": 4.2385473e-14},
}


@pytest.mark.parametrize("temperature", sorted(NGSPICE))
def test_stand_in_against_ngspice(temperature):
    thermal = thermal_voltage(temperature + 273.15)
    collector = 10 * pnp_saturation(temperature) * math.exp(0.5 / (1.015 * thermal))
    assert collector == pytest.approx(NGSPICE[temperature]["collector_a"], rel=1e-2)
    capacitance, built_in = collector_junction(temperature)
    charge = depletion_charge(0.0, 20 * capacitance, built_in) - depletion_charge(-3.0, 20 * capacitance, built_in)
    assert charge == pytest.approx(NGSPICE[temperature]["charge_c"], rel=2e-3)


@pytest.mark.parametrize("temperature, bias, current", [(27.0, 0.7, 1.991299e-07), (85.0, 0.5, 5.243913e-08)])
def test_edge_term_against_ngspice(temperature, bias, current):
    # ngspice: an hv PMOS source of ps = 40 um less one of ps = 0, both w = 10 um; the kit's
    # card gives the 10 um gate edge no ideal current, so 30 um of edge remain
    thermal = thermal_voltage(temperature + 273.15)
    assert mos_saturation(temperature, 0.0, 30.0) * math.exp(bias / thermal) == pytest.approx(current, rel=2e-2)


def test_ratio_against_ngspice():
    assert junction_ratio(85.0, 0.7, 10.0, 0.0) == pytest.approx(9.382558e-06 / 1.926315e-05, rel=0.05)


def test_ratio_grows_with_bias_by_the_stand_in_ideality():
    thermal = thermal_voltage(300.15)
    growth = junction_ratio(27.0, 0.7, 3.4, 21.4) / junction_ratio(27.0, 0.0, 3.4, 21.4)
    assert growth == pytest.approx(math.exp(0.7 / thermal * (1 - 1 / 1.015)), rel=1e-9)
    assert junction_ratio(27.0, -0.3, 3.4, 21.4) == junction_ratio(27.0, 0.0, 3.4, 21.4)


def test_ratio_is_the_largest_of_the_stand_ins(tmp_path):
    # the rectifier's region has the larger perimeter for its area
    ratio = figures(tmp_path).values()["substrate_ratio"]
    assert ratio == pytest.approx(junction_ratio(27.0, BIAS, 1.36, 8.68), rel=1e-12)
    assert ratio > junction_ratio(27.0, BIAS, 3.4, 21.4)
    swapped = DECK.replace("a=1.36p p=8.68u", "a=1.36p p=4u")
    ratio = figures(tmp_path, deck=swapped).values()["substrate_ratio"]
    assert ratio == pytest.approx(junction_ratio(27.0, BIAS, 3.4, 21.4), rel=1e-12)


# estimate

def test_peak_and_charge_of_the_collector_current(tmp_path):
    scale = 1 + RATIO
    report = figures(tmp_path)
    values = report.values()
    assert values["substrate_startup_mean_ua"] == pytest.approx(2.0 * scale, rel=1e-4)
    assert values["substrate_pumping_mean_ua"] == pytest.approx(4.5 * scale, rel=1e-4)
    assert values["substrate_mean_peak_ua"] == pytest.approx(4.5 * scale, rel=1e-4)
    assert values["substrate_startup_pc"] == pytest.approx(1.0 * scale, rel=1e-4)
    assert values["substrate_pumping_pc"] == pytest.approx(0.9 * scale, rel=2e-3)
    assert values["substrate_ratio"] == pytest.approx(scale - 1, rel=1e-12)
    assert "2 pnpMPA stand-ins" in report.notes[0]


def test_displacement_dominates_the_raw_current(tmp_path):
    waves, _ = substrate_run(tmp_path)
    assert np.max(waves["isub"]) > 5 * 4.5e-6


@pytest.mark.parametrize("startup, peak", [(2e-6, 4.5), (6e-6, 6.0)])
def test_peak_takes_the_larger_window(tmp_path, startup, peak):
    values = figures(tmp_path, startup=startup).values()
    assert values["substrate_mean_peak_ua"] == pytest.approx(peak * (1 + RATIO), rel=1e-4)


def test_collector_area_is_read_from_the_netlist(tmp_path):
    # with half the collector area the start-up ramp's junction charge is no longer taken out
    values = figures(tmp_path, deck=DECK.replace("ac=1600p", "ac=800p")).values()
    assert values["substrate_startup_pc"] / (1 + RATIO) > 1.3


def test_temperature_comes_from_the_deck(tmp_path):
    report = figures(tmp_path, deck=DECK.replace(".temp 27", ".temp 85"))
    assert report.values()["substrate_ratio"] == pytest.approx(junction_ratio(85.0, BIAS, 1.36, 8.68), rel=1e-12)


# bad input

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("xq1 sub well1", "xq1 0 well1", "collector of the pnpMPA stand-in xdut.xq1 is on 0"),
        ("ac=60p", "ac=sixty", "cannot read 'sixty'"),
        ("a=1.36p", "a=0", "has no emitter area"),
        ("pc=31u", "pc=31u m=2", "carries m="),
        (".temp 27\n", "", "no .temp line"),
    ],
)
def test_bad_deck_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, deck=DECK.replace(old, new))


def test_deck_without_stand_ins_fails(tmp_path):
    deck = "\n".join(line for line in DECK.splitlines() if not line.startswith("xq"))
    with pytest.raises(MeasureError, match="no pnpMPA stand-in"):
        figures(tmp_path, deck=deck)


@pytest.mark.parametrize("drop, message", [("isub", "no vector isub"), ("v(w2)", "base of xdut.xq2")])
def test_missing_vector_fails(tmp_path, drop, message):
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, drop=drop)


def test_window_shorter_than_a_period_fails(tmp_path):
    waves, deck = substrate_run(tmp_path)
    substrate = Substrate(deck, waves)
    with pytest.raises(MeasureError, match="shorter than one clock period"):
        substrate.window(100 * NS, 100 * NS + CLOCK_PERIOD / 2, "short window")
