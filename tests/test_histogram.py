"""The histogram's width read and its seeded noise source."""

import re

import numpy as np
import pytest

from kahu import enc, histogram
from kahu.model import ModelError
from kahu.schedule import Timing

UNIT = 10e-15 * 0.85


def reads(width_e, gain=1 / 200e-15, count=400, seed=3):
    """Steps of every code with Gaussian charge noise of width_e electrons."""
    rng = np.random.default_rng(seed)
    steps = []
    for code in range(1, 8):
        noise = rng.normal(0.0, width_e * enc.ELECTRON, count)
        steps += [(code, (code * UNIT + charge) * gain) for charge in noise]
    return steps


@pytest.mark.parametrize("width", [150.0, 300.0])
def test_width_in_electrons(width):
    result = histogram.widths(reads(width), UNIT)
    assert sorted(result) == list(range(1, 8))
    assert all(value == pytest.approx(width, rel=0.1) for value in result.values())


def test_width_does_not_follow_the_gain():
    low = histogram.widths(reads(300.0, gain=1 / 250e-15), UNIT)
    high = histogram.widths(reads(300.0, gain=1 / 160e-15), UNIT)
    assert low == pytest.approx(high, rel=1e-9)


def test_width_needs_enough_reads():
    with pytest.raises(ModelError):
        histogram.widths(reads(300.0, count=4), UNIT)


def test_noise_source_is_seeded_and_sized():
    timing = Timing(pulses=2)
    first = histogram.noise_lines(312.0, timing, 14)
    assert first == histogram.noise_lines(312.0, timing, 14)
    assert first != histogram.noise_lines(312.0, timing, 14, seed=histogram.SEED + 1)
    values = [float(value) for value in re.findall(r"^\+ \S+ (\S+)$", first, re.M)]
    assert len(values) == 1 + 2 * 14
    many = histogram.noise_lines(312.0, timing, 4000)
    draws = np.array([float(value) for value in re.findall(r"^\+ \S+ (\S+)$", many, re.M)][::2])
    expected = 312.0 * enc.ELECTRON / np.sqrt(2) / histogram.NOISE_CAPACITOR
    assert draws.std() == pytest.approx(expected, rel=0.05)


def test_noise_deck_takes_the_run_includes(tmp_path):
    deck = histogram.noise_deck("/run/header.spice", "/run/cells.spice")
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes[0] == ".include /run/header.spice"
    assert includes[1] == ".include /run/cells.spice"
    assert "$ROOT" not in deck
    assert "noise v(out)" in deck
