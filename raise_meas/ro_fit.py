import sys

from .bench import Report, load, main
from .model import F_FAST
from .pumpfit import clock_windows, fit_mode, regular


def measure(folder):
    waves, params = load(folder, "ro_fit")
    vdd = params.positive("vdd")
    windows = clock_windows(
        waves.time, waves["clk"], vdd / 2, waves["vout"], waves["idd"], waves["iload"], waves["full"]
    )
    chosen = (windows.start >= params["t_fit"]) & (windows.stop <= params["t_stop"])
    fit = fit_mode(windows, chosen & windows.full & regular(windows, 1 / F_FAST), "fast-mode fit")

    report = Report()
    report.figure("ro_fast_kohm", fit.ro / 1e3)
    report.figure("voc_fast_v", fit.voc)
    report.figure("co_fast_pf", fit.co * 1e12)
    report.figure("samples", fit.samples)
    return report


if __name__ == "__main__":
    sys.exit(main("ro_fit", measure))
