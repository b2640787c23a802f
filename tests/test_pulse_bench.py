"""The pulse bench's figures, from waveforms of known gain, rise, overshoot and decay."""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kahu import netlist, pulse
from kahu.measure import MeasureError, read_table
from tables import ROOT, figure, refused, replace_line, run_post, write_table

CASES = ROOT / "tests" / "cases" / "pulse"
TIME = np.linspace(0, 6.5e-6, 6501)
START = 3e-6
CHARGE = 30e-15
CF = 200e-15
ISAT = 1e-9


def waveform(height=0.15, rise=150e-9, excess=0.02, slope=-5000.0, base=0.3, time=TIME):
    """Flat base, a linear edge to the peak, a straight fall to the tail line at 3.6 us, then the line.

    The line lies excess times the step under the peak at the peak time.
    """
    peak_time = START + rise
    peak = base + height

    def line(at):
        return peak - excess * height + slope * (at - peak_time)

    joins = [0, START, peak_time, 3.6e-6]
    values = [base, base, peak, line(3.6e-6)]
    return np.where(time < 3.6e-6, np.interp(time, joins, values), line(time))


def saturated_current(time=TIME, isat=ISAT, idle=0.0):
    """Mf at Isat from the pulse on, over an idle current."""
    return idle + np.where(time >= START, isat, 0.0)


def write_pulse(folder, out=None, current=None, time=TIME):
    write_table(folder / "pulse.txt", "time", time, {"v(out)": waveform() if out is None else out})
    write_table(folder / "pulse_feedback.txt", "time", time,
                {"mf_current": saturated_current(time) if current is None else current})
    return folder


# A step of known overshoot

def second_order(time, overshoot, natural=2 * math.pi * 2.4e6):
    """Unit step response of two poles with the given overshoot (0 for critical damping)."""
    after = np.clip(time - START, 0, None)
    if overshoot == 0:
        return 1 - (1 + natural * after) * np.exp(-natural * after)
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    damped = natural * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * after)
    return 1 - decay * (np.cos(damped * after) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))


def ramp_current(time, isat=ISAT, settle=0.6e-6, idle=0.0):
    """Mf's current rising to Isat as OUT leaves IN, over the idle current that balances IN's leakage."""
    after = np.clip(time - START, 0, None)
    return idle + isat * (1 - np.exp(-after / settle))


def planted(overshoot, creep=0.0065, creep_time=26.5e-6, isat=ISAT, idle=0.0, base=0.3, time=TIME):
    """OUT for 30 fC into 200 fF: a second-order step with a slow creep, less the charge that Mf removes.

    The creep has the time constant of a 6 kHz doublet, as the bias filters give.
    """
    after = np.clip(time - START, 0, None)
    shape = second_order(time, overshoot) + creep * (1 - np.exp(-after / creep_time))
    current = ramp_current(time, isat, idle=idle)
    excess = current - idle
    removed = np.concatenate(([0.0], np.cumsum((excess[1:] + excess[:-1]) / 2 * np.diff(time))))
    return base + CHARGE / CF * shape - removed / CF, current


@pytest.mark.parametrize("overshoot", [0.01, 0.03])
def test_planted_overshoot_is_read(overshoot):
    out, current = planted(overshoot)
    result = pulse.read_pulse(TIME, out, TIME, current)
    assert result.overshoot_pct == pytest.approx(overshoot * 100, abs=0.3)
    assert result.correction.cf == pytest.approx(CF, rel=0.01)
    assert result.correction.removed == pytest.approx(ISAT * (3e-6 - 0.6e-6 * (1 - math.exp(-5))), rel=0.01)


def test_step_without_overshoot_reads_near_zero():
    out, current = planted(0.0)
    result = pulse.read_pulse(TIME, out, TIME, current)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.3)
    assert result.correction.still_rising


def test_tail_line_hides_what_the_correction_sees():
    out, current = planted(0.01)
    result = pulse.read_pulse(TIME, out, TIME, current)
    assert result.excess_pct < 0.5
    assert result.overshoot_pct > 0.7


@pytest.mark.parametrize("scale", [0.5, 2.0, -1.0])
def test_correction_of_the_wrong_size_or_sign_misses(scale):
    out, current = planted(0.01)
    if scale < 0:
        with pytest.raises(MeasureError, match="wrong sign"):
            pulse.read_pulse(TIME, out, TIME, scale * current)
        return
    result = pulse.read_pulse(TIME, out, TIME, scale * current)
    assert abs(result.overshoot_pct - 1.0) > 1.0


def test_idle_current_of_mf_is_taken_off():
    out, current = planted(0.03, idle=0.2e-9)
    shifted = pulse.read_pulse(TIME, out, TIME, current)
    clean = pulse.read_pulse(TIME, *planted(0.03)[:1], TIME, ramp_current(TIME))
    assert shifted.overshoot_pct == pytest.approx(clean.overshoot_pct, abs=1e-6)
    assert shifted.correction.base_current == pytest.approx(0.2e-9, rel=1e-9)


def test_current_on_its_own_time_grid():
    out, _ = planted(0.03)
    grid = np.sort(np.concatenate((np.linspace(0, 6.5e-6, 1301), START + np.geomspace(1e-10, 2e-6, 400))))
    result = pulse.read_pulse(TIME, out, grid, ramp_current(grid))
    assert result.overshoot_pct == pytest.approx(3.0, abs=0.3)


# Gain, rise, Isat and the tail line

def test_known_pulse_reads_every_figure(tmp_path):
    done, found = run_post("pulse", write_pulse(tmp_path))
    # 0.15 V for 30 fC, 10 to 90 % of a 150 ns edge, 1 nA into 200 fF
    assert figure(done, found, "gain_mv_fc") == pytest.approx(5.0, rel=1e-5)
    assert figure(done, found, "rise_ns") == pytest.approx(120.0, rel=1e-4)
    assert figure(done, found, "isat_na") == pytest.approx(1.0, rel=1e-4)
    assert list(found) == ["gain_mv_fc", "rise_ns", "overshoot_pct", "isat_na"]
    assert "which the tail-line read gave as 2 %" in done.stdout


def test_post_reads_the_planted_overshoot(tmp_path):
    out, current = planted(0.03)
    done, found = run_post("pulse", write_pulse(tmp_path, out, current))
    assert figure(done, found, "overshoot_pct") == pytest.approx(3.0, abs=0.3)
    assert "Cf 200" in done.stdout or "Cf 199" in done.stdout


def test_negative_overshoot_is_printed_with_its_sign(tmp_path):
    out, current = planted(0.0, creep=0.03, creep_time=3e-6)
    done, found = run_post("pulse", write_pulse(tmp_path, out, current))
    assert figure(done, found, "overshoot_pct") < -0.5
    assert "still rising 1.5 us after the pulse" in done.stdout


@pytest.mark.parametrize("height, rise, excess, slope, gain, isat", [
    (0.18, 100e-9, 0.04, -6000.0, 6.0, 1.0),
    (0.12, 220e-9, 0.01, -8000.0, 4.0, 2.0),
])
def test_other_pulses(height, rise, excess, slope, gain, isat):
    result = pulse.read_pulse(TIME, waveform(height, rise, excess, slope), TIME, saturated_current())
    assert result.gain_mv_fc == pytest.approx(gain, rel=1e-5)
    assert result.rise == pytest.approx(0.8 * rise, rel=1e-4)
    assert result.excess_pct == pytest.approx(excess * 100, rel=1e-4)
    assert result.isat == pytest.approx(isat * 1e-9, rel=1e-4)


def test_tail_line_is_taken_at_the_peak_time():
    # With a steep tail the line moves 1.4 % of the step between the peak and 3.6 us
    result = pulse.read_pulse(TIME, waveform(excess=0.005, slope=-5e3, rise=60e-9), TIME, saturated_current())
    assert result.excess_pct == pytest.approx(0.5, rel=1e-3)


def test_peak_under_the_tail_line_reads_zero_there(tmp_path):
    done, found = run_post("pulse", write_pulse(tmp_path, waveform(excess=-0.008)))
    assert "peak -0.8 % of the step above it, which the tail-line read gave as 0 %" in done.stdout
    assert figure(done, found, "gain_mv_fc") == pytest.approx(5.0, rel=1e-5)


def test_base_before_the_pulse_is_subtracted():
    higher = pulse.read_pulse(TIME, waveform(base=0.35), TIME, saturated_current())
    assert higher.step.base == pytest.approx(0.35, rel=1e-9)
    assert higher.gain_mv_fc == pytest.approx(5.0, rel=1e-5)


# Refused waveforms

@pytest.mark.parametrize("shape, message", [
    ({"slope": 2000.0}, "does not decay"),
    ({"height": 0.002}, "too little to read"),
    ({"height": -0.15}, "too little to read"),
])
def test_unreadable_pulse_is_refused(shape, message):
    with pytest.raises(MeasureError, match=message):
        pulse.read_pulse(TIME, waveform(**shape), TIME, saturated_current())


def test_pulse_still_rising_at_the_end_of_the_peak_window_is_refused():
    ramp = 0.3 + np.clip(TIME - START, 0, None) * 1e5
    with pytest.raises(MeasureError, match="still rising"):
        pulse.read_pulse(TIME, ramp, TIME, saturated_current())


def test_short_run_is_refused():
    short = TIME[TIME <= 5e-6]
    with pytest.raises(MeasureError, match="not inside the run"):
        pulse.read_pulse(short, waveform(time=short), short, saturated_current(short))


@pytest.mark.parametrize("current, message", [
    (saturated_current(isat=20e-9), "too much for its current"),
    (-saturated_current(), "wrong sign"),
    (np.zeros_like(TIME), "wrong sign"),
])
def test_inconsistent_current_is_refused(current, message):
    with pytest.raises(MeasureError, match=message):
        pulse.read_pulse(TIME, waveform(), TIME, current)


def test_current_that_stops_early_is_refused():
    short = TIME[TIME <= 5.5e-6]
    with pytest.raises(MeasureError, match="short of"):
        pulse.read_pulse(TIME, waveform(), short, saturated_current(short))


def test_missing_waveform_prints_no_figure(tmp_path):
    write_pulse(tmp_path)
    (tmp_path / "pulse.txt").unlink()
    done, found = run_post("pulse", tmp_path)
    assert refused(done, found)
    assert "pulse.txt does not exist" in done.stderr


def test_missing_current_prints_no_figure(tmp_path):
    write_pulse(tmp_path)
    (tmp_path / "pulse_feedback.txt").unlink()
    done, found = run_post("pulse", tmp_path)
    assert refused(done, found)
    assert "pulse_feedback.txt does not exist" in done.stderr


@pytest.mark.parametrize("name", ["pulse.txt", "pulse_feedback.txt"])
@pytest.mark.parametrize("line", [" 4.50000000e-06 nan", " 4.50000000e-06", "Error: no such vector"])
def test_garbled_file_prints_no_figure(tmp_path, name, line):
    write_pulse(tmp_path)
    replace_line(tmp_path / name, 4502, line)
    assert refused(*run_post("pulse", tmp_path))


@pytest.mark.parametrize("name, vector", [("pulse.txt", "v(in)"), ("pulse_feedback.txt", "v(out)")])
def test_other_vector_prints_no_figure(tmp_path, name, vector):
    write_pulse(tmp_path)
    values = waveform() if name == "pulse.txt" else saturated_current()
    write_table(tmp_path / name, "time", TIME, {vector: values})
    assert refused(*run_post("pulse", tmp_path))


def test_unset_run_folder_prints_no_figure():
    done, found = run_post("pulse", None)
    assert refused(done, found) and "SIGNOFF_DIR" in done.stderr


# Mf's devices in the netlist

def port_of(*paths):
    return pulse.feedback_port(netlist.elements(*netlist.read_files(paths), blocks=[pulse.FEEDBACK_BLOCK]))


def test_schematic_has_one_unit_into_in():
    paths = sorted((ROOT / "circuits").glob("kahu_*.spice")) + [ROOT / "benches" / "kahu_dut.spice"]
    into, out_of = port_of(*paths)
    assert into == ["@m.xdut.xfeedback.xmfu4.msky130_fd_pr__nfet_01v8[id]"] and out_of == []


def test_extracted_unit_with_its_drain_on_in_counts_out_of_it():
    into, out_of = port_of(CASES / "feedback_extracted.spice", CASES / "wrapper.spice")
    assert into == [] and out_of == ["@m.xdut.xfeedback.x2.msky130_fd_pr__nfet_01v8[id]"]


@pytest.mark.parametrize("text, message", [
    ("XONE in out vref irep 0 kahu_feedback\nXTWO in out vref irep 0 kahu_feedback\n", "2 times, not once"),
    ("R1 in 0 1k\n", "0 times, not once"),
])
def test_feedback_placed_other_than_once_is_refused(tmp_path, text, message):
    (tmp_path / "top.spice").write_text(text)
    with pytest.raises(MeasureError, match=message):
        port_of(CASES / "feedback_extracted.spice", tmp_path / "top.spice")


def test_feedback_without_a_device_on_in_is_refused(tmp_path):
    text = (CASES / "feedback_extracted.spice").read_text().replace("X2 IN ", "X2 mf_3 ")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match="drain or source on IN"):
        port_of(tmp_path / "cells.spice", CASES / "wrapper.spice")


def helper(folder, *netlists):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pulse_feedback.py"), "feedback_port.cir",
                           *map(str, netlists)], cwd=folder, capture_output=True, text=True, timeout=60)


def test_helper_writes_the_two_lists(tmp_path):
    done = helper(tmp_path, CASES / "feedback_extracted.spice", CASES / "wrapper.spice")
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "feedback_port.cir").read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert "set feedback_into = (  )" in lines
    assert "set feedback_out_of = ( @m.xdut.xfeedback.x2.msky130_fd_pr__nfet_01v8[id] )" in lines


@pytest.mark.parametrize("edit, message", [
    (lambda folder: folder / "absent.spice", "does not exist"),
    (lambda folder: write(folder / "cut.spice", (CASES / "feedback_extracted.spice").read_text()[:-20]), "has no .ends"),
    (lambda folder: write(folder / "binary.spice", b"\xff\xfe\x00"), "cannot be read"),
])
def test_helper_fails_on_a_missing_or_garbled_netlist(tmp_path, edit, message):
    (tmp_path / "feedback_port.cir").write_text("*ng_script\nset feedback_into = ( stale )\n")
    done = helper(tmp_path, edit(tmp_path), CASES / "wrapper.spice")
    assert done.returncode != 0 and message in done.stderr
    assert not (tmp_path / "feedback_port.cir").exists()


def write(path, content):
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    return path


# The deck

def deck_lines(first, last):
    deck = (ROOT / "benches" / "pulse.sp").read_text()
    start = deck.index(first)
    return deck[start:deck.index(last, start) + len(last)]


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "pulse.sp").read_text()
    assert re.search(r"^ISENSOR in vref pulse\(0 \{charge/10n\} 3u ", deck, re.M)
    assert re.search(r"^\.param charge=30f$", deck, re.M)
    assert re.search(r"^wrdata pulse\.txt v\(out\)$", deck, re.M)
    assert re.search(r"^wrdata pulse_feedback\.txt mf_current$", deck, re.M)
    measurement = deck[deck.index("* measurement at"):]
    assert float(re.search(r"^tran 1n (\S+)u$", measurement, re.M)[1]) * 1e-6 >= max(pulse.TAIL_WINDOW[1],
                                                                                  pulse.REFERENCE_TIME)
    # the calibration moves the pulse to 1 us for its short run, and the measurement has it back at 3 us, 30 fC
    restore = deck.rindex("alter @isensor[pulse] = [ 0 $&amplitude 3u 1n 1n 9n 1 ]")
    assert deck.index("alter @isensor[pulse] = [ 0 $&amplitude 1u 1n 1n 9n 1 ]") < restore < deck.index("* measurement at")
    assert deck.count("let amplitude = 30e-15/10e-9") == 2
    assert pulse.PULSE_START == START and pulse.PULSE_CHARGE == CHARGE
    assert "shell python3 $ROOT/benches/pulse_feedback.py feedback_port.cir cells.spice run.sp" in deck


def probe_run(folder, cells=CASES / "cells.spice"):
    for name in ("fake_kit.spice", "probe.sp"):
        shutil.copy(CASES / name, folder / name)
    shutil.copy(cells, folder / "cells.spice")
    find = deck_lines("shell python3", "save $feedback_into $feedback_out_of").replace("$ROOT", str(ROOT))
    total = deck_lines("let mf_current", "wrdata pulse_feedback.txt mf_current")
    deck = folder / "run.sp"
    deck.write_text((folder / "probe.sp").read_text() + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{find}
save i(v.xfeedback.va) i(v.xfeedback.vb)
tran 10n 1u
{total}
wrdata branches.txt i(v.xfeedback.va) i(v.xfeedback.vb)
.endc
.end
""")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)


def test_deck_lines_add_mf_current_with_its_signs(tmp_path):
    done = probe_run(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    time, current = pulse.read_feedback(tmp_path / "pulse_feedback.txt")
    _, branches = read_table(tmp_path / "branches.txt", ["i(v.xfeedback.va)", "i(v.xfeedback.vb)"])
    into, out_of = branches["i(v.xfeedback.va)"], branches["i(v.xfeedback.vb)"]
    assert np.max(np.abs(into)) > 1e-6 and np.max(np.abs(out_of)) > 1e-6
    assert np.max(np.abs(into - out_of)) > 1e-6
    # id leaves out the junction and gate currents that the series sources also carry
    assert np.allclose(current, into - out_of, rtol=1e-3, atol=1e-12)


def test_deck_lines_stop_the_run_without_the_netlist(tmp_path):
    probe_run(tmp_path)
    (tmp_path / "pulse_feedback.txt").unlink()
    (tmp_path / "cells.spice").write_text("* no kahu_feedback here\n")
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice\n", "").replace(
        "XFEEDBACK in out vref irep 0 kahu_feedback", "R1 in out 1k"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "Mf's current not found: the netlist places kahu_feedback 0 times" in done.stderr
    assert not (tmp_path / "pulse_feedback.txt").exists()


# The decay deck, which the rows that move IBIAS run

@pytest.mark.parametrize("isat", [0.8e-9, 1.2e-9])
def test_decay_reads_isat_alone(tmp_path, isat):
    # the tail falls at Isat/Cf, so a planted Isat that the current matches comes back
    slope = -isat / 200e-15
    done, found = run_post("decay", write_pulse(tmp_path, waveform(slope=slope), saturated_current(isat=isat)))
    assert figure(done, found, "isat_na") == pytest.approx(isat * 1e9, rel=1e-3)
    assert list(found) == ["isat_na"]


def test_decay_and_pulse_read_the_same_isat(tmp_path):
    write_pulse(tmp_path, waveform(slope=-4000.0), saturated_current(isat=0.8e-9))
    assert figure(*run_post("decay", tmp_path), "isat_na") == pytest.approx(
        figure(*run_post("pulse", tmp_path), "isat_na"), rel=1e-9)


@pytest.mark.parametrize("name", ["pulse.txt", "pulse_feedback.txt"])
def test_decay_with_a_missing_file_prints_no_figure(tmp_path, name):
    write_pulse(tmp_path)
    (tmp_path / name).unlink()
    assert refused(*run_post("decay", tmp_path))


def test_decay_deck_repeats_the_pulse_measurement():
    pulse_deck = (ROOT / "benches" / "pulse.sp").read_text()
    decay_deck = (ROOT / "benches" / "decay.sp").read_text()

    def measurement(deck):
        start = deck.index("* measurement at")
        return [line for line in deck[start:].splitlines()[1:] if not line.startswith("echo")]

    assert measurement(decay_deck) == measurement(pulse_deck)
    for line in ("CDET in vref 10p", "ISENSOR in vref pulse(0 {charge/10n} 3u 1n 1n 9n 1)", ".param charge=30f"):
        assert line in decay_deck
    # no calibration: the deck stays at the code that the pin drivers hold
    control = decay_deck[decay_deck.index(".control"):decay_deck.index("* measurement at")]
    assert "alter vdrivetrim" not in decay_deck and "tran " not in control
    assert "trim code 4" in (ROOT / "benches" / "kahu_pins.spice").read_text().splitlines()[0]
