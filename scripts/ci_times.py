"""Per-run CPU and wall time of a sign-off, and a two-core estimate.

A run's wall time comes from the times of its .log.cmd and log files. CPU
time is known per configuration only (build/ci/CONFIG.cpu), so it is shared
out by wall time. The estimate replays the runs stage by stage on two
workers.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = *([0-9.eE+-]+)")


@dataclass
class Run:
    config: str
    name: str
    stage: str
    start: float
    end: float
    analysis: float | None
    cpu: float = 0.0

    @property
    def wall(self):
        return self.end - self.start


class TimesError(Exception):
    pass


def read_runs(folder, config):
    """One run a folder: a deck and its post script, or extraction and LVS, run in sequence."""
    logs = {}
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise TimesError(f"{command} has no log {log.name}: the run did not start")
        logs.setdefault(log.parent, []).append((command, log))
    if not logs:
        raise TimesError(f"no run logs under {folder}")

    runs = []
    for place, pairs in logs.items():
        relative = place.relative_to(folder)
        analysis = None
        for _, log in pairs:
            found = ANALYSIS.findall(log.read_text(errors="replace"))
            if found:
                analysis = float(found[-1])
        runs.append(Run(
            config=config,
            name=str(relative),
            stage=relative.parts[0] if relative.parts else "top",
            start=min(command.stat().st_mtime for command, _ in pairs),
            end=max(log.stat().st_mtime for _, log in pairs),
            analysis=analysis,
        ))
    return runs


def read_cpu(path):
    try:
        fields = path.read_text().split("\n")
    except OSError as error:
        raise TimesError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in fields if line.strip()]
    if not lines:
        raise TimesError(f"{path} is empty")
    try:
        user, system = (float(word) for word in lines[-1].split())
    except ValueError:
        raise TimesError(f"{path}: expected 'user system', got '{lines[-1]}'") from None
    return user + system


def assign_cpu(runs, cpu_total):
    walls = sum(run.wall for run in runs)
    if walls <= 0:
        raise TimesError(f"the runs of {runs[0].config} have no wall time")
    scale = min(1.0, cpu_total / walls)
    for run in runs:
        run.cpu = run.wall * scale
    return scale


def stages(runs):
    order = []
    for run in sorted(runs, key=lambda run: run.start):
        if run.stage not in order:
            order.append(run.stage)
    return [[run for run in sorted(runs, key=lambda run: run.start) if run.stage == stage] for stage in order]


def replay(durations, workers):
    """Makespan of a list schedule: each job starts on the first free worker."""
    free = [0.0] * workers
    for duration in durations:
        first = min(range(workers), key=lambda index: free[index])
        free[first] += duration
    return max(free)


def spans(runs):
    return sum(max(run.end for run in stage) - min(run.start for run in stage) for stage in stages(runs))


def estimate(runs_by_config, walls, before, workers=2):
    total = before
    for config, runs in runs_by_config.items():
        outside = max(0.0, walls[config] - spans(runs))
        total += outside + sum(replay([run.cpu for run in stage], workers) for stage in stages(runs))
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="+", help="configuration names, as under build/signoff/")
    parser.add_argument("--signoff", default="build/signoff", type=Path)
    parser.add_argument("--ci", default="build/ci", type=Path, help="folder of CONFIG.cpu and CONFIG.wall")
    parser.add_argument("--before", type=float, required=True, help="seconds before the sign-off started")
    options = parser.parse_args(arguments)

    try:
        runs_by_config, walls, cpus = {}, {}, {}
        for config in options.configs:
            runs_by_config[config] = read_runs(options.signoff / config, config)
            cpus[config] = read_cpu(options.ci / f"{config}.cpu")
            try:
                walls[config] = float((options.ci / f"{config}.wall").read_text())
            except (OSError, ValueError):
                raise TimesError(f"cannot read the wall time in {options.ci / (config + '.wall')}") from None
        scales = {config: assign_cpu(runs, cpus[config]) for config, runs in runs_by_config.items()}
    except TimesError as error:
        print(f"ci_times: error: {error}", file=sys.stderr)
        return 2

    print(f"{'run':<58} {'wall s':>8} {'ngspice s':>10} {'cpu s':>8}")
    for config, runs in runs_by_config.items():
        for run in sorted(runs, key=lambda run: run.start):
            analysis = f"{run.analysis:.0f}" if run.analysis is not None else "-"
            print(f"{config + '/' + run.name:<58} {run.wall:8.0f} {analysis:>10} {run.cpu:8.0f}")
    for config in runs_by_config:
        print(f"{config}: {walls[config]:.0f} s wall, {cpus[config] / 60:.1f} CPU-min"
              f" (each run's CPU is its wall time x {scales[config]:.2f})")
    cpu = sum(cpus.values())
    print(f"total: {cpu / 60:.1f} CPU-min, sign-off wall {max(walls.values()):.0f} s,"
          f" {options.before:.0f} s before it")
    two = estimate(runs_by_config, walls, options.before)
    print(f"two-core estimate: {two / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
