import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ci_times  # noqa: E402


def make_run(folder, name, start, end, analysis=None):
    log = folder / name
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    log.write_text("" if analysis is None else f"Total analysis time (seconds) = {analysis}\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def make_project(tmp_path, cpu="600 0", wall="400"):
    signoff = tmp_path / "signoff" / "raise"
    make_run(signoff, "spec/fast_load/tt/run.log", 1000, 1290, 290.5)
    make_run(signoff, "spec/fast_load/tt/post.log", 1290, 1300)
    make_run(signoff, "spec/no_load/tt/run.log", 1010, 1110)
    make_run(signoff, "spec/kick/tt/run.log", 1020, 1120)
    make_run(signoff, "faults/kick_swap/kick/tt/run.log", 1310, 1360)
    ci = tmp_path / "ci"
    ci.mkdir()
    (ci / "raise.cpu").write_text(cpu + "\n")
    (ci / "raise.wall").write_text(wall + "\n")
    return signoff.parent, ci


def test_replay_fills_the_first_free_worker():
    assert ci_times.replay([3, 3, 2, 2], 2) == 5
    assert ci_times.replay([2, 2, 3, 3], 2) == 5
    assert ci_times.replay([5, 1, 1, 1], 2) == 5
    assert ci_times.replay([1, 1, 1, 5], 2) == 6


def test_runs_stages_and_analysis_time(tmp_path):
    signoff, _ = make_project(tmp_path)
    runs = ci_times.read_runs(signoff / "raise", "raise")
    by_name = {run.name: run for run in runs}
    assert by_name["spec/fast_load/tt"].wall == 300
    assert by_name["spec/fast_load/tt"].analysis == pytest.approx(290.5)
    assert by_name["spec/no_load/tt"].analysis is None
    assert [[run.name for run in stage] for stage in ci_times.stages(runs)] == [
        ["spec/fast_load/tt", "spec/no_load/tt", "spec/kick/tt"],
        ["faults/kick_swap/kick/tt"],
    ]


def test_two_core_estimate(tmp_path, capsys):
    signoff, ci = make_project(tmp_path)
    assert ci_times.main(["--signoff", str(signoff), "--ci", str(ci), "--before", "60", "raise"]) == 0
    text = capsys.readouterr().out
    # runs take 550 s of wall in all and 600 CPU-s, so each keeps its wall
    # time; spec stage on two workers: 300 beside 100 + 100, then the fault
    # stage 50; signoff's own time is 400 - (300 + 50) = 50, before it 60
    assert "two-core estimate: 7.7 min" in text
    assert "raise: 400 s wall, 10.0 CPU-min" in text


def test_cpu_scales_runs_down(tmp_path, capsys):
    signoff, ci = make_project(tmp_path, cpu="220 55")
    assert ci_times.main(["--signoff", str(signoff), "--ci", str(ci), "--before", "0", "raise"]) == 0
    text = capsys.readouterr().out
    # 275 CPU-s over 550 s of runs: every run at half its wall time, so 150
    # and 25 s for the stages, with signoff's own 50 s kept
    assert "x 0.50" in text
    assert "two-core estimate: 3.8 min" in text


def test_missing_log_fails(tmp_path, capsys):
    signoff, ci = make_project(tmp_path)
    (signoff / "raise" / "spec" / "kick" / "tt" / "run.log").unlink()
    assert ci_times.main(["--signoff", str(signoff), "--ci", str(ci), "--before", "0", "raise"]) == 2
    assert "did not start" in capsys.readouterr().err


def test_garbled_cpu_fails(tmp_path, capsys):
    signoff, ci = make_project(tmp_path, cpu="Command exited with non-zero status 1")
    assert ci_times.main(["--signoff", str(signoff), "--ci", str(ci), "--before", "0", "raise"]) == 2
    assert "expected 'user system'" in capsys.readouterr().err


def test_missing_config_fails(tmp_path, capsys):
    signoff, ci = make_project(tmp_path)
    assert ci_times.main(["--signoff", str(signoff), "--ci", str(ci), "--before", "0", "raise_core"]) == 2
    assert "no run logs" in capsys.readouterr().err
