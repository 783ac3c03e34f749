"""Output and supply figures of a bench that pumps into its load in fast mode."""

from . import MeasureError
from .waveform import Window

# largest change of the mean vout between the halves of the measurement window
DRIFT_LIMIT = 0.02


def output_figures(report, time, window, waves, vdd, i_load, t_start, start_name):
    """Vout, ripple, supply power and efficiency in the window; start-up from t_start against the settled Vout."""
    vout = waves["vout"]
    vout_mean = window.mean(vout)
    power = vdd * window.mean(waves["idd"])
    if power <= 0:
        raise MeasureError(f"supply power {power:g} W is not positive")
    report.figure("vout_v", window.minimum(vout))
    report.figure("ripple_mv", 1e3 * window.peak_to_peak(vout))
    report.figure("power_uw", 1e6 * power)
    report.figure("efficiency_pct", 100 * vout_mean * i_load / power)

    # settling
    middle = (window.start + window.stop) / 2
    early = Window(time, window.start, middle, "first half of the measurement window").mean(vout)
    settled = Window(time, middle, window.stop, "second half of the measurement window").mean(vout)
    drift = settled - early
    if abs(drift) > DRIFT_LIMIT:
        raise MeasureError(
            f"vout drifts by {1e3 * drift:+.4g} mV between the halves of the measurement window,"
            f" more than {1e3 * DRIFT_LIMIT:g} mV, so it has not settled"
        )
    start_up = Window(time, t_start, window.stop, "start-up window")
    reached = start_up.first_reach(vout, 0.9 * settled, "rise")
    if reached is None:
        raise MeasureError(f"vout never reaches 90% of its settled {settled:g} V after {start_name}")
    report.figure("drift_mv", 1e3 * abs(drift))
    report.figure("startup_us", 1e6 * (reached - t_start))
    return vout_mean
