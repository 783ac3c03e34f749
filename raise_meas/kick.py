import sys

from .bench import Report, load, main
from .fast_load import STEPS, SWITCHES, KickLine, kick_step, reverse_kicked
from .waveform import Window


def measure(folder):
    waves, params = load(folder, "kick")
    time = waves.time
    window = Window(time, params["t_meas"], params["t_stop"], "measurement window")
    report = Report()

    lines = {name: KickLine(waves, window, name) for name in STEPS}
    steps, reverses = [], []
    for switch, (line_name, node_in, node_out) in SWITCHES.items():
        line = lines[line_name]
        steps.append(kick_step(time, line, waves[f"g_{switch}"]))
        reverses.append(reverse_kicked(time, line, waves[node_out] - waves[node_in]))
        report.figure(f"kick_step_v_{switch}", steps[-1])
        report.figure(f"reverse_kicked_v_{switch}", reverses[-1])
    report.figure("kick_step_min_v", min(steps))
    report.figure("reverse_kicked_max_v", max(reverses))
    return report


if __name__ == "__main__":
    sys.exit(main("kick", measure))
