"""The loop bench: Tian's probe combined into the loop gain, and margins read over the whole curve."""

import math
import re
import subprocess

import numpy as np
import pytest

from kahu import loop
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

FREQ = 100 * 10 ** (np.arange(7 * 40 + 1) / 40)
PROBE_START = "alter vloop ac = 1"
PROBE_END = "wrdata loop_current.txt i(vloop)"


def poles(freq, gain, *corners):
    value = np.full(len(freq), gain, dtype=complex)
    for corner in corners:
        value /= 1 + 1j * freq / corner
    return value


def curve(freq, decibels, phase):
    return 10 ** (np.asarray(decibels) / 20) * np.exp(1j * np.radians(phase))


def analytic_margins(function, low=100.0, high=1e9):
    """Crossover margin and gain margin of an analytic loop gain, found by bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), 200001)
    values = function(grid)
    phase = np.degrees(np.unwrap(np.angle(values)))

    def bisect(test, left, right):
        for _ in range(200):
            middle = math.sqrt(left * right)
            left, right = (middle, right) if test(middle) else (left, middle)
        return left

    index = np.flatnonzero(np.abs(values) < 1)[0]
    crossover = bisect(lambda f: abs(function(np.array([f]))[0]) >= 1, grid[index - 1], grid[index])
    margin = loop.distance_from_180(np.interp(crossover, grid, phase))
    below = np.flatnonzero(phase <= -180)
    if len(below) == 0:
        return margin, None
    index = below[0]
    turn = phase[index - 1] - np.degrees(np.angle(function(np.array([grid[index - 1]]))[0]))
    at = bisect(lambda f: np.degrees(np.angle(function(np.array([f]))[0])) + turn > -180, grid[index - 1], grid[index])
    return margin, -20 * math.log10(abs(function(np.array([at]))[0]))


def write_probe(folder, freq, gain, load=1e3, source=50.0):
    """The two probe runs of a single loop: an ideal gain stage behind a source resistance, into a load."""
    ratio = source / load
    # The loop gain is gain, so the stage itself drives -gain*(1 + ratio) times v(out).
    forward = gain * (1 + ratio)
    out = -1 / (1 + forward + ratio)
    current = -(forward + 1) / (ratio + forward + 1)
    write_table(folder / "loop_voltage.txt", "frequency", freq, {"v(follow)": 1 + out, "v(out)": out})
    write_table(folder / "loop_current.txt", "frequency", freq, {"i(vloop)": current})
    return folder


# The probe's combination

@pytest.mark.parametrize("load, source", [(1e3, 50.0), (200.0, 2e3), (1e6, 1.0)])
def test_combination_gives_the_loop_gain_whatever_the_loading(load, source):
    gain = poles(FREQ, 1e4, 1e3, 3e6)
    ratio = source / load
    forward = gain * (1 + ratio)
    out = -1 / (1 + forward + ratio)
    current = -(forward + 1) / (ratio + forward + 1)
    assert loop.loop_gain(1 + out, out, current) == pytest.approx(gain, rel=1e-9)


def test_negative_feedback_reads_zero_degrees_at_low_frequency():
    gain = poles(FREQ, 1e4, 1e3, 3e6)
    ratio = 0.05
    out = -1 / (1 + gain * (1 + ratio) + ratio)
    current = -(gain * (1 + ratio) + 1) / (ratio + gain * (1 + ratio) + 1)
    result = loop.loop_gain(1 + out, out, current)
    assert abs(np.degrees(np.angle(result[0]))) < 6
    assert result[0].real > 0


def probe_block():
    text = (ROOT / "benches" / "loop.sp").read_text()
    start, end = text.find(PROBE_START), text.find(PROBE_END)
    if start < 0 or end < 0:
        raise ValueError("loop.sp: no probe block found")
    return text[start:end + len(PROBE_END)]


def run_probe(folder, first, second, third, load_capacitance):
    """The deck's own probe runs on a loop of an ideal inverting gain of 1000 and three poles."""
    deck = folder / "probe.sp"
    deck.write_text(f"""probe on a known loop
EGAIN stage 0 0 out 1000
R1 stage node1 1k
C1 node1 0 {1 / (2 * math.pi * 1e3 * first)}
E2 buffer1 0 node1 0 1
R2 buffer1 node2 1k
C2 node2 0 {1 / (2 * math.pi * 1e3 * second)}
E3 buffer2 0 node2 0 1
R3 buffer2 node3 1k
C3 node3 0 {1 / (2 * math.pi * 1e3 * third)}
E4 drive 0 node3 0 1
RSOURCE drive follow 200
VLOOP follow out dc 0 ac 0
IPROBE 0 out dc 0 ac 0
RLOAD out 0 2k
CLOAD out 0 {load_capacitance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{probe_block()}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    def exact(freq):
        load = 2e3 / (1 + 2j * math.pi * freq * 2e3 * load_capacitance)
        return poles(freq, 1000, first, second, third) * load / (load + 200)
    return exact


@pytest.mark.parametrize("first, second, third, load_capacitance", [
    (10e3, 30e6, 1e15, 1e-18),
    (10e3, 5e6, 1e15, 1e-18),
    (10e3, 30e6, 200e6, 1e-12),
    (3e3, 10e6, 60e6, 1e-12),
])
def test_deck_probe_on_a_known_loop(tmp_path, first, second, third, load_capacitance):
    exact = run_probe(tmp_path, first, second, third, load_capacitance)
    margin, gain_margin = analytic_margins(exact)
    done, found = run_post("loop", tmp_path)
    assert figure(done, found, "phase_margin_deg") == pytest.approx(margin, abs=0.05)
    if gain_margin is None:
        assert list(found) == ["phase_margin_deg"]
        assert "no gain margin is printed" in done.stdout
    else:
        assert gain_margin > 0
        assert figure(done, found, "gain_margin_db") == pytest.approx(gain_margin, abs=0.02)


# Margins over the whole curve

@pytest.mark.parametrize("phase, distance", [
    (-97.7, 82.3), (266.4, 86.4), (-200.0, 20.0), (180.0, 0.0), (-540.0, 0.0), (0.0, 180.0), (-3.0, 177.0),
    (-180.5, 0.5), (179.5, 0.5), (-443.0, 97.0),
])
def test_phase_folds_onto_its_distance_from_180(phase, distance):
    assert loop.distance_from_180(phase) == pytest.approx(distance, abs=1e-9)


@pytest.mark.parametrize("corners", [(1e3, 3e6), (1e3, 30e6), (300.0, 1e6, 20e6)])
def test_pole_loops(corners):
    margin, gain_margin = analytic_margins(lambda freq: poles(freq, 1e4, *corners))
    result = loop.margins(FREQ, poles(FREQ, 1e4, *corners))
    assert result.phase_margin == pytest.approx(margin, abs=0.05)
    assert result.crossover.phase < 0
    if gain_margin is None:
        assert result.gain_margin_db is None
    else:
        assert result.gain_margin_db == pytest.approx(gain_margin, abs=0.02)


def miller_fault_curve():
    """44 dB up to 1 MHz and 0 dB at 10 MHz, the phase running from -3 to +267 degrees on the way."""
    decades = np.log10(FREQ / 100)
    decibels = np.where(FREQ <= 1e6, 44.0, 44.0 - 44.0 * np.log10(FREQ / 1e6))
    phase = -3 + 270 * np.clip(decades / 5, 0, 1)
    return curve(FREQ, decibels, phase)


def test_miller_fault_curve_fails(tmp_path):
    result = loop.margins(FREQ, miller_fault_curve())
    assert result.phase_margin < 55
    assert result.phase_margin == 0
    # alone, the crossover would have looked sound
    assert result.crossover.frequency == pytest.approx(10e6, rel=1e-3)
    assert loop.distance_from_180(result.crossover.phase) == pytest.approx(87, abs=0.1)
    # -3 + 270*x passes +180 at x = 183/270 of five decades
    assert [found.frequency for found in result.passes] == pytest.approx([100 * 10 ** (5 * 183 / 270)], rel=1e-3)
    assert result.passes[0].gain_db == pytest.approx(44)


def test_miller_fault_curve_through_the_post_script(tmp_path):
    gain = miller_fault_curve()
    done, found = run_post("loop", write_probe(tmp_path, FREQ, gain))
    assert figure(done, found, "phase_margin_deg") == 0
    assert re.search(r"^phase passes -180 degrees at 2449\d\d Hz with the loop gain at 44 dB", done.stdout, re.M)


def test_conditionally_stable_loop_fails_and_names_both_passages():
    decades = np.log10(FREQ / 100)
    decibels = 80 - 20 * decades
    # -90 degrees, with a dip to -200 degrees at 10 kHz, where the gain is 40 dB
    phase = -90 - 110 * np.exp(-((decades - 2) / 0.3) ** 2)
    result = loop.margins(FREQ, curve(FREQ, decibels, phase))
    assert result.phase_margin == 0
    assert len(result.passes) == 2
    low, high = (found.frequency for found in result.passes)
    assert low < 10e3 < high
    assert result.crossover.frequency == pytest.approx(1e6, rel=1e-3)


@pytest.mark.parametrize("dip, crossover_phase, margin, nearest", [
    # a dip that comes closer to -180 degrees than the crossover, and one that does not
    (-150.0, -130.0, 50.0, 10e3),
    (-130.0, -150.0, 30.0, 1e6),
])
def test_margin_is_read_at_the_crossover_in_either_order(dip, crossover_phase, margin, nearest):
    decades = np.log10(FREQ / 100)
    decibels = 80 - 20 * decades
    phase = np.interp(decades, [0, 1, 2, 3, 4, 7], [-60, -90, dip, -90, crossover_phase, crossover_phase])
    result = loop.margins(FREQ, curve(FREQ, decibels, phase))
    assert result.phase_margin == pytest.approx(margin, abs=1e-6)
    assert result.nearest.frequency == pytest.approx(nearest, rel=1e-6)
    assert not result.passes


@pytest.mark.parametrize("first, second", [(-120.0, -140.0), (-140.0, -120.0)])
def test_worst_of_several_crossovers_in_either_order(first, second):
    decades = np.log10(FREQ / 100)
    # 0 dB crossed downwards at 10 kHz, upwards at 100 kHz and downwards at 1 MHz
    decibels = np.interp(decades, [0, 2, 2.5, 3, 4, 7], [40, 0, -10, 0, 0.0001, -60])
    decibels = np.where(decades > 3, np.interp(decades, [3, 3.5, 4, 7], [0, 10, 0, -60]), decibels)
    phase = np.interp(decades, [0, 1.5, 2, 2.5, 3, 3.5, 4, 7], [-90, first, first, -100, -100, second, second, second])
    result = loop.margins(FREQ, curve(FREQ, decibels, phase))
    assert result.phase_margin == pytest.approx(40.0, abs=1e-6)
    assert not result.passes


@pytest.mark.parametrize("first_gain, second_gain", [(-10.0, -40.0), (-40.0, -10.0)])
def test_gain_margin_where_the_phase_first_reaches_180(first_gain, second_gain):
    decades = np.log10(FREQ / 100)
    # crossover at 1 MHz, -180 degrees at 10 MHz and again at 100 MHz
    decibels = np.interp(decades, [0, 4, 5, 6, 7], [80, 0, first_gain, second_gain, second_gain - 20])
    phase = np.interp(decades, [0, 4, 5, 5.5, 6, 7], [-90, -120, -180, -150, -180, -200])
    result = loop.margins(FREQ, curve(FREQ, decibels, phase))
    assert result.gain_margin_db == pytest.approx(-first_gain, abs=1e-6)
    assert result.phase_crossing.frequency == pytest.approx(10e6, rel=1e-6)
    assert result.phase_margin == pytest.approx(60, abs=1e-6)


def test_phase_that_never_reaches_180_prints_no_gain_margin(tmp_path):
    done, found = run_post("loop", write_probe(tmp_path, FREQ, poles(FREQ, 1e4, 1e3, 3e6)))
    assert list(found) == ["phase_margin_deg"]
    assert "phase does not reach -180 degrees between the crossover and 1e+09 Hz" in done.stdout


# Refused curves

@pytest.mark.parametrize("gain, message", [
    (poles(FREQ, 0.5, 1e3), "-6.06 dB at 100 Hz, the lowest frequency"),
    (poles(FREQ, 1e12, 1.0), "still 60 dB at 1e\\+09 Hz"),
    (curve(FREQ, 80 - 20 * np.log10(FREQ / 100), np.where(FREQ < 1e4, -90, -200)), "turns by 110 degrees"),
])
def test_curve_that_cannot_be_judged_is_refused(gain, message):
    with pytest.raises(MeasureError, match=message):
        loop.margins(FREQ, gain)


def test_missing_current_run_prints_no_figure(tmp_path):
    write_probe(tmp_path, FREQ, poles(FREQ, 1e4, 1e3, 3e6))
    (tmp_path / "loop_current.txt").unlink()
    done, found = run_post("loop", tmp_path)
    assert refused(done, found) and "loop_current.txt does not exist" in done.stderr


def test_runs_on_different_grids_print_no_figure(tmp_path):
    write_probe(tmp_path, FREQ, poles(FREQ, 1e4, 1e3, 3e6))
    write_table(tmp_path / "loop_current.txt", "frequency", FREQ * 1.01, {"i(vloop)": np.full(len(FREQ), -0.5 + 0j)})
    done, found = run_post("loop", tmp_path)
    assert refused(done, found) and "same frequency grid" in done.stderr


@pytest.mark.parametrize("name, line", [
    ("loop_voltage.txt", " 1.00000000e+05 nan nan nan nan"),
    ("loop_current.txt", " 1.00000000e+05 -9.99e-01"),
])
def test_garbled_run_prints_no_figure(tmp_path, name, line):
    write_probe(tmp_path, FREQ, poles(FREQ, 1e4, 1e3, 3e6))
    replace_line(tmp_path / name, 122, line)
    assert refused(*run_post("loop", tmp_path))


def test_zero_out_voltage_prints_no_figure(tmp_path):
    write_table(tmp_path / "loop_voltage.txt", "frequency", FREQ,
                {"v(follow)": np.ones(len(FREQ), dtype=complex), "v(out)": np.zeros(len(FREQ), dtype=complex) + 0j})
    write_table(tmp_path / "loop_current.txt", "frequency", FREQ, {"i(vloop)": np.full(len(FREQ), -0.5 + 0j)})
    done, found = run_post("loop", tmp_path)
    assert refused(done, found) and "zero, infinite or not a number" in done.stderr


def test_missing_probe_block_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text("* a deck with no probe\n.end\n")
    with pytest.raises(ValueError):
        probe_block()
