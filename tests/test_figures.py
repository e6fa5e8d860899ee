# =============================================================================
# test_figures.py           figures check of signoff sim logs
# =============================================================================

from measure import figures

GOOD = """\
frame tt vind=0.2: vrect_settled_v=1.61, ready_us=41.2, faults=0, dip_min_mv=52.3
offset tt mismatch: offset_cal_mv=-1.2..2.5(sigma 1.4), dout_edges_hold=0
row ready_time, fail: 61.2 us at tt vind=0.2
Not a sign-off. Schematic of nartic_rect; runs in build/weakest/tt/spec
"""


def test_all_figures_present():
    assert figures.problems(GOOD, ["frame.ready_us", "frame.faults", "offset.offset_cal_mv"]) == []


def test_missed_row_is_not_a_problem(tmp_path, capsys):
    log = tmp_path / "sim.log"
    log.write_text(GOOD)
    assert figures.main([str(log), "frame.ready_us"]) == 0
    assert "row ready_time, fail" in capsys.readouterr().out


def test_missing_figure():
    assert figures.problems(GOOD, ["frame.drive_change_pct"]) == ["frame tt vind=0.2: no drive_change_pct (" + GOOD.splitlines()[0].split(": ", 1)[1] + ")"]


def test_none_is_missing():
    text = "knee slow mismatch: knee_v=none, clamp_v=none\n"
    assert len(figures.problems(text, ["knee.clamp_v"])) == 1


def test_crashed_run():
    text = "rect_eff fast: ngspice stopped: timestep too small; see build/x/run.log\n"
    assert len(figures.problems(text, ["rect_eff.efficiency_pct"])) == 1


def test_some_samples_failed():
    text = "offset slow mismatch: 1 of 3 runs failed: no line 'name = number' was printed\n"
    assert len(figures.problems(text, ["offset.offset_cal_mv"])) == 1


def test_bench_never_ran(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("SIGNOFF ERROR: there is no bench knee\n")
    assert figures.main([str(log), "knee.clamp_v"]) == 1
