"""Draws cells/raise_core.sp as one flat cell and writes build/layout/raise_core.gds.

Branch a is drawn left of the centre line and mirrored into branch b, so that
both branches carry the same wiring. Run from the project root.
"""
import math
import sys
from pathlib import Path

import gdstk

# device sizes from cells/raise_core.sp, in um
SIZES = {
    "switch": {"w": 10.0, "l": 0.45, "ng": 2},
    "aux": {"w": 6.0, "l": 0.45, "ng": 2},
    "diode": {"w": 10.0, "l": 0.45, "ng": 2},
    "rectifier": {"w": 4.0, "l": 0.45, "ng": 1},
    "peak_switch": {"w": 4.0, "l": 0.45, "ng": 1},
    "well_switch": {"w": 2.0, "l": 0.45, "ng": 2},
    "pump": 57.7,
    "reservoir": 57.7,
    "peak": 57.7,
    "kick": 10.0,
}

GDS = "build/layout/raise_core.gds"
WELLS = "cells/raise_core_wells.sp"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0),
    "mim": (36, 0), "vmim": (129, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
CUTS = {"cont", "v1", "v2", "v3", "v4", "vmim", "tv1"}

GRID = 0.005

# device rules
GATE_END = 0.18          # poly beyond activ
OUTER_DIFF = 0.34        # activ beyond the outer gate
INNER_DIFF = 0.38        # activ between gates
CONT = 0.16
CONT_PITCH = 0.34
COLUMN = 0.21            # metal1 over a contact column, wide enough for via1
VIA = 0.19
TOPVIA = 0.42
MIM_VIA_PITCH = 1.26

# cap plates: metal5 beyond mim, topmetal1 beyond mim
M5_OVER_MIM = 0.6
TM1_OVER_MIM = 0.65

# floorplan, distance u from the centre line
# kick lines run beside the kick capacitors, not under them, to keep k1 and k2 apart
KICK_LINES = {"inner": 1.8, "outer": 4.8}
LINE_WIDTH = 2.0
KICK_U = 8.0             # inner mim edge of the kick capacitors
GATE_STACK_U = KICK_U + SIZES["kick"] + 2.2
TILE_EDGE_U = GATE_STACK_U + 1.8       # well edge of every tile on the centre side
TRUNK_U = {1: TILE_EDGE_U + 20.0, 2: TILE_EDGE_U + 22.5, 3: TILE_EDGE_U + 20.0, 4: TILE_EDGE_U + 22.5}
PUMP_U = TILE_EDGE_U + 28.6            # inner mim edge of the pump capacitors
ROW_PITCH = 61.0
BOTTOM = 5.0             # lowest mim edge of the pump columns
PEAK_TOP = -9.5          # peak capacitors below the plate bus crossings

# well tie ring
RING_GAP = 0.8
RING_WIDTH = 0.5
WELL_OVER_TIE = 0.62
WELL_SPACE = 1.8         # wells on different nets
TIE_GAP = 1.0            # well to the substrate tie around its column


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self):
        self.shapes = {name: [] for name in LAYERS}
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes[layer].append((x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        self.labels.append((metal, text, snap(x), snap(y)))

    def via(self, lower, x, y, nx=1, ny=1):
        # cut array with square landing pads on both metals
        cut = VIAS[lower]
        size = TOPVIA if cut == "tv1" else VIA
        pitch = 2 * size + (0.0 if cut == "tv1" else 0.1)
        upper = METALS[METALS.index(lower) + 1]
        width = (nx - 1) * pitch + size
        height = (ny - 1) * pitch + size
        for i in range(nx):
            for j in range(ny):
                self.square(cut, x - width / 2 + size / 2 + i * pitch, y - height / 2 + size / 2 + j * pitch, size)
        # pads meet the minimum areas: 0.31 um on metal1, 0.39 um above, 1.64 um on topmetal1
        low = 0.1 if cut == "tv1" else 0.05
        high = 0.42 if cut == "tv1" else 0.05
        least = 0.31 if lower == "m1" else 0.39
        low_w, low_h = max(width + 2 * low, least), max(height + 2 * low, least)
        self.rect(lower, x - low_w / 2, y - low_h / 2, x + low_w / 2, y + low_h / 2)
        least = 1.64 if upper == "tm1" else 0.39
        top_w = max(width + 2 * high, least)
        top_h = max(height + 2 * high, least)
        self.rect(upper, x - top_w / 2, y - top_h / 2, x + top_w / 2, y + top_h / 2)

    def stack(self, lower, upper, x, y, nx=1, ny=1):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y, nx, ny)

    def mirrored(self):
        copy = Drawing()
        for layer, boxes in self.shapes.items():
            copy.shapes[layer] = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes]
        return copy


def contacts(d, x, y0, y1):
    count = max(1, int((y1 - y0 - 2 * 0.07 - CONT) / CONT_PITCH) + 1)
    span = (count - 1) * CONT_PITCH + CONT
    start = (y0 + y1) / 2 - span / 2 + CONT / 2
    for i in range(count):
        d.square("cont", x, start + i * CONT_PITCH, CONT)


def mos(d, x0, y0, size):
    """hv pmos with vertical fingers and the gates joined above the activ;
    returns the column centres (source first) and the gate contact centre."""
    fingers = size["ng"]
    finger = size["w"] / fingers
    length = size["l"]
    width = 2 * OUTER_DIFF + fingers * length + (fingers - 1) * INNER_DIFF
    top = y0 + finger
    d.rect("activ", x0, y0, x0 + width, top)
    d.rect("psd", x0 - 0.18, y0 - 0.4, x0 + width + 0.18, top + 0.4)

    columns = []
    gates = []
    for index in range(fingers + 1):
        columns.append(x0 + 0.15 if index == 0 else gates[-1][1] + 0.11 + CONT / 2)
        if index < fingers:
            left = x0 + OUTER_DIFF + index * (length + INNER_DIFF)
            gates.append((left, left + length))
    for column in columns:
        contacts(d, column, y0, top)
        d.rect("m1", column - COLUMN / 2, y0, column + COLUMN / 2, top)
    for left, right in gates:
        d.rect("poly", left, y0 - GATE_END, right, top + 0.56)
    d.rect("poly", gates[0][0], top + GATE_END, gates[-1][1], top + 0.56)
    gate = ((gates[0][0] + gates[-1][1]) / 2, top + 0.38)
    d.square("cont", gate[0], gate[1], CONT)
    d.rect("m1", gate[0] - 0.26, gate[1] - 0.13, gate[0] + 0.26, gate[1] + 0.13)
    d.via("m1", gate[0], gate[1])
    return columns, gate, width


def contact_row(d, x0, x1, y, pitch=0.6):
    count = int((x1 - x0 - 0.3) / pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        d.square("cont", start + i * pitch, y, CONT)


def ring(d, x0, y0, x1, y1, substrate=False):
    """tie ring with inner edges x0..x1, y0..y1: n+ in a well with thick oxide,
    or p+ on the substrate"""
    w = RING_WIDTH
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for side in sides:
        d.rect("activ", *side)
        d.rect("m1", *side)
    pitch = 0.6
    for cy in (y0 - w / 2, y1 + w / 2):
        contact_row(d, x0 - w, x1 + w, cy, pitch)
    for cx in (x0 - w / 2, x1 + w / 2):
        count = int((y1 - y0 - 0.3) / pitch)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            d.square("cont", cx, start + i * pitch, CONT)
    if substrate:
        d.rect("psd", x0 - w - 0.15, y0 - w - 0.15, x1 + w + 0.15, y0 + 0.15)
        d.rect("psd", x0 - w - 0.15, y1 - 0.15, x1 + w + 0.15, y1 + w + 0.15)
        d.rect("psd", x0 - w - 0.15, y0, x0 + 0.15, y1)
        d.rect("psd", x1 - 0.15, y0, x1 + w + 0.15, y1)
        return None
    edge = w + WELL_OVER_TIE
    well = (x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    d.rect("nwell", *well)
    d.rect("tgo", *well)
    return well


def capacitor(d, x0, y0, side):
    d.rect("mim", x0, y0, x0 + side, y0 + side)
    d.rect("m5", x0 - M5_OVER_MIM, y0 - M5_OVER_MIM, x0 + side + M5_OVER_MIM, y0 + side + M5_OVER_MIM)
    d.rect("tm1", x0 - TM1_OVER_MIM, y0 - TM1_OVER_MIM, x0 + side + TM1_OVER_MIM, y0 + side + TM1_OVER_MIM)
    count = int((side - 2 * 0.36 - TOPVIA) / MIM_VIA_PITCH) + 1
    margin = (side - (count - 1) * MIM_VIA_PITCH - TOPVIA) / 2
    for i in range(count):
        for j in range(count):
            x = x0 + margin + i * MIM_VIA_PITCH
            y = y0 + margin + j * MIM_VIA_PITCH
            d.rect("vmim", x, y, x + TOPVIA, y + TOPVIA)


def line(d, layer, x0, y0, x1, y1, width=0.3):
    # straight or L-shaped wire, horizontal first
    h = width / 2
    d.rect(layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    if y1 != y0:
        d.rect(layer, x1 - h, min(y0, y1) - h, x1 + h, max(y0, y1) + h)


def diffusions(size):
    """drawn area and perimeter of each p+ column of mos(), in um2 and um"""
    finger = size["w"] / size["ng"]
    widths = [OUTER_DIFF] + [INNER_DIFF] * (size["ng"] - 1) + [OUTER_DIFF]
    return [(width * finger, 2 * (width + finger)) for width in widths]


def well_switch(d, x0, top_bar):
    """well switch with both outer columns on its node, joined by an m1 bar at
    top_bar, and the middle column down to the well ring; returns the columns
    and the gate contact centre"""
    size = SIZES["well_switch"]
    cols, gate, width = mos(d, x0, 0.0, size)
    finger = size["w"] / size["ng"]
    for column in cols[0::2]:
        d.rect("m1", column - COLUMN / 2, finger, column + COLUMN / 2, top_bar + 0.15)
    d.rect("m1", cols[0] - COLUMN / 2, top_bar - 0.15, cols[-1] + COLUMN / 2, top_bar + 0.15)
    return cols, gate


class Placed:
    """a block drawn in local coordinates, copied into the core shifted by
    (shift, base); its well box is kept in local coordinates"""

    def place(self, d, local, shift, base):
        self.shift, self.base = shift, base
        for layer, boxes in local.shapes.items():
            for x0, y0, x1, y1 in boxes:
                d.rect(layer, x0 + shift, y0 + base, x1 + shift, y1 + base)

    def at(self, x, y):
        return x + self.shift, y + self.base

    def well_box(self):
        x0, y0 = self.at(self.well[0], self.well[1])
        x1, y1 = self.at(self.well[2], self.well[3])
        return x0, y0, x1, y1

    def ring_left(self, y):
        x, _ = self.at(self.inner[0] - RING_WIDTH / 2, 0)
        return x, self.base + y

    def add_emitters(self, net, size, columns):
        regions = diffusions(size)
        for index in columns:
            area, perimeter = regions[index]
            self.emitters.append((net, area, perimeter))


class Tile(Placed):
    """one stage of a branch: main switch, off auxiliary, start-up diode and
    the two well switches in a well of their own, drawn in local coordinates
    and shifted so that the well's centre-side edge lies at TILE_EDGE_U"""

    def __init__(self, d, base, nets, first=False):
        well_net, input_net, output_net = nets
        main = SIZES["switch"]
        aux = SIZES["aux"]
        diode = SIZES["diode"]
        switch = SIZES["well_switch"]
        local = Drawing()
        main_cols, main_gate, main_width = mos(local, 0.0, 0.0, main)
        aux_x = main_width + 1.0
        aux_cols, aux_gate, aux_width = mos(local, aux_x, 0.0, aux)
        diode_x = aux_x + aux_width + 1.0
        diode_cols, diode_gate, diode_width = mos(local, diode_x, 0.0, diode)
        main_top = main["w"] / main["ng"]
        aux_top = aux["w"] / aux["ng"]
        diode_top = diode["w"] / diode["ng"]
        self.gap_x = main_width + 0.5

        # well switches on the outer side: x from the input node, y from the output node
        bar_y = main_top + 1.0
        switch_width = 2 * OUTER_DIFF + 2 * switch["l"] + INNER_DIFF
        switch_bar = switch["w"] / switch["ng"] + 1.0
        x_cols, x_gate = well_switch(local, -0.8 - switch_width, bar_y)
        y_cols, y_gate = well_switch(local, -1.6 - 2 * switch_width, switch_bar)

        # input node: main and diode sources, x and the y gate joined above the gate contact
        right = diode_cols[-1] + COLUMN / 2
        for column in main_cols[0::2]:
            local.rect("m1", column - COLUMN / 2, main_top, column + COLUMN / 2, bar_y + 0.15)
        for column in diode_cols[0::2]:
            local.rect("m1", column - COLUMN / 2, diode_top, column + COLUMN / 2, bar_y + 0.15)
        local.rect("m1", y_cols[1] - 0.16, bar_y - 0.15, right, bar_y + 0.15)
        if not first:
            local.rect("m1", aux_gate[0] - 0.1, aux_gate[1], aux_gate[0] + 0.1, bar_y)
        local.via("m1", main_gate[0], bar_y)
        local.via("m1", y_cols[1], bar_y)
        line(local, "m2", y_gate[0], y_gate[1], y_cols[1], bar_y)

        # output node: main drains, aux sources and the diode drain on a bar
        # under the devices, out on metal2 past the y switch and the x gate
        out_y = -0.7
        local.rect("m1", main_cols[1] - COLUMN / 2, out_y - 0.15, diode_cols[1] + COLUMN / 2, out_y + 0.15)
        for column in main_cols[1::2] + aux_cols[0::2] + diode_cols[1::2]:
            local.rect("m1", column - COLUMN / 2, out_y, column + COLUMN / 2, 0.0)

        # diode gate on its drain, up the middle column to the gate contact
        local.rect("m1", diode_cols[1] - COLUMN / 2, diode_top, diode_cols[1] + COLUMN / 2, diode_gate[1])
        local.via("m1", main_cols[1], out_y)
        local.via("m1", y_cols[0], switch_bar)
        line(local, "m2", main_cols[1], out_y, y_cols[0], switch_bar)
        line(local, "m2", x_gate[0], x_gate[1], x_gate[0], out_y)
        self.out_x, self.out_y = y_cols[0], out_y
        self.vout_x = aux_cols[-1]
        local.via("m1", self.vout_x, out_y)

        # well: the ring, and the middle columns of both well switches
        inner = (-1.6 - 2 * switch_width - RING_GAP, -1.3, diode_x + diode_width + RING_GAP, bar_y + 0.65)
        for column in (x_cols[1], y_cols[1]):
            local.rect("m1", column - COLUMN / 2, inner[1], column + COLUMN / 2, 0.0)
        well = ring(local, *inner)

        # gate node: aux drains to the main gate, and out to the kick capacitor
        gate_y = aux_top / 2
        for column in aux_cols[1::2]:
            local.via("m1", column, gate_y)
        shift = -(TILE_EDGE_U + well[2])
        stack_x = -GATE_STACK_U - shift
        line(local, "m2", aux_cols[-2], gate_y, self.gap_x, main_gate[1])
        line(local, "m2", main_gate[0], main_gate[1], self.gap_x, main_gate[1])
        line(local, "m2", self.gap_x, gate_y, stack_x, gate_y)

        self.labels = [(well_net, inner[0] - RING_WIDTH / 2, bar_y)]
        self.emitters = []
        self.add_emitters(input_net, main, [0, 2])
        self.add_emitters(input_net, switch, [0, 2])
        self.add_emitters(output_net, main, [1])
        self.add_emitters(output_net, aux, [0, 2])
        self.add_emitters(output_net, switch, [0, 2])
        self.add_emitters(input_net, diode, [0, 2])
        self.add_emitters(output_net, diode, [1])
        self.well_net = well_net
        self.main_cols, self.aux_cols = main_cols, aux_cols
        self.main_gate, self.aux_gate = main_gate, aux_gate
        self.bar_y, self.gate_y, self.inner, self.well = bar_y, gate_y, inner, well
        self.place(d, local, shift, base)

    def gate_stack(self):
        return self.at(-GATE_STACK_U - self.shift, self.gate_y)

    def input_pad(self):
        return self.at(self.main_gate[0], self.bar_y)

    def output_pad(self):
        return self.at(self.out_x, self.out_y)

    def vout_pad(self):
        return self.at(self.vout_x, self.out_y)

    def aux_gate_pad(self):
        return self.at(*self.aux_gate)


class SingleDevice(Placed):
    """one pmos with its two well switches in a well of their own: source on a
    metal2 pad, drain on a metal2 pad under the device; the well's
    centre-side edge lies at u"""

    def __init__(self, d, base, nets, u=TILE_EDGE_U, size=SIZES["rectifier"]):
        well_net, source_net, drain_net = nets
        switch = SIZES["well_switch"]
        local = Drawing()
        cols, gate, width = mos(local, 0.0, 0.0, size)
        top = size["w"] / size["ng"]
        switch_width = 2 * OUTER_DIFF + 2 * switch["l"] + INNER_DIFF
        switch_bar = switch["w"] / switch["ng"] + 1.0

        # source pad, and the x switch on the source beside it
        self.source_y = top / 2
        local.via("m1", cols[0], self.source_y)
        x_x = width + 0.8
        x_cols, x_gate = well_switch(local, x_x, switch_bar)
        local.via("m1", x_cols[0], switch_bar)
        line(local, "m2", cols[0], self.source_y, x_cols[0], switch_bar)

        # drain pad under the device; the y switch and the x gate join it on metal2
        self.drain_y = -0.7
        local.rect("m1", cols[1] - COLUMN / 2, self.drain_y, cols[1] + COLUMN / 2, 0.0)
        local.via("m1", cols[1], self.drain_y)
        y_x = x_x + switch_width + 0.8
        y_cols, y_gate = well_switch(local, y_x, switch_bar)
        local.via("m1", y_cols[0], switch_bar)
        line(local, "m2", cols[1], self.drain_y, y_cols[0], switch_bar)
        line(local, "m2", x_gate[0], x_gate[1], x_gate[0], self.drain_y)

        # y gate on the source
        line(local, "m2", y_gate[0], y_gate[1], y_gate[0], switch_bar + 0.7)
        line(local, "m2", y_gate[0], switch_bar + 0.7, x_cols[0], switch_bar)

        inner = (-RING_GAP, -1.3, y_x + switch_width + RING_GAP, gate[1] + 0.7)
        for column in (x_cols[1], y_cols[1]):
            local.rect("m1", column - COLUMN / 2, inner[1], column + COLUMN / 2, 0.0)
        well = ring(local, *inner)

        self.labels = [(well_net, inner[0] - RING_WIDTH / 2, self.source_y)]
        self.emitters = []
        self.add_emitters(source_net, size, [0])
        self.add_emitters(source_net, switch, [0, 2])
        self.add_emitters(drain_net, size, [1])
        self.add_emitters(drain_net, switch, [0, 2])
        self.well_net = well_net
        self.cols, self.gate, self.inner, self.well = cols, gate, inner, well
        self.place(d, local, -(u + well[2]), base)

    def source_pad(self):
        return self.at(self.cols[0], self.source_y)

    def drain_pad(self):
        return self.at(self.cols[1], self.drain_y)


def layout():
    pump = SIZES["pump"]
    kick = SIZES["kick"]
    half = Drawing()
    labels = []
    wells = []
    emitters = []

    # branch a stage rows: tile base heights, the reservoir sits below them
    reservoir_top = BOTTOM + SIZES["reservoir"] + M5_OVER_MIM
    rect_base = reservoir_top + 5.2
    peak_base = rect_base + 10.5
    bases = {1: rect_base + 21.0}
    bases[2] = bases[1] + 26.0
    bases[3] = BOTTOM + 2 * ROW_PITCH + 8.0
    bases[4] = BOTTOM + 3 * ROW_PITCH - 11.0
    bases[5] = BOTTOM + 3 * ROW_PITCH + 23.0

    # pump capacitors a1..a4, bottom plates on d1 d2 d1 d2 through tongues to the
    # plate buses outside the column, so that no bus runs under the other phase's plates
    pump_x = -(PUMP_U + pump)
    phases = {1: "d1", 2: "d2", 3: "d1", 4: "d2"}
    bus_x = {"d2": pump_x - 3.1, "d1": pump_x - 9.1}
    top_y = BOTTOM + 3 * ROW_PITCH + pump
    peak_y = PEAK_TOP - SIZES["peak"]
    for name, x in bus_x.items():
        low = peak_y if name == "d1" else -8.0
        half.rect("m4", x - 1.5, low, x + 1.5, top_y)
    for row in range(1, 5):
        y0 = BOTTOM + (row - 1) * ROW_PITCH
        capacitor(half, pump_x, y0, pump)
        bus = bus_x[phases[row]]
        for tongue in (0.25, 0.75):
            y = y0 + tongue * pump
            half.rect("m5", bus - 1.5, y - 2.5, pump_x, y + 2.5)
            half.via("m4", bus, y, 5, 8)

    # kick lines under the kick capacitors
    kick_lines = {"k1": -KICK_LINES["inner"], "k2": -KICK_LINES["outer"]}

    # stage tiles
    tiles = {}
    nodes = ["vdd", "a1", "a2", "a3", "a4", "vout"]
    for stage in range(1, 6):
        name = f"nw_sa{stage}" if stage < 5 else "nw_sao"
        tiles[stage] = Tile(half, bases[stage], (name, nodes[stage - 1], nodes[stage]), first=stage == 1)
    kick_of = {1: "k2", 2: "k1", 3: "k2", 4: "k1", 5: "k2"}
    gate_names = {1: "g_sa1", 2: "g_sa2", 3: "g_sa3", 4: "g_sa4", 5: "g_sao"}
    for stage, tile in tiles.items():
        gx, gy = tile.gate_stack()
        y0 = gy - kick / 2
        capacitor(half, -KICK_U - kick, y0, kick)
        half.stack("m2", "tm1", gx, gy)
        line(half, "tm1", -KICK_U - kick, gy, gx, gy, 1.64)
        line_x = kick_lines[kick_of[stage]]
        half.rect("m5", line_x + 1.0, gy - 1.5, -KICK_U, gy + 1.5)
        half.via("m4", line_x, gy, 3, 5)
        labels.append(("m2", gate_names[stage], gx, gy))

    # trunks: each node from its own tile's ring to the next tile's input
    for node in range(1, 5):
        tile, above = tiles[node], tiles[node + 1]
        trunk_x = -TRUNK_U[node]
        out_x, out_y = tile.output_pad()
        line(half, "m2", out_x, out_y, trunk_x, out_y)
        in_x, in_y = above.input_pad()
        line(half, "m2", in_x, in_y, trunk_x, in_y)
        row_low = BOTTOM + (node - 1) * ROW_PITCH + 3.0
        row_high = row_low + pump - 6.0
        strap_y = min(max(out_y, row_low), row_high)
        strap_y = min(strap_y, in_y) if strap_y > out_y else strap_y
        low = min(out_y, in_y, strap_y)
        half.rect("m3", trunk_x - 0.25, low - 0.25, trunk_x + 0.25, max(out_y, in_y) + 0.25)
        half.via("m2", trunk_x, out_y)
        half.via("m2", trunk_x, in_y)
        half.stack("m3", "tm1", trunk_x, strap_y, 1, 1)
        line(half, "tm1", pump_x, strap_y, trunk_x, strap_y, 2.0)
        labels.append(("tm1", f"a{node}", (pump_x + trunk_x) / 2 - 2.0, strap_y))

    # stage 1: vdd from the centre, aux gate on its own port
    tile = tiles[1]
    in_x, in_y = tile.input_pad()
    line(half, "m2", in_x, in_y, 0.0, in_y)
    ax, ay = tile.aux_gate_pad()
    edge = tile.well_box()[2]
    line(half, "m2", ax, ay, edge + 0.6, ay)
    labels.append(("m2", "off_a1", edge + 0.3, ay))

    # output tile: vout to the centre
    tile = tiles[5]
    ox, oy = tile.vout_pad()
    line(half, "m2", ox, oy, 0.0, oy, 0.6)
    vout_y = oy
    vdd_y = in_y

    # rectifier: source on peak_a, gate on k1, drain on vg2
    rect = SingleDevice(half, rect_base, ("nw_ra", "peak_a", "vg2"))

    # peak switch above it: source on vdd, gate on g_sa1, drain on peak_a
    peak_switch = SingleDevice(half, peak_base, ("nw_spa", "vdd", "peak_a"), size=SIZES["peak_switch"])
    sx, sy = rect.source_pad()
    px, py = peak_switch.drain_pad()
    half.stack("m2", "m4", sx, sy)
    half.stack("m2", "m4", px, py)
    line(half, "m4", sx, sy, px, py)

    # peak capacitor below the pump column, bottom plate on d1 like a1
    capacitor(half, pump_x, peak_y, SIZES["peak"])
    for tongue in (0.25, 0.75):
        y = peak_y + tongue * SIZES["peak"]
        half.rect("m5", bus_x["d1"] - 1.5, y - 2.5, pump_x, y + 2.5)
        half.via("m4", bus_x["d1"], y, 5, 8)
    labels.append(("tm1", "peak_a", pump_x + SIZES["peak"] / 2, peak_y + SIZES["peak"] / 2))

    # peak_a up beside the pump column to the peak switch drain
    riser_x = -(PUMP_U - 3.6)
    cap_y = PEAK_TOP - 3.0
    line(half, "tm1", pump_x + SIZES["peak"], cap_y, riser_x, cap_y, 1.64)
    half.stack("m4", "tm1", riser_x, cap_y)
    line(half, "m4", px, py, riser_x, cap_y, 1.0)

    # peak switch source on vdd, across to the stage-1 vdd line
    vx, vy = peak_switch.source_pad()
    half.via("m2", vx, vy)
    vdd_x = -(KICK_U - 1.5)
    line(half, "m3", vx, vy, vdd_x, vdd_y)
    half.via("m2", vdd_x, vdd_y)

    # peak switch gate on g_sa1, from the stage-1 gate stack
    g1x, g1y = tiles[1].gate_stack()
    pgx, pgy = peak_switch.at(*peak_switch.gate)
    over_y = peak_switch.well_box()[3] + 0.9
    line(half, "m3", g1x, g1y, g1x, over_y)
    line(half, "m3", g1x, over_y, pgx, pgy)
    half.via("m2", pgx, pgy)

    gx, gy = rect.at(*rect.gate)
    line(half, "m2", gx, gy, kick_lines["k1"], gy)
    half.stack("m2", "m4", kick_lines["k1"], gy)
    dx, dy = rect.drain_pad()
    stack_y = reservoir_top + 2.2
    line(half, "m2", dx, dy, dx, stack_y)
    half.stack("m2", "tm1", dx, stack_y)
    half.rect("tm1", dx - 0.82, reservoir_top - 0.5, dx + 2.82, stack_y + 0.82)

    # wells, their ties and their p+ regions
    placed = list(tiles.values()) + [rect, peak_switch]
    for block in placed:
        wells.append((block.well_net, block.well_box()))
        labels += [("m1", text, *block.at(x, y)) for text, x, y in block.labels]
        emitters += [(block.well_net, net, area, perimeter) for net, area, perimeter in block.emitters]

    # substrate tie around the column of wells, joined to the centre tie along its foot
    x0 = min(box[0] for _, box in wells) - TIE_GAP
    y0 = min(box[1] for _, box in wells) - TIE_GAP
    x1 = max(box[2] for _, box in wells) + TIE_GAP
    y1 = max(box[3] for _, box in wells) + TIE_GAP
    ring(half, x0, y0, x1, y1, substrate=True)
    foot = (x1, y0 - RING_WIDTH, 0.0, y0)
    half.rect("activ", *foot)
    half.rect("m1", *foot)
    half.rect("psd", foot[0], foot[1] - 0.15, foot[2], foot[3] + 0.15)
    contact_row(half, foot[0] + RING_WIDTH + 0.4, foot[2] - 0.6, (foot[1] + foot[3]) / 2)

    # kick lines, from the rectifier gate to the crossings at the top
    cross_y = {"k1": bases[5] + 14.0, "k2": bases[5] + 17.0}
    for name, x in kick_lines.items():
        half.rect("m4", x - LINE_WIDTH / 2, gy - 1.0, x + LINE_WIDTH / 2, cross_y["k2"] + 1.0)

    # whole core: branch b is the mirror image with these nets exchanged
    core = Drawing()
    other = half.mirrored()
    for layer in LAYERS:
        core.shapes[layer] = half.shapes[layer] + other.shapes[layer]
    swap = {"d1": "d2", "d2": "d1", "k1": "k2", "k2": "k1", "off_a1": "off_b1", "peak_a": "peak_b",
            "nw_spa": "nw_spb", "nw_ra": "nw_rb"}

    def mirror_name(name):
        if name in swap:
            return swap[name]
        if name.startswith("g_sa"):
            return "g_sb" + name[4:]
        if name.startswith("nw_sa"):
            return "nw_sb" + name[5:]
        if name[0] == "a" and name[1:].isdigit():
            return "b" + name[1:]
        return name

    for metal, text, x, y in labels:
        core.label(metal, text, x, y)
        core.label(metal, mirror_name(text), -x, y)
    wells += [(mirror_name(net), (-x1, y0, -x0, y1)) for net, (x0, y0, x1, y1) in wells]
    emitters += [(mirror_name(well), mirror_name(net), area, perimeter) for well, net, area, perimeter in emitters]

    # vg2 reservoir on the centre line, bottom plate on vss
    capacitor(core, -SIZES["reservoir"] / 2, BOTTOM, SIZES["reservoir"])
    core.label("tm1", "vg2", 0.0, BOTTOM + SIZES["reservoir"] / 2)

    # substrate tie along the centre line, joined to the reservoir's bottom plate
    tie_low, tie_high = reservoir_top + 1.0, cross_y["k2"] + 2.0
    core.rect("activ", -0.3, tie_low, 0.3, tie_high)
    core.rect("psd", -0.45, tie_low - 0.15, 0.45, tie_high + 0.15)
    core.rect("m1", -0.25, tie_low, 0.25, tie_high)
    count = int((tie_high - tie_low - 0.3) / 0.5) + 1
    for i in range(count):
        core.square("cont", 0.0, tie_low + 0.23 + i * 0.5, CONT)
    core.stack("m1", "m5", 0.0, tie_low + 0.5)
    core.rect("m5", -0.5, reservoir_top - 0.5, 0.5, tie_low + 0.9)
    core.label("m1", "vss", 0.0, (tie_low + tie_high) / 2)

    # kick line crossings: left k1 (inner) to right k1 (outer), and the reverse for k2
    for name, y in cross_y.items():
        left = kick_lines[name]
        right = -kick_lines[swap[name]]
        core.rect("m3", left - 1.0, y - 1.0, right + 1.0, y + 1.0)
        core.via("m3", left, y, 3, 3)
        core.via("m3", right, y, 3, 3)
        core.label("m4", name, left, y - 4.0)

    # plate bus crossings below the pump capacitors
    for index, name in enumerate(("d1", "d2")):
        y = -1.0 - 5.5 * index
        left = bus_x[name]
        right = -bus_x[swap[name]]
        core.rect("m3", left - 1.5, y - 1.25, right + 1.5, y + 1.25)
        core.via("m3", left, y, 5, 4)
        core.via("m3", right, y, 5, 4)
        core.label("m4", name, left, BOTTOM + ROW_PITCH)

    core.label("m2", "vdd", 0.0, vdd_y)
    core.label("m2", "vout", 0.0, vout_y)
    return core, wells, emitters


def write_gds(core, path):
    library = gdstk.Library("raise_core", unit=1e-6, precision=1e-9)
    cell = library.new_cell("raise_core")
    for layer, boxes in core.shapes.items():
        number, datatype = LAYERS[layer]
        polygons = [gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype) for x0, y0, x1, y1 in boxes]
        if layer not in CUTS and polygons:
            polygons = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=number, datatype=datatype)
        cell.add(*polygons)
    for metal, text, x, y in core.labels:
        number = PIN[metal]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))
        cell.add(gdstk.rectangle((x - 0.05, y - 0.05), (x + 0.05, y + 0.05), layer=number, datatype=2))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return cell


def merged_wells(wells):
    nets = {}
    for net, box in wells:
        nets.setdefault(net, []).append(box)
    result = {}
    for net, boxes in nets.items():
        shapes = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in boxes], [], "or", precision=1e-4)
        sides = {(round(box[2] - box[0], 4), round(box[3] - box[1], 4)) for box in boxes}
        result[net] = {
            "area": sum(shape.area() for shape in shapes),
            "perimeter": sum(shape.perimeter() for shape in shapes),
            "count": len(shapes),
            "sides": sides.pop() if len(sides) == 1 and len(shapes) == len(boxes) else None,
        }
    return result


# one plain junction diode with the bottom, edge and corner values of the kit's
# n-well to substrate diode (ddnwpsub at xd=0), because signoff does not
# resolve that subcircuit from the kit. the kit's high-injection knee and its
# series resistance left ngspice stuck (timestep too small) on the reverse
# biased wells, so the diode has neither; corners are folded into the edge
# capacitance (14.4 um at 390 aF/um).
JUNCTION = """\
.subckt well_junction nwell sub area=9 perimeter=12 wells=1
dwell sub nwell well_diode area={area} pj={perimeter}
.model well_diode d level=1 tnom=27 is=4.052e-18 jsw=17.26e-18 n=1.01 xti=2.112
+ cj0=70.13e-18 mj=0.3874 vj=0.3357 cjsw={471.3e-18 + 14.4 * 389.8e-18 / perimeter * wells}
+ mjsw=0.2843 php=0.6372
.ends well_junction
"""

WELL_ORDER = ["nw_sa1", "nw_sa2", "nw_sa3", "nw_sa4", "nw_sao", "nw_sb1", "nw_sb2", "nw_sb3", "nw_sb4", "nw_sbo",
              "nw_spa", "nw_spb", "nw_ra", "nw_rb"]
NODES = ["a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4", "peak_a", "peak_b", "vout", "vg2", "vdd"]

# the kit's pnpMPA puts 970 aF of collector junction on each um2 of collector
# area, where the well diode has 70 aF on each um2 of bottom. a stand-in gets the
# collector area whose capacitance equals the well bottom under its region, and
# that bottom is taken off the well junction, so the well is counted once and the
# junction's charging current stays out of i(vsub)
COLLECTOR_PER_AREA = 70.13 / 970.0

HEADER = """\
* generated by layout/raise_core.py from the drawn areas: n-well junctions and substrate pnp
* stand-ins, which magic does not extract
*
* each node's p+ regions in one well form the emitter of a stand-in of the kit's pnpMPA,
* collector on sub; the comment above it gives the drawn p+ area and perimeter.
* the well bottom under that area is taken off the well junction, and the collector area
* carries the same capacitance at the kit's density, so no well area is counted twice.
* the extracted mos keeps its own p+ junction beside the emitter and takes part of a forced
* junction current: scale each collector current by 1 + is_mos / is_pnp.
* the switch gates are not ports, so the off auxiliaries' drains get no stand-in.
"""


def write_wells(wells, emitters, path):
    regions = {}
    for well, net, area, perimeter in emitters:
        total = regions.setdefault((well, net), [0.0, 0.0])
        total[0] += area
        total[1] += perimeter
    lines = [HEADER, JUNCTION]
    lines.append(".subckt raise_core_wells " + " ".join(NODES))
    lines.append("+ " + " ".join(WELL_ORDER) + " vss sub")
    for well_net in WELL_ORDER:
        well = wells[well_net]
        own = [(net, area, perimeter) for (well_name, net), (area, perimeter) in regions.items() if well_name == well_net]
        under = sum(area for _, area, _ in own)
        lines.append("")
        lines.append(f"* {well_net}: {well['area']:.2f} um2 and {well['perimeter']:.2f} um drawn, "
                     f"{under:.2f} um2 of it under p+")
        lines.append(f"xj{well_net[3:]} {well_net} vss well_junction area={well['area'] - under:.3f} "
                     f"perimeter={well['perimeter']:.3f} wells={well['count']}")
        for net, area, perimeter in sorted(own, key=lambda item: NODES.index(item[0])):
            lines.append(f"* emitter {net} in {well_net}: {area:.3f} um2, {perimeter:.3f} um")
            collector = area * COLLECTOR_PER_AREA
            lines.append(f"xq{well_net[3:]}_{net} sub {well_net} {net} pnpMPA a={area:.3f}p p={perimeter:.3f}u "
                         f"ac={collector:.4f}p pc={perimeter:.3f}u")
    lines.append(".ends raise_core_wells")
    path.write_text("\n".join(lines) + "\n")


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(GDS)
    core, wells, emitters = layout()
    cell = write_gds(core, target)
    write_wells(merged_wells(wells), emitters, Path(WELLS))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"raise_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
