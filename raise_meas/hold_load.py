import sys

import numpy as np

from . import MeasureError
from .bench import Report, load, main
from .waveform import Window

# a half period of d1 further than this from 1/(2 f_hold) is not the hold clock
HALF_PERIOD_TOLERANCE = 0.5

# vout_return_v is refused while the minimum sits in this last part of the
# return window and vout there still falls faster than RETURN_SLOPE
RETURN_TAIL = 0.1
RETURN_SLOPE = 20e-3 / 1e-6


def quiet_current(time, window, plate, idd, threshold, f_hold):
    times, _ = window.crossings(plate, threshold)
    if len(times) < 2:
        raise MeasureError("d1 has no full half period in the hold window")
    nominal = 0.5 / f_hold
    means = []
    for start, stop in zip(times[:-1], times[1:]):
        length = stop - start
        if abs(length - nominal) > HALF_PERIOD_TOLERANCE * nominal:
            raise MeasureError(
                f"d1 half period of {length * 1e9:g} ns at t = {start:g} s does not match f_hold"
                f" ({nominal * 1e9:g} ns)"
            )
        quarter = length / 4
        means.append(Window(time, start + quarter, stop - quarter, "quiet window").mean(idd))
    return float(np.mean(means))


def settled_minimum(time, back, vout):
    tail = Window(time, back.stop - RETURN_TAIL * (back.stop - back.start), back.stop, "return tail")
    slope = tail.slope(vout)
    if back.time_of_minimum(vout) >= tail.start and slope < -RETURN_SLOPE:
        raise MeasureError(
            f"vout still falls at {1e-3 * slope:.4g} mV/us at the end of the return window"
            f" (limit {-1e-3 * RETURN_SLOPE:g} mV/us), so its minimum there has not settled"
        )
    return back.minimum(vout)


def measure(folder):
    waves, params = load(folder, "hold_load")
    time = waves.time
    vdd = params.positive("vdd")
    f_hold = params.positive("f_hold")
    hold = Window(time, params["t_meas"], params["t_stop_hold"], "hold window")
    back = Window(time, params["t_return"], params["t_stop"], "return window")
    report = Report()

    vout = waves["vout"]
    idd = waves["idd"]
    d1 = waves["d1"]
    swing = min(hold.peak_to_peak(d1), hold.peak_to_peak(waves["d2"]))
    report.figure("vout_v", hold.minimum(vout))
    report.figure("ripple_mv", 1e3 * hold.peak_to_peak(vout))
    report.figure("power_uw", 1e6 * vdd * hold.mean(idd))
    report.figure("plate_swing_pct", 100 * swing / vdd)
    report.figure("idd_quiet_ua", 1e6 * quiet_current(time, hold, d1, idd, vdd / 2, f_hold))
    report.figure("vout_return_v", settled_minimum(time, back, vout))
    return report


if __name__ == "__main__":
    sys.exit(main("hold_load", measure))
