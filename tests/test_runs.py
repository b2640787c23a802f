"""Provenance, values tables and the worst-case picks behind the datasheet plots."""

import pytest

from kahu import runs
from kahu.runs import RunError


def write_run(folder, name, stamp, rows=None):
    run = folder / name
    (run / "spec").mkdir(parents=True)
    if stamp is not None:
        (run / "run.txt").write_text(stamp)
    if rows is not None:
        lines = ["row,where,value"] + [f"{row},{where},{value}" for row, where, value in rows]
        (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_provenance_names_commit_target_and_netlist(tmp_path):
    write_run(tmp_path, "loop", "commit 1234abc\ntarget datasheet-loop\nnetlist extracted core\n")
    assert runs.source_line(tmp_path, "loop") == "extracted core, commit 1234abc, make datasheet-loop (loop)"


@pytest.mark.parametrize("stamp", [None, "", "commit 1234abc\ntarget datasheet-loop\n", "garbage"])
def test_provenance_refuses_a_missing_or_partial_stamp(tmp_path, stamp):
    write_run(tmp_path, "loop", stamp)
    with pytest.raises(RunError):
        runs.provenance(tmp_path, "loop")


def test_where_fields():
    assert runs.corner_of("slow_hot_passives_low atb=1.0 cdet=0") == "slow_hot_passives_low"
    assert runs.corner_of("slow_hot cdet=10p") == "slow_hot"
    assert runs.corner_of("typical") == "typical"
    with pytest.raises(RunError):
        runs.corner_of("tepid cdet=10p")
    assert runs.setting("typical atb=1.0 cdet=10p", "cdet") == "10p"
    with pytest.raises(RunError):
        runs.setting("typical atb=1.0", "cdet")
    assert runs.picofarads("10p") == 10.0
    assert runs.picofarads("0") == 0.0
    assert runs.picofarads("5e-12") == pytest.approx(5.0)


LOOP_ROWS = [("phase_margin", "typical atb=0.0 cdet=10p", 82.1),
             ("phase_margin", "slow_hot_passives_low atb=1.0 cdet=0", 64.0),
             ("phase_margin_reset", "fast_hot atb=0.0 cdet=10p rst=1", 64.3),
             ("phase_margin_reset", "slow_hot_passives_low atb=1.0 cdet=0 rst=1", 61.2),
             ("gain_margin", "typical atb=0.0 cdet=10p", 1.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_loop_worst_in_either_order(tmp_path, order):
    write_run(tmp_path, "loop", "commit a\ntarget b\nnetlist c\n", LOOP_ROWS[::order])
    worst = runs.loop_worst(tmp_path)
    assert worst["phase_margin"] == ("slow_hot_passives_low_atb_1.0_cdet_0", "slow_hot_passives_low atb=1.0 cdet=0",
                                     64.0)
    assert worst["phase_margin_reset"][0] == "slow_hot_passives_low_atb_1.0_cdet_0_rst_1"
    assert worst["phase_margin_reset"][2] == 61.2


def test_loop_worst_needs_both_rows(tmp_path):
    write_run(tmp_path, "loop", "commit a\ntarget b\nnetlist c\n", LOOP_ROWS[:2])
    with pytest.raises(RunError):
        runs.loop_worst(tmp_path)
    with pytest.raises(RunError):
        runs.loop_worst(tmp_path / "missing")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_either_order(order):
    curves = dict(list({"typical": {10.0: 312.0}, "fast_hot": {10.0: 374.0}, "slow_hot": {10.0: 350.0}}.items())[::order])
    assert runs.worst_enc(curves) == "fast_hot"
    results = dict(list({"typical": {"recovery_s": 300e-6}, "slow_hot": {"recovery_s": 420e-6}}.items())[::order])
    assert runs.slowest(results) == "slow_hot"
    with pytest.raises(RunError):
        runs.worst_enc({})
    with pytest.raises(RunError):
        runs.slowest({})


def test_capacitance_at_a_level():
    points = {0.0: 141.0, 5.0: 211.0, 10.0: 312.0, 15.0: 420.0, 20.0: 529.0}
    # 450 e lies 30/109 of the way from 15 to 20 pF
    assert runs.capacitance_at(points, 450) == pytest.approx(15 + 5 * 30 / 109)
    with pytest.raises(RunError):
        runs.capacitance_at(points, 600)
    with pytest.raises(RunError):
        runs.capacitance_at({0.0: 141.0, 5.0: 100.0}, 120)
