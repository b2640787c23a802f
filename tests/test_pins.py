"""Reads behind the datasheet's pin data."""

import numpy as np
import pytest

from kahu import pins
from kahu.model import ModelError


def driven_pin(capacitance, swing=1.8, edge=2e-6, ramp=20e-9, leak=1e-9):
    """Source current of a pin that is a pure capacitance plus a steady leak."""
    time = np.arange(0, 4e-6, 0.5e-9)
    slope = np.where((time >= edge - ramp / 2) & (time < edge + ramp / 2), swing / ramp, 0.0)
    return time, -(capacitance * slope) - leak


@pytest.mark.parametrize("capacitance", [2e-15, 4e-15])
@pytest.mark.parametrize("swing", [1.8, -1.8])
def test_edge_capacitance_known_answer(capacitance, swing):
    time, current = driven_pin(capacitance, swing)
    assert pins.edge_capacitance(time, current, 2e-6, swing) == pytest.approx(capacitance, rel=0.01)


def test_edge_capacitance_refuses_bad_input():
    time, current = driven_pin(2e-15)
    with pytest.raises(ModelError):
        pins.edge_capacitance(time, current, 2e-6, -1.8)
    with pytest.raises(ModelError):
        pins.edge_capacitance(time, current, 2e-6, 0)
    with pytest.raises(ModelError):
        pins.edge_capacitance(time[time > 1.9e-6], current[time > 1.9e-6], 2e-6, 1.8)


def test_settled_at():
    time = np.arange(0, 20e-6, 10e-9)
    value = np.where(time < 5e-6, 0.5, 0.5 * np.exp(-(time - 5e-6) / 1e-6))
    # 0.5 V decaying with 1 us is within 2 mV after ln(250) us
    assert pins.settled_at(time, value, 0.0, 5e-6, 19e-6, 2e-3) == pytest.approx(np.log(250) * 1e-6, abs=20e-9)
    assert pins.settled_at(time, value, 0.0, 5e-6, 19e-6, 20e-3) == pytest.approx(np.log(25) * 1e-6, abs=20e-9)
    with pytest.raises(ModelError):
        pins.settled_at(time, value, 0.0, 5e-6, 7e-6, 2e-3)
    with pytest.raises(ModelError):
        pins.settled_at(time, value, 0.0, 5e-6, 30e-6, 2e-3)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_edge_time_linear_ramp(direction):
    time = np.arange(0, 1e-6, 0.1e-9)
    value = 0.425 + direction * 0.425 * np.clip((time - 400e-9) / 10e-9 - 1, -1, 1)
    length, middle = pins.edge_time(time, value, 300e-9, 600e-9)
    assert length == pytest.approx(16e-9, rel=0.01)
    assert middle == pytest.approx(410e-9, abs=0.2e-9)
    with pytest.raises(ModelError):
        pins.edge_time(time, value, 500e-9, 600e-9)


def test_on_resistance():
    levels = np.arange(0.2, 0.81, 0.01)
    resistance = 1000 + 2000 * (levels - 0.2)
    highest, lowest = pins.on_resistance(levels, 1e-3 / resistance)
    assert highest == pytest.approx(2000, rel=1e-6)
    assert lowest == pytest.approx(1200, rel=1e-6)
    with pytest.raises(ModelError):
        pins.on_resistance(levels, -1e-3 / resistance)
    with pytest.raises(ModelError):
        pins.on_resistance(levels[levels < 0.5], 1e-3 / resistance[levels < 0.5])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excursion_signed_with_its_duration(sign):
    time = np.arange(0, 100e-6, 10e-9)
    out = 0.3 + sign * np.where(time >= 10e-6, 0.25 * np.exp(-(time - 10e-6) / 4e-6), 0.0)
    out += np.where(time >= 10e-6, -sign * 0.01 * np.exp(-(time - 10e-6) / 0.1e-6), 0.0)
    largest, duration = pins.excursion(time, out, 0.3, 10e-6, 99e-6)
    assert largest == pytest.approx(sign * 0.24, abs=0.005)
    assert duration == pytest.approx(4e-6 * np.log(0.25 / 2e-3), rel=0.01)
    with pytest.raises(ModelError):
        pins.excursion(time, out, 0.3, 10e-6, 20e-6)
