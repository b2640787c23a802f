"""Reads behind the datasheet's field limits: gain under leakage, pulse trains and overload recovery."""

import numpy as np
import pytest

from kahu import field
from kahu.model import ModelError


def pulse(height, start=3e-6, base=0.3):
    time = np.arange(0, 6e-6, 1e-9)
    return time, base + height * np.clip((time - start) / 100e-9, 0, 1)


def test_gain_known_step():
    assert field.gain_at(*pulse(0.15)) == pytest.approx(5.0, rel=1e-6)
    assert field.gain_at(*pulse(0.30)) == pytest.approx(10.0, rel=1e-6)
    with pytest.raises(ModelError):
        field.gain_at(*pulse(-0.15), least_step=field.LEAST_STEP)
    assert field.gain_at(*pulse(-0.15)) == pytest.approx(0.0, abs=1e-6)
    time, out = pulse(0.15)
    with pytest.raises(ModelError):
        field.gain_at(time[:2000], out[:2000])


def test_leakage_for_drop_interpolates():
    leakages = [0, 0.2e-9, 0.4e-9, 0.6e-9]
    gains = [5.0, 4.95, 4.85, 4.5]
    # 5 % under 5.0 is 4.75, two sevenths of the way from 0.4 to 0.6 nA
    assert field.leakage_for_drop(leakages, gains) == pytest.approx(0.4e-9 + 0.2e-9 * 0.1 / 0.35, rel=1e-9)


def test_leakage_for_drop_takes_the_first_crossing():
    assert field.leakage_for_drop([0, 1, 2, 3], [5.0, 4.0, 5.0, 4.0]) == pytest.approx(0.25)
    assert field.leakage_for_drop([0, 1, 2, 3], [5.0, 5.0, 4.0, 4.0]) == pytest.approx(1.25)


@pytest.mark.parametrize("leakages, gains", [([0.1e-9, 0.2e-9], [5, 4]), ([0, 0.2e-9, 0.1e-9], [5, 4.9, 4]),
                                             ([0, 0.1e-9], [5, 4.9])])
def test_leakage_for_drop_refuses_bad_sweeps(leakages, gains):
    with pytest.raises(ModelError):
        field.leakage_for_drop(leakages, gains)


def test_train_heights():
    time = np.arange(0, 60e-6, 10e-9)
    out = np.full_like(time, 0.3)
    for number, height in enumerate([0.3, 0.25, 0.2]):
        edge = 5e-6 + number * 20e-6
        out += height * ((time >= edge) & (time < edge + 5e-6))
    assert field.train_heights(time, out, 20e-6, 3) == pytest.approx([0.3, 0.25, 0.2], abs=1e-9)
    with pytest.raises(ModelError):
        field.train_heights(time, out, 20e-6, 4)


def test_recovery_time():
    time = np.arange(0, 300e-6, 50e-9)
    out = 0.3 + np.where(time >= 5e-6, np.clip(0.9 - 5e3 * (time - 5e-6), 0, None), 0)
    # 0.9 V falling at 5 mV/us is within 2 mV after (0.9 - 0.002) / 5e3 s
    assert field.recovery_time(time, out) == pytest.approx(0.898 / 5e3, abs=0.1e-6)
    with pytest.raises(ModelError):
        field.recovery_time(time[time < 100e-6], out[time < 100e-6])
    with pytest.raises(ModelError):
        field.recovery_time(time, np.full_like(time, 0.3))


def test_recovery_counted_from_the_last_pulse():
    time = np.arange(0, 600e-6, 50e-9)
    out = 0.3 + np.where(time >= 5e-6, np.clip(0.9 - 5e3 * (time - 195e-6), 0, 0.9), 0)
    assert field.recovery_time(time, out, 5e-6, since=195e-6) == pytest.approx(0.898 / 5e3, abs=0.1e-6)
    assert field.recovery_time(time, out, 5e-6) == pytest.approx(190e-6 + 0.898 / 5e3, abs=0.1e-6)
    with pytest.raises(ModelError):
        field.recovery_time(time, out, 5e-6, since=500e-6)


def test_pulse_points_carry_the_charge():
    points = np.array(field.pulse_points(60e-15, 10e-6, 20))
    time, current = points[:, 0], points[:, 1]
    assert np.all(np.diff(time) >= 0)
    assert np.trapezoid(current, time) == pytest.approx(20 * 60e-15, rel=1e-9)
    assert time[-1] == pytest.approx(5e-6 + 19 * 10e-6 + 10e-9)
    with pytest.raises(ModelError):
        field.pulse_points(60e-15, 10e-6, 0)
    with pytest.raises(ModelError):
        field.pulse_points(60e-15, 5e-9, 3)


def test_first_clipped():
    assert field.first_clipped([0.3, 0.29, 0.2, 0.1, 0.02]) == 4
    assert field.first_clipped([0.3, 0.1, 0.29, 0.02]) == 2
    assert field.first_clipped([0.3, 0.29, 0.28]) is None
    with pytest.raises(ModelError):
        field.first_clipped([])
    with pytest.raises(ModelError):
        field.first_clipped([-0.1, 0.2])


def ramp(slope, step=0.3, start=5e-6, base=0.3):
    """A step at `start` that falls at `slope` V/s and rounds off near the baseline."""
    time = np.arange(0, start + step / slope + 40e-6, 20e-9)
    height = np.where(time >= start, step - slope * (time - start), 0)
    thermal = 0.025
    return time, base + np.where(time >= start, thermal * np.log1p(np.expm1(np.clip(height, 0, None) / thermal)), 0)


@pytest.mark.parametrize("slope", [5e3, 2e3])
def test_ramp_slope_known_answer(slope):
    time, out = ramp(slope)
    found, step = field.ramp_slope(time, out)
    assert found == pytest.approx(slope, rel=0.005)
    assert step == pytest.approx(0.3, rel=1e-3)


def test_ramp_slope_refuses_bad_runs():
    time, out = ramp(5e3)
    with pytest.raises(ModelError):
        field.ramp_slope(time, out, span=(0.1, 0.25))
    with pytest.raises(ModelError):
        field.ramp_slope(time, 0.3 + (out - 0.3) * 0.5)
    cut = time < 30e-6
    with pytest.raises(ModelError):
        field.ramp_slope(time[cut], out[cut])
    with pytest.raises(ModelError):
        field.ramp_slope(time, 0.6 - (out - 0.3))
    with pytest.raises(ModelError):
        field.ramp_slope(time[time >= 5e-6], out[time >= 5e-6])
