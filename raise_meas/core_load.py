import sys

from .bench import Report, load, main
from .output import output_figures
from .waveform import Window


def measure(folder):
    waves, params = load(folder, "core_load")
    time = waves.time
    vdd = params.positive("vdd")
    i_load = params.positive("i_load")
    window = Window(time, params["t_meas"], params["t_stop"], "measurement window")
    report = Report()

    # output and supply, without the controller's own share
    vout_mean = output_figures(report, time, window, waves, vdd, i_load, params["t_run"], "t_run")
    report.figure("vout_mean_v", vout_mean)
    report.figure("vout_slope_mv_per_us", 1e-3 * window.slope(waves["vout"]))

    # kick supply and branch balance
    report.figure("vg2_min_v", window.minimum(waves["vg2"]))
    report.figure("branch_offset_mv", 1e3 * (window.mean(waves["a4"]) - window.mean(waves["b4"])))
    return report


if __name__ == "__main__":
    sys.exit(main("core_load", measure))
