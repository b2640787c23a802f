"""The pulse bench's figures, from waveforms of known gain, rise, overshoot and decay."""

import re

import numpy as np
import pytest

from kahu import pulse
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 6.5e-6, 6501)
START = 3e-6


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


def write_pulse(folder, **shape):
    write_table(folder / "pulse.txt", "time", TIME, {"v(out)": waveform(**shape)})
    return folder


# Known pulses

def test_known_pulse_reads_every_figure(tmp_path):
    done, found = run_post("pulse", write_pulse(tmp_path))
    # 0.15 V for 30 fC, 10 to 90 % of a 150 ns edge, 2 % over the line, 1 nA into 200 fF
    assert figure(done, found, "gain_mv_fc") == pytest.approx(5.0, rel=1e-5)
    assert figure(done, found, "rise_ns") == pytest.approx(120.0, rel=1e-4)
    assert figure(done, found, "overshoot_pct") == pytest.approx(2.0, rel=1e-4)
    assert figure(done, found, "isat_na") == pytest.approx(1.0, rel=1e-4)
    assert list(found) == ["gain_mv_fc", "rise_ns", "overshoot_pct", "isat_na"]
    assert "clamped" not in done.stdout


@pytest.mark.parametrize("height, rise, excess, slope, gain, isat", [
    (0.18, 100e-9, 0.04, -6000.0, 6.0, 1.0),
    (0.12, 220e-9, 0.01, -8000.0, 4.0, 2.0),
])
def test_other_pulses(height, rise, excess, slope, gain, isat):
    result = pulse.read_pulse(TIME, waveform(height, rise, excess, slope))
    assert result.gain_mv_fc == pytest.approx(gain, rel=1e-5)
    assert result.rise == pytest.approx(0.8 * rise, rel=1e-4)
    assert result.overshoot_pct == pytest.approx(excess * 100, rel=1e-4)
    assert result.isat == pytest.approx(isat * 1e-9, rel=1e-4)


def test_overshoot_is_taken_at_the_peak_time():
    # With a steep tail the line moves 1.4 % of the step between the peak and 3.6 us
    result = pulse.read_pulse(TIME, waveform(excess=0.005, slope=-5e3, rise=60e-9))
    assert result.overshoot_pct == pytest.approx(0.5, rel=1e-3)


def test_peak_under_the_tail_line_is_clamped_and_said(tmp_path):
    done, found = run_post("pulse", write_pulse(tmp_path, excess=-0.008))
    assert figure(done, found, "overshoot_pct") == 0
    assert "overshoot clamped at 0: the peak lies 0.8 % of the step under the tail line" in done.stdout
    assert figure(done, found, "gain_mv_fc") == pytest.approx(5.0, rel=1e-5)
    assert pulse.read_pulse(TIME, waveform(excess=-0.008)).excess_pct == pytest.approx(-0.8, rel=1e-4)


def test_base_before_the_pulse_is_subtracted():
    higher = pulse.read_pulse(TIME, waveform(base=0.35))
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
        pulse.read_pulse(TIME, waveform(**shape))


def test_pulse_still_rising_at_the_end_of_the_peak_window_is_refused():
    ramp = 0.3 + np.clip(TIME - START, 0, None) * 1e5
    with pytest.raises(MeasureError, match="still rising"):
        pulse.read_pulse(TIME, ramp)


def test_short_run_is_refused():
    short = TIME[TIME <= 5e-6]
    with pytest.raises(MeasureError, match="not inside the run"):
        pulse.read_pulse(short, waveform(time=short))


def test_missing_waveform_prints_no_figure(tmp_path):
    done, found = run_post("pulse", tmp_path)
    assert refused(done, found)
    assert "pulse.txt does not exist" in done.stderr


@pytest.mark.parametrize("line", [" 4.50000000e-06 nan", " 4.50000000e-06", "Error: no such vector"])
def test_garbled_waveform_prints_no_figure(tmp_path, line):
    write_pulse(tmp_path)
    replace_line(tmp_path / "pulse.txt", 4502, line)
    assert refused(*run_post("pulse", tmp_path))


def test_other_vector_prints_no_figure(tmp_path):
    write_table(tmp_path / "pulse.txt", "time", TIME, {"v(in)": waveform()})
    assert refused(*run_post("pulse", tmp_path))


def test_unset_run_folder_prints_no_figure():
    done, found = run_post("pulse", None)
    assert refused(done, found) and "SIGNOFF_DIR" in done.stderr


# Deck and configuration

def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "pulse.sp").read_text()
    assert re.search(r"^ISENSOR in vref pulse\(0 \{charge/10n\} 3u ", deck, re.M)
    assert re.search(r"^\.param charge=30f$", deck, re.M)
    assert re.search(r"^wrdata pulse\.txt v\(out\)$", deck, re.M)
    assert float(re.search(r"^tran 1n (\S+)u$", deck, re.M)[1]) * 1e-6 >= pulse.TAIL_WINDOW[1]
    assert pulse.PULSE_START == START and pulse.PULSE_CHARGE == 30e-15

