"""The sequencer bench's clock-by-clock checks and its step reads."""

import numpy as np
import pytest

from kahu import schedule
from kahu.schedule import ScheduleError, Timing

SHORT = Timing(divide=2, settle=3, hold=2, rest=3, peak=1, pulses=2, clear=1)


def ideal(timing=SHORT, start=5, tail=20, skip_last=False):
    """The schedule as the specification gives it, one entry per clock."""
    tick = timing.divide
    period = (timing.hold + timing.rest) * tick
    first = start + (timing.clear + timing.settle) * tick
    count = 7 * timing.pulses
    leave = first + count * period
    clocks = leave + timing.clear * tick + tail
    signals = {name: np.zeros(clocks, dtype=int) for name in schedule.SIGNALS}
    signals["test_en"][start:leave] = 1
    signals["atb_en"][start:leave] = 1
    signals["busy"][start:leave + timing.clear * tick + 1] = 1
    signals["done"][leave + timing.clear * tick + 1:] = 1
    signals["amp_reset"][start:start + timing.clear * tick] = 1
    signals["amp_reset"][leave:leave + timing.clear * tick] = 1
    for number in range(count):
        code = number // timing.pulses + 1
        if skip_last and number % timing.pulses == timing.pulses - 1:
            continue
        edge = first + number * period
        signals["inj"][edge:edge + timing.hold * tick] = code
        signals["sample"][edge - 1] = 1
        signals["sample"][edge + timing.peak] = 1
    return signals


def test_ideal_schedule_passes():
    report = schedule.check_sequence(ideal(), SHORT, 5)
    assert report.failures == []
    assert len(report.pulses) == 14


def test_product_defaults_pass():
    timing = Timing()
    report = schedule.check_sequence(ideal(timing, start=3), timing, 3)
    assert report.failures == []


def test_skipped_last_pulse_fails():
    assert schedule.check_sequence(ideal(skip_last=True), SHORT, 5).failures


def test_codes_out_of_order_fail():
    signals = ideal()
    pulses = schedule.runs(signals["inj"] > 0)
    (a, b), (c, d) = pulses[1], pulses[2]
    signals["inj"][a:b], signals["inj"][c:d] = 2, 1
    assert schedule.check_sequence(signals, SHORT, 5).failures


@pytest.mark.parametrize("shift", [-1, 1])
def test_strobe_off_by_one_clock_fails(shift):
    signals = ideal()
    edge = schedule.runs(signals["inj"] > 0)[3][0]
    signals["sample"][edge + SHORT.peak] = 0
    signals["sample"][edge + SHORT.peak + shift] = 1
    assert schedule.check_sequence(signals, SHORT, 5).failures


def test_missing_exit_reset_fails():
    signals = ideal()
    windows = schedule.runs(signals["amp_reset"])
    signals["amp_reset"][windows[1][0]:windows[1][1]] = 0
    assert schedule.check_sequence(signals, SHORT, 5).failures


@pytest.mark.parametrize("early", [1, 2])
def test_done_with_or_before_release_fails(early):
    signals = ideal()
    rise = schedule.runs(signals["done"])[0][0]
    signals["done"][rise - early:rise] = 1
    assert schedule.check_sequence(signals, SHORT, 5).failures


def test_busy_dropping_with_test_en_fails():
    signals = ideal()
    leave = schedule.runs(signals["test_en"])[0][1]
    signals["busy"][leave:] = 0
    assert schedule.check_sequence(signals, SHORT, 5).failures


def test_wider_plate_pulse_fails():
    signals = ideal()
    first, last = schedule.runs(signals["inj"] > 0)[0]
    signals["inj"][last] = signals["inj"][first]
    assert schedule.check_sequence(signals, SHORT, 5).failures


@pytest.mark.parametrize("change", ["missing", "short", "level", "empty"])
def test_garbled_waveforms_are_refused(change):
    signals = ideal()
    if change == "missing":
        del signals["busy"]
    elif change == "short":
        signals["done"] = signals["done"][:-1]
    elif change == "level":
        signals["sample"][3] = 2
    elif change == "empty":
        signals = {name: np.zeros(0, dtype=int) for name in schedule.SIGNALS}
    with pytest.raises(ScheduleError):
        schedule.check_sequence(signals, SHORT, 5)


def test_steps_known_answer():
    unit = 42.5e-3
    codes = [1, 2, 7]
    base = np.array([0.3, 0.3, 0.3])
    peak = base + np.array(codes) * unit * 0.97
    assert schedule.check_steps([0, 1, 2], codes, base, peak, unit) == []


@pytest.mark.parametrize("factor", [0.5, 2.0, -1.0])
def test_steps_off_by_a_factor_or_sign_fail(factor):
    unit = 42.5e-3
    codes = [1, 7]
    base = np.array([0.3, 0.3])
    peak = base + np.array(codes) * unit * np.array([1.0, factor])
    failures = schedule.check_steps([0, 1], codes, base, peak, unit)
    assert len(failures) == 1 and "code 7" in failures[0]
    peak = base + np.array([7, 1]) * unit * np.array([1.0, factor])
    failures = schedule.check_steps([0, 1], [7, 1], base, peak, unit)
    assert len(failures) == 1 and "code 1" in failures[0]


def test_neighbouring_code_fails():
    unit = 42.5e-3
    assert schedule.check_steps([0], [6], np.array([0.3]), np.array([0.3 + 7 * unit]), unit)


def test_garbled_reads_are_refused():
    with pytest.raises(ScheduleError):
        schedule.check_steps([0, 1], [1], np.array([0.3]), np.array([0.34]), 0.04)
    with pytest.raises(ScheduleError):
        schedule.check_steps([0], [1], np.array([np.nan]), np.array([0.34]), 0.04)
    with pytest.raises(ScheduleError):
        schedule.check_steps([0], [1], np.array([0.3]), np.array([0.34]), 0.0)


def test_exit_read():
    assert schedule.check_exit(0.3, 0.302) == []
    assert schedule.check_exit(0.3, 0.31)
    assert schedule.check_exit(0.31, 0.3)
    with pytest.raises(ScheduleError):
        schedule.check_exit(0.3, float("nan"))
