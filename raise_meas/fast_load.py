import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import Report, load, main
from .netlist import HV_MODELS, LV_MODELS, read_devices
from .no_load import worst_forward
from .output import output_figures
from .substrate import Substrate, substrate_figures
from .waveform import Window, value_at

# switch: kick line, input node, output node
SWITCHES = {
    "sa1": ("k2", "vdd", "a1"),
    "sa2": ("k1", "a1", "a2"),
    "sa3": ("k2", "a2", "a3"),
    "sa4": ("k1", "a3", "a4"),
    "sao": ("k2", "a4", "vout"),
    "sb1": ("k1", "vdd", "b1"),
    "sb2": ("k2", "b1", "b2"),
    "sb3": ("k1", "b2", "b3"),
    "sb4": ("k2", "b3", "b4"),
    "sbo": ("k1", "b4", "vout"),
}

# kick line: window, sensed line, timeout
STEPS = {
    "k1": ("w1", "k1h", "to1"),
    "k2": ("w2", "k2h", "to2"),
}

# the gate is sampled this long before the kick line falls
GATE_LEAD = 0.5e-9

# drop of (v_in - v_out) that marks the fall after a release
RELEASE_DROP = 0.05


class KickLine:
    def __init__(self, waves, window, name):
        self.name = name
        self.values = waves[name]
        high = window.maximum(self.values)
        if high <= 0:
            raise MeasureError(f"kick line {name} never rises above 0 V in the measurement window")
        self.threshold = high / 2
        self.kicks = window.segments(self.values, self.threshold, "fall")
        self.releases = window.segments(self.values, self.threshold, "rise")
        if not self.kicks or not self.releases:
            raise MeasureError(f"kick line {name} has no full cycle in the measurement window")


def kick_steps(time, line, gate):
    steps = []
    for fall, rise in line.kicks:
        before = value_at(time, gate, fall - GATE_LEAD)
        steps.append(before - Window(time, fall, rise, "kick").minimum(gate))
    return steps


def kick_step(time, line, gate):
    return min(kick_steps(time, line, gate))


def reverse_kicked(time, line, reverse):
    return max(Window(time, fall, rise, "kick").maximum(reverse) for fall, rise in line.kicks)


def release_to_fall(time, line, difference, switch):
    delays = []
    for release, kick in line.releases:
        span = Window(time, release, kick, "release span")
        start = span.take(difference)[0]
        reached = span.first_reach(difference, start - RELEASE_DROP, "fall")
        if reached is None:
            raise MeasureError(
                f"v(in) - v(out) of {switch} does not fall by {1e3 * RELEASE_DROP:g} mV between the release"
                f" at t = {release:.6g} s and the next kick at t = {kick:.6g} s"
            )
        delays.append(reached - release)
    return min(delays)


def overshoot(window, line, difference, name):
    outside = window.take(line.values) >= line.threshold
    if not outside.any():
        raise MeasureError(f"no sample outside the {line.name} kicks for {name}")
    return float(window.take(difference)[outside].max())


def sense_margins(time, window, waves, threshold):
    """Time by which the sensed line rises ahead of the timeout, for every step closed in the window."""
    closes = []
    for line, (window_open, _, _) in STEPS.items():
        times, rising = window.crossings(waves[window_open], threshold)
        closes += [(float(instant), line) for instant in times[~rising]]
    closes.sort()
    if len(closes) < 2:
        raise MeasureError("fewer than two kick windows close in the measurement window")

    # the last close has no full half cycle after it in the window, so it is not judged
    margins = []
    for (close, line), (following, _) in zip(closes[:-1], closes[1:]):
        _, sensed, timeout = STEPS[line]
        step = Window(time, close, following, "step")
        sensed_at = step.first_reach(waves[sensed], threshold, "rise")
        timeout_at = step.first_reach(waves[timeout], threshold, "rise")
        sensed_at = following if sensed_at is None else sensed_at
        timeout_at = following if timeout_at is None else timeout_at
        margins.append(timeout_at - sensed_at)
    return np.array(margins)


def boot_window(time, boot, t_en, threshold):
    """From enable to the fall of the controller's boot output."""
    after = Window(time, t_en, time[-1], "record after enable")
    times, rising = after.crossings(boot, threshold)
    if after.take(boot)[0] >= threshold:
        rise = t_en
    elif rising.any():
        rise = float(times[rising][0])
    else:
        raise MeasureError("boot never rises after enable")
    falls = times[~rising & (times > rise)]
    if not falls.size:
        raise MeasureError("boot never falls after it rises, so the boot window has no end")
    return Window(time, t_en, float(falls[0]), "boot window")


def measure(folder):
    waves, params = load(folder, "fast_load")
    time = waves.time
    vdd = params.positive("vdd")
    i_load = params.positive("i_load")
    window = Window(time, params["t_meas"], params["t_stop"], "measurement window")
    report = Report()

    output_figures(report, time, window, waves, vdd, i_load, params["t_en"], "t_en")

    # vg2 kick supply
    vg2 = waves["vg2"]
    report.figure("vg2_min_v", window.minimum(vg2))

    # switches
    lines = {name: KickLine(waves, window, name) for name in STEPS}
    steps, reverses = [], []
    for switch, (line_name, node_in, node_out) in SWITCHES.items():
        line = lines[line_name]
        v_in, v_out = waves[node_in], waves[node_out]
        steps.append(kick_step(time, line, waves[f"g_{switch}"]))
        reverses.append(reverse_kicked(time, line, v_out - v_in))
        report.figure(f"kick_step_v_{switch}", steps[-1])
        report.figure(f"reverse_kicked_v_{switch}", reverses[-1])
        report.figure(f"release_to_fall_ns_{switch}", 1e9 * release_to_fall(time, line, v_in - v_out, switch))
    report.figure("kick_step_min_v", min(steps))
    report.figure("reverse_kicked_max_v", max(reverses))

    # stage-1 gates above their output outside the kick
    for branch in ("a", "b"):
        switch = f"s{branch}1"
        line = lines[SWITCHES[switch][0]]
        difference = waves[f"g_{switch}"] - waves[f"{branch}1"]
        report.figure(f"g1_overshoot_v_{branch}", overshoot(window, line, difference, f"g_{switch}"))

    # step endings in the clock generator
    margins = sense_margins(time, window, waves, vdd / 2)
    report.figure("timeout_steps", np.count_nonzero(margins <= 0))
    report.figure("sense_margin_ns", 1e9 * margins.min())

    # start-up with the boot kicks alone
    boot = boot_window(time, waves["boot"], params["t_en"], vdd / 2)
    boot_lines = {name: KickLine(waves, boot, name) for name in STEPS}
    first_kick = min(line.kicks[0][0] for line in boot_lines.values())
    boot_steps = [
        kick_steps(time, boot_lines[line_name], waves[f"g_{switch}"])
        for switch, (line_name, _, _) in SWITCHES.items()
    ]
    report.figure("boot_us", 1e6 * (boot.stop - params["t_en"]))
    report.figure("vg2_boot_min_v", Window(time, first_kick, boot.stop, "boot kicks").minimum(vg2))
    report.figure("vg2_boot_end_v", value_at(time, vg2, boot.stop))
    report.figure("kick_step_boot_min_v", min(min(steps) for steps in boot_steps))

    # the first kicks come while vg2 still charges, so the median shows what the boot kicks give
    report.figure("kick_step_boot_median_v", min(np.median(steps) for steps in boot_steps))

    # junctions, on each device's own bulk net
    deck = Path(folder) / "run.sp"
    devices = read_devices(deck, HV_MODELS + LV_MODELS)
    if not devices:
        raise MeasureError("the netlist holds no sg13_hv or sg13_lv device")
    forward = worst_forward(window, devices, waves)
    report.figure("forward_max_v", forward.value)
    report.note(f"forward_max_v: {forward.describe()}")

    # substrate current
    record = Window(time, params["t_en"], params["t_stop"], "whole record")
    pmos = [device for device in devices if device.model.endswith("_pmos")]
    bias = worst_forward(record, pmos, waves).value
    windows = {"startup": (params["t_en"], params["t_meas"]), "pumping": (params["t_meas"], params["t_stop"])}
    substrate_figures(report, Substrate(deck, waves), windows, bias)
    return report


if __name__ == "__main__":
    sys.exit(main("fast_load", measure))
