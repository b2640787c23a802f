"""Reads of the sequencer's d_cosim run: outputs clock by clock, strobed steps and the exit read."""

import numpy as np
import pytest

from kahu import cosim, schedule
from kahu.model import ModelError
from test_schedule import SHORT, ideal

CLOCK = cosim.CLOCK
SUPPLY = 1.8
PARAMETERS = {"cmain": 160e-15, "ctrim2": 40e-15, "cunit": 10e-15}
UNIT_STEP = 10e-15 * cosim.VTEST / 200e-15


def waveforms(signals, gain=1.0, stuck=0.0):
    """Piecewise-linear outputs with 0.1 ns edges after each clock, and OUT
    stepping by code x unit at each plate edge until the plates return."""
    clocks = len(signals["test_en"])
    time = np.sort(np.concatenate([np.arange(clocks) * CLOCK, np.arange(clocks) * CLOCK + 0.1e-9]))
    index = np.clip(np.floor((time - 0.1e-9 + 1e-15) / CLOCK).astype(int), 0, clocks - 1)
    levels = {}
    for name in cosim.RECORDED:
        if name.startswith("inj"):
            bit = int(name[-1])
            value = (signals["inj"] >> bit) & 1
        else:
            value = signals[name]
        levels[name] = SUPPLY * value[index]
    out = 0.3 + gain * UNIT_STEP * signals["inj"][index]
    done = np.nonzero(signals["done"])[0]
    out = out + stuck * (index >= done[0])
    return time, out, levels


def schedule_at_start():
    start = int(round(cosim.START / CLOCK))
    return ideal(SHORT, start=start, tail=400)


def test_clocked_signals_read_each_period():
    signals = schedule_at_start()
    time, _, levels = waveforms(signals)
    read = cosim.clocked_signals(time, levels, SUPPLY)
    for name in schedule.SIGNALS:
        assert np.array_equal(read[name], signals[name][:len(read[name])])


def test_clocked_signals_refuse_a_level_between_rails():
    signals = schedule_at_start()
    time, _, levels = waveforms(signals)
    levels["busy"] = levels["busy"] * 0 + SUPPLY / 2
    with pytest.raises(ModelError):
        cosim.clocked_signals(time, levels, SUPPLY)


def test_judge_passes_the_ideal_run():
    time, out, levels = waveforms(schedule_at_start())
    failures, steps = cosim.judge(time, out, levels, PARAMETERS, SUPPLY, SHORT)
    assert failures == []
    assert [code for code, _ in steps] == [code for code in range(1, 8) for _ in range(SHORT.pulses)]
    assert steps[-1][1] == pytest.approx(7 * UNIT_STEP)


@pytest.mark.parametrize("gain", [0.5, 2.0, -1.0])
def test_judge_fails_steps_off_by_a_factor(gain):
    time, out, levels = waveforms(schedule_at_start(), gain=gain)
    failures, _ = cosim.judge(time, out, levels, PARAMETERS, SUPPLY, SHORT)
    assert len(failures) == 7 * SHORT.pulses


def test_judge_fails_an_output_left_off_its_baseline():
    time, out, levels = waveforms(schedule_at_start(), stuck=0.01)
    failures, _ = cosim.judge(time, out, levels, PARAMETERS, SUPPLY, SHORT)
    assert len(failures) == 1 and "baseline" in failures[0]


def test_judge_fails_a_skipped_pulse():
    signals = ideal(SHORT, start=int(round(cosim.START / CLOCK)), tail=400, skip_last=True)
    time, out, levels = waveforms(signals)
    failures, _ = cosim.judge(time, out, levels, PARAMETERS, SUPPLY, SHORT)
    assert failures


def test_judge_refuses_a_run_that_ends_early():
    signals = schedule_at_start()
    time, out, levels = waveforms(signals)
    end = np.nonzero(signals["done"])[0][0] * CLOCK + 1e-6
    keep = time < end
    with pytest.raises(ModelError):
        cosim.judge(time[keep], out[keep], {name: level[keep] for name, level in levels.items()},
                    PARAMETERS, SUPPLY, SHORT)
