import numpy as np
import pytest

from raise_meas import MeasureError
from raise_meas import fast_load
from raise_meas.kick import measure
from raise_meas.rawfile import write_raw
from test_meas_fast_load import DECK, NS, ORDER, T_MEAS, T_STOP, fast_run, line_one_timeouts, nominal_step

PARAMS = {"t_meas": T_MEAS * NS, "t_stop": T_STOP * NS}


def write_run(folder, vectors):
    write_raw(folder / "kick.raw", vectors)
    (folder / "kick.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in PARAMS.items()))
    return folder


def kick_figures(folder, vectors):
    return measure(write_run(folder, vectors)).values()


@pytest.fixture(scope="module")
def vectors():
    return fast_run(timeouts=line_one_timeouts())


def test_same_figures_as_fast_load(vectors, tmp_path_factory):
    figures = kick_figures(tmp_path_factory.mktemp("kick"), vectors)
    folder = tmp_path_factory.mktemp("fast")
    write_raw(folder / "fast_load.raw", vectors)
    params = dict(PARAMS, vdd=1.2, i_load=50e-6, t_en=100 * NS)
    (folder / "fast_load.par").write_text("".join(f"{key} {value:.12g}\n" for key, value in params.items()))
    (folder / "run.sp").write_text(DECK)
    reference = fast_load.measure(folder).values()
    for switch in ORDER:
        assert figures[f"kick_step_v_{switch}"] == reference[f"kick_step_v_{switch}"]
        assert figures[f"reverse_kicked_v_{switch}"] == reference[f"reverse_kicked_v_{switch}"]
    assert figures["kick_step_min_v"] == pytest.approx(0.75 * nominal_step("sa1"), rel=1e-9)


def test_capacitor_on_the_other_line(tmp_path):
    figures = kick_figures(tmp_path, fast_run(timeouts=line_one_timeouts(), moved_capacitor=("sb2", "k1")))
    assert figures["kick_step_v_sb2"] == pytest.approx(0.0, abs=1e-9)
    assert figures["kick_step_min_v"] == pytest.approx(0.0, abs=1e-9)


def test_reverse_while_kicked(vectors, tmp_path):
    base = kick_figures(tmp_path, vectors)["reverse_kicked_v_sa4"]
    lifted = dict(vectors)
    time = vectors["time"] / NS
    inside = (time % 100.0 > 22.0) & (time % 100.0 < 30.0) & (time > T_MEAS)
    lifted["a4"] = np.where(inside, vectors["a4"] + 1.0, vectors["a4"])
    figures = kick_figures(tmp_path, lifted)
    assert figures["reverse_kicked_v_sa4"] == pytest.approx(base + 1.0, abs=1e-6)
    assert figures["reverse_kicked_max_v"] == figures["reverse_kicked_v_sa4"]


def test_line_that_never_rises_fails(tmp_path):
    vectors = fast_run(timeouts=line_one_timeouts())
    vectors["k2"] = np.zeros_like(vectors["k2"])
    with pytest.raises(MeasureError, match="kick line k2 never rises"):
        measure(write_run(tmp_path, vectors))


def test_missing_gate_fails(tmp_path):
    vectors = fast_run(timeouts=line_one_timeouts())
    del vectors["g_sbo"]
    with pytest.raises(MeasureError, match="no vector g_sbo"):
        measure(write_run(tmp_path, vectors))
