import sys

from . import MeasureError
from .bench import Report, load, main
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


def kick_step(time, line, gate):
    steps = []
    for fall, rise in line.kicks:
        before = value_at(time, gate, fall - GATE_LEAD)
        steps.append(before - Window(time, fall, rise, "kick").minimum(gate))
    return min(steps)


def release_to_fall(time, line, difference):
    delays = []
    for release, kick in line.releases:
        span = Window(time, release, kick, "release span")
        start = span.take(difference)[0]
        reached = span.first_reach(difference, start - RELEASE_DROP, "fall")
        delays.append((kick if reached is None else reached) - release)
    return min(delays)


def reverse_pct(window, current, name):
    forward, reverse = window.positive_negative(current)
    if forward <= 0:
        raise MeasureError(f"{name} carries no forward charge in the measurement window")
    return 100 * reverse / forward


def overshoot(window, line, difference, name):
    outside = window.take(line.values) >= line.threshold
    if not outside.any():
        raise MeasureError(f"no sample outside the {line.name} kicks for {name}")
    return float(window.take(difference)[outside].max())


def measure(folder):
    waves, params = load(folder, "fast_load")
    time = waves.time
    vdd = params.positive("vdd")
    i_load = params.positive("i_load")
    window = Window(time, params["t_meas"], params["t_stop"], "measurement window")
    report = Report()

    # output and supply
    vout = waves["vout"]
    vout_mean = window.mean(vout)
    power = vdd * window.mean(waves["idd"])
    if power <= 0:
        raise MeasureError(f"supply power {power:g} W is not positive")
    settle = Window(time, params["t_en"], params["t_stop"], "start-up window")
    reached = settle.first_reach(vout, 0.9 * vout_mean, "rise")
    if reached is None:
        raise MeasureError(f"vout never reaches 90% of its mean {vout_mean:g} V after t_en")

    report.figure("vout_v", window.minimum(vout))
    report.figure("ripple_mv", 1e3 * window.peak_to_peak(vout))
    report.figure("power_uw", 1e6 * power)
    report.figure("efficiency_pct", 100 * vout_mean * i_load / power)
    report.figure("startup_us", 1e6 * (reached - params["t_en"]))

    # vg2 kick supply
    vg2_current = window.mean(waves["i_ra"] + waves["i_rb"])
    kick_power = 2 * vdd * vg2_current
    report.figure("vg2_min_v", window.minimum(waves["vg2"]))
    report.figure("vg2_current_ua", 1e6 * vg2_current)
    report.figure("kick_power_uw", 1e6 * kick_power)
    report.figure("kick_share_pct", 100 * kick_power / power)

    # switches
    lines = {name: KickLine(waves, window, name) for name in ("k1", "k2")}
    for switch, (line_name, node_in, node_out) in SWITCHES.items():
        line = lines[line_name]
        difference = waves[node_in] - waves[node_out]
        report.figure(f"kick_step_v_{switch}", kick_step(time, line, waves[f"g_{switch}"]))
        report.figure(f"reverse_pct_{switch}", reverse_pct(window, waves[f"i_{switch}"], f"i_{switch}"))
        report.figure(f"release_to_fall_ns_{switch}", 1e9 * release_to_fall(time, line, difference))
    for rectifier in ("ra", "rb"):
        report.figure(f"reverse_pct_{rectifier}", reverse_pct(window, waves[f"i_{rectifier}"], f"i_{rectifier}"))
    for branch in ("a", "b"):
        switch = f"s{branch}1"
        line = lines[SWITCHES[switch][0]]
        difference = waves[f"g_{switch}"] - waves[f"{branch}1"]
        report.figure(f"g1_overshoot_v_{branch}", overshoot(window, line, difference, f"g_{switch}"))
    return report


if __name__ == "__main__":
    sys.exit(main("fast_load", measure))
