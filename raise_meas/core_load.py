import sys

from . import MeasureError
from .bench import Report, load, main
from .waveform import Window


def measure(folder):
    waves, params = load(folder, "core_load")
    time = waves.time
    vdd = params.positive("vdd")
    i_load = params.positive("i_load")
    window = Window(time, params["t_meas"], params["t_stop"], "measurement window")
    report = Report()

    # output
    vout = waves["vout"]
    vout_mean = window.mean(vout)
    settle = Window(time, params["t_run"], params["t_stop"], "start-up window")
    reached = settle.first_reach(vout, 0.9 * vout_mean, "rise")
    if reached is None:
        raise MeasureError(f"vout never reaches 90% of its mean {vout_mean:g} V after t_run")
    report.figure("vout_v", window.minimum(vout))
    report.figure("vout_mean_v", vout_mean)
    report.figure("ripple_mv", 1e3 * window.peak_to_peak(vout))
    report.figure("vout_slope_mv_per_us", 1e-3 * window.slope(vout))
    report.figure("startup_us", 1e6 * (reached - params["t_run"]))

    # supply, without the controller's own share
    power = vdd * window.mean(waves["idd"])
    if power <= 0:
        raise MeasureError(f"supply power {power:g} W is not positive")
    report.figure("power_uw", 1e6 * power)
    report.figure("efficiency_pct", 100 * vout_mean * i_load / power)

    # kick supply and branch balance
    report.figure("vg2_min_v", window.minimum(waves["vg2"]))
    report.figure("branch_offset_mv", 1e3 * (window.mean(waves["a4"]) - window.mean(waves["b4"])))
    return report


if __name__ == "__main__":
    sys.exit(main("core_load", measure))
