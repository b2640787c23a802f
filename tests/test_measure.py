"""The wrdata reader and the waveform reads that the post steps share."""

import subprocess

import numpy as np
import pytest

from kahu import measure
from kahu.measure import MeasureError
from tables import ROOT, replace_line, write_table

TIME = np.linspace(0, 10e-6, 1001)


def ngspice_tables(folder):
    """Transient, AC and operating-point tables of a small RC, written by ngspice itself."""
    deck = folder / "rc.sp"
    deck.write_text("""rc tables
VIN in 0 dc 1 ac 1 pwl(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(out) i(vin)
tran 10n 5u
wrdata tran.txt v(out) v(in)
ac dec 20 1k 10meg
wrdata ac.txt v(out)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


# Tables written by ngspice

def test_transient_table_reads_as_written(tmp_path):
    ngspice_tables(tmp_path)
    time, vectors = measure.read_table(tmp_path / "tran.txt", ["v(out)", "v(in)"])
    assert time[0] == 0 and time[-1] == pytest.approx(5e-6)
    # RC of 1 us, step at 1 us
    at = 3e-6
    expected = 1 - np.exp(-(at - 1.001e-6) / 1e-6)
    assert measure.value_at(time, vectors["v(out)"], at) == pytest.approx(expected, rel=2e-3)


def test_ac_table_reads_complex(tmp_path):
    ngspice_tables(tmp_path)
    freq, vectors = measure.read_table(tmp_path / "ac.txt", ["v(out)"], scale="frequency", complex_vectors=True)
    expected = 1 / (1 + 2j * np.pi * freq * 1e-6)
    assert vectors["v(out)"] == pytest.approx(expected, rel=1e-6)


def test_operating_point_table_reads_one_row(tmp_path):
    ngspice_tables(tmp_path)
    _, vectors = measure.read_table(tmp_path / "op.txt", ["v(out)", "i(vin)"], scale=None, least_rows=1)
    assert vectors["v(out)"][0] == pytest.approx(1.0)
    assert vectors["i(vin)"][0] == pytest.approx(0.0, abs=1e-12)


def test_real_table_read_as_complex_is_refused(tmp_path):
    ngspice_tables(tmp_path)
    with pytest.raises(MeasureError, match="not 'time"):
        measure.read_table(tmp_path / "tran.txt", ["v(out)", "v(in)"], complex_vectors=True)


# Missing and garbled tables

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        measure.read_table(tmp_path / "absent.txt", ["v(out)"])


def test_empty_file_is_refused(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(tmp_path / "empty.txt", ["v(out)"])


def test_header_only_is_refused(tmp_path):
    write_table(tmp_path / "t.txt", "time", [], {"v(out)": []})
    with pytest.raises(MeasureError, match="0 rows"):
        measure.read_table(tmp_path / "t.txt", ["v(out)"])


@pytest.mark.parametrize("names, scale, message", [
    (["v(out)", "v(xdut.irep)"], "time", "not 'time v\\(out\\) v\\(xdut.irep\\)'"),
    (["v(in)"], "time", "not 'time v\\(in\\)'"),
    (["v(out)"], "frequency", "not 'frequency"),
])
def test_other_vectors_are_refused(tmp_path, names, scale, message):
    write_table(tmp_path / "t.txt", "time", TIME, {"v(out)": np.ones_like(TIME)})
    with pytest.raises(MeasureError, match=message):
        measure.read_table(tmp_path / "t.txt", names, scale=scale)


def test_table_without_names_is_refused(tmp_path):
    (tmp_path / "t.txt").write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(MeasureError, match="vector names"):
        measure.read_table(tmp_path / "t.txt", ["v(out)"])


@pytest.mark.parametrize("line, message", [
    (" 5.00000000e-06 nan", "line 502 is not numeric"),
    (" 5.00000000e-06 -nan", "line 502 is not numeric"),
    (" 5.00000000e-06 inf", "line 502 is not numeric"),
    (" 5.00000000e-06", "line 502 has 1 columns, not 2"),
    ("", "line 502 has 0 columns, not 2"),
    (" 5.00000000e-06 1e999", "out of floating-point range"),
    (" 1.00000000e-09 1.0", "not increasing"),
])
def test_garbled_line_is_refused(tmp_path, line, message):
    write_table(tmp_path / "t.txt", "time", TIME, {"v(out)": np.ones_like(TIME)})
    replace_line(tmp_path / "t.txt", 502, line)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(tmp_path / "t.txt", ["v(out)"])


def test_repeated_time_point_only_where_asked(tmp_path):
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    write_table(tmp_path / "t.txt", "time", time, {"v(out)": np.array([0.0, 1.0, 2.0, 3.0])})
    with pytest.raises(MeasureError, match="not increasing"):
        measure.read_table(tmp_path / "t.txt", ["v(out)"])
    read, vectors = measure.read_table(tmp_path / "t.txt", ["v(out)"], repeated_scale=True)
    assert list(read) == list(time) and list(vectors["v(out)"]) == [0.0, 1.0, 2.0, 3.0]
    write_table(tmp_path / "t.txt", "time", time[::-1].copy(), {"v(out)": np.zeros(4)})
    with pytest.raises(MeasureError, match="not increasing"):
        measure.read_table(tmp_path / "t.txt", ["v(out)"], repeated_scale=True)


# Reads

def test_mean_of_a_ramp_is_its_middle():
    value = 2.0 + 1e5 * TIME
    assert measure.mean(TIME, value, 2e-6, 6e-6) == pytest.approx(2.4, rel=1e-12)
    # window ends between samples
    assert measure.mean(TIME, value, 2.005e-6, 6.005e-6) == pytest.approx(2.4005, rel=1e-12)


def test_mean_is_weighted_by_time():
    # a thousand samples on the first half must not pull the mean towards it
    time = np.concatenate((np.linspace(0, 1e-6, 1001), [2e-6]))
    step = np.where(time < 1e-6, 0.0, 1.0)
    assert measure.mean(time, step, 0, 2e-6) == pytest.approx(0.5, abs=1e-3)


def test_maximum_and_its_time():
    value = np.exp(-((TIME - 4e-6) / 1e-6) ** 2)
    peak, at = measure.maximum(TIME, value, 1e-6, 9e-6)
    assert peak == pytest.approx(1.0) and at == pytest.approx(4e-6)
    # the window cuts the bump off
    peak, at = measure.maximum(TIME, value, 6e-6, 9e-6)
    assert at == pytest.approx(6e-6)


def test_rising_crossing_skips_falling_edges():
    value = np.interp(TIME, [0, 2e-6, 3e-6, 5e-6, 6e-6], [1, 1, 0, 0, 1])
    assert measure.rising_crossing(TIME, value, 0.25, 0, 10e-6) == pytest.approx(5.25e-6)
    with pytest.raises(MeasureError, match="does not rise through"):
        measure.rising_crossing(TIME, value, 0.25, 0, 5e-6)


def test_line_fit_recovers_slope_and_value():
    # a ripple even about the window's middle, with whole periods in it, leaves the line alone
    value = 0.45 - 5000 * (TIME - 5e-6) + 1e-3 * np.cos(2 * np.pi * (TIME - 5e-6) / 1e-6)
    line = measure.fit_line(TIME, value, 4e-6, 6e-6)
    assert line[0] == pytest.approx(-5000, rel=1e-9)
    assert measure.line_at(line, 3.5e-6) == pytest.approx(0.45 + 5000 * 1.5e-6, rel=1e-9)


@pytest.mark.parametrize("read", [
    lambda: measure.mean(TIME, TIME, 5e-6, 11e-6),
    lambda: measure.mean(TIME, TIME, 6e-6, 5e-6),
    lambda: measure.maximum(TIME, TIME, -1e-6, 2e-6),
    lambda: measure.value_at(TIME, TIME, 12e-6),
    lambda: measure.fit_line(TIME, TIME, 9e-6, 12e-6),
])
def test_window_outside_the_run_is_refused(read):
    with pytest.raises(MeasureError, match="not inside the run|is empty"):
        read()


# Configuration

@pytest.mark.parametrize("bench", ["pulse", "linearity", "leak", "power", "supply", "inject", "startup", "loop"])
def test_bench_runs_its_post_script(bench):
    config = (ROOT / "signoff" / "kahu.toml").read_text()
    assert f'name = "{bench}"\ndeck = "benches/{bench}.sp"\npost = "python3 benches/{bench}_post.py"\n' in config
