import sys

from . import MeasureError
from .bench import Report, load, main
from .waveform import Window

# a window may differ from a whole number of clock periods by this share of one
PERIOD_TOLERANCE = 1e-3


def whole_periods(window, period):
    count = (window.stop - window.start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"{window.label} [{window.start:g}, {window.stop:g}] s is not a whole number of"
            f" {period * 1e9:g} ns periods"
        )
    return whole


def check_clock(window, clk, level, period):
    # the controller must hand out the clock of the mode, or the power is not that mode's
    expected = whole_periods(window, period)
    times, rising = window.crossings(clk, level)
    edges = int(sum(rising))
    if edges != expected:
        raise MeasureError(
            f"clk rises {edges} times in the {window.label}, {expected} expected from a"
            f" {period * 1e9:g} ns period"
        )


def measure(folder):
    waves, params = load(folder, "ctrl_power")
    time = waves.time
    vdd = params.positive("vdd")
    period_fast = params.positive("period_fast")
    period_hold = params.positive("period_hold")
    fast = Window(time, params["t_fast"], params["t_mode"], "fast window")
    hold = Window(time, params["t_hold"], params["t_stop"], "hold window")
    report = Report()

    clk = waves["clk"]
    full = waves["full"]
    whole_periods(hold, period_fast)
    check_clock(fast, clk, vdd / 2, period_fast)
    check_clock(hold, clk, vdd / 2, period_hold)
    if fast.minimum(full) < vdd / 2 or hold.maximum(full) > vdd / 2:
        raise MeasureError("full is not high through the fast window and low through the hold window")

    power = waves["v(vdd)"] * waves["idd"]
    report.figure("power_fast_uw", 1e6 * fast.mean(power))
    report.figure("power_hold_uw", 1e6 * hold.mean(power))
    return report


if __name__ == "__main__":
    sys.exit(main("ctrl_power", measure))
