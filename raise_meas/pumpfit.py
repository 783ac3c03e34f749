from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waveform import crossings

# a window longer or shorter than this share of the nominal period is a
# hand-over or a start, and no fit sample
PERIOD_TOLERANCE = 0.1


@dataclass
class Windows:
    """Clock-period averages between successive rising clk edges.

    The pair arrays hold, for each edge between two periods, means over both
    periods weighted by a triangle that peaks at that edge. The difference of
    two successive period means is exactly the triangle-weighted mean of
    dV/dt times the period, so the fit needs no settled level and takes a
    load step inside a pair without error.
    """
    start: np.ndarray
    stop: np.ndarray
    vout: np.ndarray
    idd: np.ndarray
    iload: np.ndarray
    full: np.ndarray
    pair_vout: np.ndarray
    pair_idd: np.ndarray
    pair_iload: np.ndarray

    @property
    def middle(self):
        return (self.start + self.stop) / 2

    @property
    def length(self):
        return self.stop - self.start

    def __len__(self):
        return len(self.start)


@dataclass
class PumpFit:
    voc: float
    ro: float
    co: float
    k: float
    iq: float
    samples: int


def running_integral(time, values):
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_means(time, values, edges):
    at_edges = np.interp(edges, time, running_integral(time, values))
    return np.diff(at_edges) / np.diff(edges)


def triangle_means(time, values, edges):
    plain = np.interp(edges, time, running_integral(time, values))
    moment = np.interp(edges, time, running_integral(time, time * values))
    before, at, after = edges[:-2], edges[1:-1], edges[2:]
    rising = (moment[1:-1] - moment[:-2]) - before * (plain[1:-1] - plain[:-2])
    falling = after * (plain[2:] - plain[1:-1]) - (moment[2:] - moment[1:-1])
    first, second = at - before, after - at
    return (rising / first + falling / second) / ((first + second) / 2)


def clock_windows(time, clk, threshold, vout, idd, iload, full):
    times, rising = crossings(time, clk, threshold)
    edges = times[rising]
    if len(edges) < 3:
        raise MeasureError(f"clk has {len(edges)} rising edges; a fit needs clock periods")
    full_at = np.interp((edges[:-1] + edges[1:]) / 2, time, full) > threshold
    return Windows(
        start=edges[:-1],
        stop=edges[1:],
        vout=window_means(time, vout, edges),
        idd=window_means(time, idd, edges),
        iload=window_means(time, iload, edges),
        full=full_at,
        pair_vout=triangle_means(time, vout, edges),
        pair_idd=triangle_means(time, idd, edges),
        pair_iload=triangle_means(time, iload, edges),
    )


def regular(windows, period):
    return np.abs(windows.length - period) <= PERIOD_TOLERANCE * period


def fit_mode(windows, chosen, label):
    """Least squares of C dV/dt = (Voc - V)/Ro - I and of Idd = k (I + C dV/dt) + Iq.

    chosen marks the windows of one mode in the fit part. Each pair of
    successive chosen windows gives one sample of the output equation,
    linear in 1/(Ro C), Voc/(Ro C) and 1/C, and one of the supply equation.
    """
    chosen = np.asarray(chosen, dtype=bool)
    pair = chosen[:-1] & chosen[1:] & np.isclose(windows.stop[:-1], windows.start[1:])
    where = np.flatnonzero(pair)
    if len(where) < 8:
        raise MeasureError(f"{label}: {len(where)} pairs of clock periods to fit; at least 8 are needed")

    step = windows.middle[where + 1] - windows.middle[where]
    rise = windows.vout[where + 1] - windows.vout[where]
    level = windows.pair_vout[where]
    load = windows.pair_iload[where]
    if np.ptp(load) < 1e-9:
        raise MeasureError(f"{label}: one load current only; R_o and C_o need two")

    # rise / step = a - b V - c I
    design = np.column_stack((np.ones_like(level), -level, -load))
    (a, b, c), *_ = np.linalg.lstsq(design, rise / step, rcond=None)
    if not (b > 0 and c > 0 and a > 0):
        raise MeasureError(f"{label}: fit gives no positive R_o, C_o and V_oc (a={a:g}, b={b:g}, c={c:g})")
    co = 1 / c
    ro = c / b
    voc = a / b

    # supply current against the pump's output current, on the same pairs
    pump = load + co * rise / step
    supply = windows.pair_idd[where]
    if np.ptp(pump) < 1e-9:
        raise MeasureError(f"{label}: the pump current does not vary; k cannot be fitted")
    (k, iq), *_ = np.linalg.lstsq(np.column_stack((pump, np.ones_like(pump))), supply, rcond=None)
    return PumpFit(voc=float(voc), ro=float(ro), co=float(co), k=float(k), iq=float(iq), samples=len(where))


def discharge_resistance(time, vout, iload, co, start, floor):
    """R_d of C dV/dt = -V/R_d - I over the fall from start to the floor."""
    below = np.flatnonzero((time > start) & (vout < floor))
    if len(below) == 0:
        raise MeasureError(f"vout does not fall below {floor:g} V after t = {start:g} s")
    stop = time[below[0]]
    grid = np.linspace(start, stop, 200)
    if grid[1] - grid[0] <= 0:
        raise MeasureError("discharge window is empty")
    level = np.interp(grid, time, vout)
    load = np.interp(grid, time, iload)
    slope = np.gradient(level, grid)

    # -C dV/dt - I = V / R_d, through the origin
    drain = -co * slope - load
    conductance = float(np.dot(level, drain) / np.dot(level, level))
    if conductance <= 0:
        raise MeasureError("discharge fit gives no positive R_d")
    return 1 / conductance


def largest_error(model, reference, chosen, label):
    chosen = np.asarray(chosen, dtype=bool)
    if not np.any(chosen):
        raise MeasureError(f"{label}: no clock period to compare")
    if np.any(reference[chosen] <= 0):
        raise MeasureError(f"{label}: transistor vout is not positive in every compared period")
    share = np.abs(model[chosen] - reference[chosen]) / reference[chosen]
    return float(100 * np.max(share))
