"""The startup bench's settling time and its Isat read, on waveforms of known settling and decay."""

import re

import numpy as np
import pytest

from kahu import startup
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 540e-6, 27001)
OUT_FINAL = 0.3
GATE_FINAL = 0.9


def out_waveform(tau=5e-6, slope=-5000.0, height=0.15, bump=None):
    """OUT rising from 0 to its final value, then 30 fC at 520 us and a straight decay."""
    value = OUT_FINAL * (1 - np.exp(-TIME / tau))
    pulse = np.interp(TIME, [0, 520e-6, 520.1e-6, 540e-6], [0, 0, height, height + slope * 19.9e-6])
    if bump:
        start, stop, size = bump
        value += np.interp(TIME, [0, start, (start + stop) / 2, stop, 1], [0, 0, size, 0, 0])
    return value + pulse


def gate_waveform(tau=8e-6):
    return GATE_FINAL * (1 - np.exp(-TIME / tau))


def write_run(folder, out=None, gate=None, final=(OUT_FINAL, GATE_FINAL), skip=None):
    vectors = {"v(out)": out_waveform() if out is None else out, "v(xdut.irep)": gate_waveform() if gate is None else gate}
    if skip != "waveform":
        write_table(folder / "startup.txt", "time", TIME, vectors)
    if skip != "final":
        write_table(folder / "startup_final.txt", "vdd", [1.8], dict(zip(vectors, ([value] for value in final))))
    return folder


@pytest.mark.parametrize("out_tau, gate_tau, expected", [
    # replica gate last, then OUT last
    (5e-6, 8e-6, 8e-6 * np.log(GATE_FINAL / 5e-3)),
    (9e-6, 4e-6, 9e-6 * np.log(OUT_FINAL / 5e-3)),
])
def test_later_node_sets_the_settling_time(tmp_path, out_tau, gate_tau, expected):
    folder = write_run(tmp_path, out=out_waveform(tau=out_tau), gate=gate_waveform(tau=gate_tau))
    done, found = run_post("startup", folder)
    assert figure(done, found, "settle_us") == pytest.approx(expected * 1e6, rel=1e-5)
    assert list(found) == ["settle_us"]
    assert re.search(r"^Isat 1(\.0000\d)? nA from the decay$", done.stdout, re.M)


def test_node_that_leaves_the_band_again_settles_later():
    # OUT is inside 5 mV by 10 us, then a 10 mV bump from 30 to 35 us
    out = out_waveform(tau=2e-6, bump=(30e-6, 35e-6, 10e-3))
    assert startup.settle_time(TIME, out, OUT_FINAL) == pytest.approx(33.75e-6, rel=1e-4)


def test_run_whose_first_point_follows_zero():
    # a transient with uic stores its first point after 0
    later = TIME + 2e-10
    assert startup.settle_time(later, out_waveform(tau=5e-6), OUT_FINAL) == pytest.approx(
        5e-6 * np.log(OUT_FINAL / 5e-3) + 2e-10, rel=1e-5)


def test_run_that_ends_before_515_us_is_refused():
    short = TIME <= 510e-6
    with pytest.raises(MeasureError, match="ends at 510 us"):
        startup.settle_time(TIME[short], out_waveform()[short], OUT_FINAL)


def test_final_value_comes_from_the_operating_point():
    # 10 mV off the value the run settles to, so OUT never settles
    with pytest.raises(MeasureError, match="still 10 mV"):
        startup.settle_time(TIME, out_waveform(), OUT_FINAL + 10e-3, "OUT")


@pytest.mark.parametrize("slope, isat", [(-5000.0, 1.0), (-4000.0, 0.8), (-9000.0, 1.8)])
def test_isat_from_the_decay(slope, isat):
    assert startup.isat_from_decay(TIME, out_waveform(slope=slope)) == pytest.approx(isat * 1e-9, rel=1e-4)


@pytest.mark.parametrize("slope", [-50000.0, -1000.0, 1000.0])
def test_isat_far_from_1_na_prints_no_figure(tmp_path, slope):
    done, found = run_post("startup", write_run(tmp_path, out=out_waveform(slope=slope)))
    assert refused(done, found) and "the replica bias is wrong" in done.stderr


def test_node_still_moving_at_515_us_prints_no_figure(tmp_path):
    done, found = run_post("startup", write_run(tmp_path, gate=gate_waveform(tau=200e-6)))
    assert refused(done, found) and "replica gate is still" in done.stderr


@pytest.mark.parametrize("skip, message", [("waveform", "startup.txt does not exist"),
                                           ("final", "startup_final.txt does not exist")])
def test_missing_file_prints_no_figure(tmp_path, skip, message):
    done, found = run_post("startup", write_run(tmp_path, skip=skip))
    assert refused(done, found) and message in done.stderr


def test_garbled_final_value_prints_no_figure(tmp_path):
    write_run(tmp_path)
    replace_line(tmp_path / "startup_final.txt", 2, " 1.80000000e+00  nan  9.00000000e-01")
    assert refused(*run_post("startup", tmp_path))


def test_missing_replica_gate_prints_no_figure(tmp_path):
    write_table(tmp_path / "startup.txt", "time", TIME, {"v(out)": out_waveform()})
    write_table(tmp_path / "startup_final.txt", "vdd", [1.8], {"v(out)": [OUT_FINAL], "v(xdut.irep)": [GATE_FINAL]})
    assert refused(*run_post("startup", tmp_path))


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    assert re.search(r"^ISENSOR in vref pulse\(0 3u 520u 1n 1n 9n 1\)$", deck, re.M)
    assert "tran 20n 540u uic" in deck
    final, waveform = deck.index("wrdata startup_final.txt v(out) v(xdut.irep)"), deck.index("wrdata startup.txt v(out) v(xdut.irep)")
    assert deck.index("op\n") < final < deck.index("tran 20n") < waveform
