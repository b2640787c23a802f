"""Loop gain from Tian's probe, and its phase and gain margins over the whole swept curve."""

import math
from dataclasses import dataclass, field

import numpy as np

from kahu import measure
from kahu.measure import MeasureError

VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"

# Finer sampling than this cannot tell which way the phase turned.
MAXIMUM_PHASE_STEP = 90.0


@dataclass
class Point:
    frequency: float
    gain_db: float
    phase: float

    @property
    def distance(self):
        return distance_from_180(self.phase)


@dataclass
class Margins:
    phase_margin: float
    nearest: Point
    crossover: Point
    passes: list = field(default_factory=list)
    gain_margin_db: float = None
    phase_crossing: Point = None


def loop_gain(follow, out, current):
    """Loop gain from the voltage run's v(follow) and v(out) and the current run's i(vloop).

    The voltage source sits from the follower output (+) to OUT, and the current
    source drives OUT. Middlebrook's general result combines the two one-sided
    ratios, (Tv*Ti - 1)/(Tv + Ti + 2), which is exact for a single loop however
    the two sides load each other. A negative-feedback loop reads 0 degrees at
    low frequency.
    """
    follow, out, current = (np.asarray(vector, dtype=complex) for vector in (follow, out, current))
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -follow / out
        current_ratio = -current / (1 + current)
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the probe runs give a loop gain that is zero, infinite or not a number")
    return gain


def distance_from_180(phase):
    """Least angle between a phase and -180 degrees, modulo 360."""
    return abs(phase % 360.0 - 180.0)


def _odd_half_turn(first, second):
    """An odd multiple of 180 degrees between two phases (ends included), or None."""
    low, high = min(first, second), max(first, second)
    turn = math.ceil((low - 180.0) / 360.0)
    value = 180.0 + 360.0 * turn
    return value if value <= high else None


def margins(freq, gain):
    """Phase and gain margins of a loop gain sampled from low to high frequency.

    Between samples the frequency, the gain in dB and the unwrapped phase are
    taken as linear, as ngspice's meas does. The phase margin is the least
    distance of the phase from -180 degrees at the 0 dB crossings. A phase that
    passes -180 degrees anywhere the gain is at or above 0 dB makes the loop
    conditionally stable, and the margin then reads 0. The nearest approach to
    -180 degrees above 0 dB is kept for the log.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or gain.shape != freq.shape:
        raise MeasureError("the loop gain needs two or more frequencies, one value each")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies are not positive and increasing")
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if decibels[0] < 0:
        raise MeasureError(f"the loop gain is {decibels[0]:.3g} dB at {freq[0]:.4g} Hz, the lowest frequency, "
                           f"so there is no crossover to judge")
    if decibels[-1] >= 0:
        raise MeasureError(f"the loop gain is still {decibels[-1]:.3g} dB at {freq[-1]:.4g} Hz, "
                           f"the top of the sweep, so the crossover lies outside it")

    def point(index, fraction):
        following = min(index + 1, len(freq) - 1)
        return Point(*(values[index] + fraction * (values[following] - values[index])
                       for values in (freq, decibels, phase)))

    def check_step(index):
        step = abs(phase[index + 1] - phase[index])
        if step > MAXIMUM_PHASE_STEP:
            raise MeasureError(f"the phase turns by {step:.4g} degrees between {freq[index]:.4g} Hz and "
                               f"{freq[index + 1]:.4g} Hz, too far to follow")

    def passing(index, start, stop):
        """Where the phase passes -180 degrees between two fractions of one interval, or None."""
        first, second = point(index, start), point(index, stop)
        value = _odd_half_turn(first.phase, second.phase)
        if value is None:
            return None
        if second.phase == first.phase:
            return first
        return point(index, start + (stop - start) * (value - first.phase) / (second.phase - first.phase))

    # Every stretch at or above 0 dB, cut at the interpolated crossings
    above = decibels >= 0
    ends, passes, crossover, crossings = [], [], None, []
    for index in range(len(freq) - 1):
        if not above[index] and not above[index + 1]:
            continue
        check_step(index)
        start, stop = 0.0, 1.0
        if above[index] != above[index + 1]:
            cut = decibels[index] / (decibels[index] - decibels[index + 1])
            if above[index]:
                stop = cut
                crossover = (index, cut)
            else:
                start = cut
            crossings.append(point(index, cut))
        ends += [point(index, start), point(index, stop)]
        found = passing(index, start, stop)
        if found is not None:
            passes.append(found)

    nearest = min(ends, key=lambda end: end.distance)
    phase_margin = 0.0 if passes else min(found.distance for found in crossings)
    if passes:
        nearest = passes[0]
    result = Margins(phase_margin, nearest, point(*crossover), passes)

    # Gain margin where the phase first reaches -180 degrees above the last crossover
    index, start = crossover
    while index < len(freq) - 1:
        check_step(index)
        found = passing(index, start, 1.0)
        if found is not None:
            result.phase_crossing = found
            result.gain_margin_db = -found.gain_db
            break
        index, start = index + 1, 0.0
    return result


def read_probe(folder):
    freq, voltage = measure.read_table(folder / VOLTAGE_FILE, ["v(follow)", "v(out)"], scale="frequency",
                                       complex_vectors=True)
    current_freq, current = measure.read_table(folder / CURRENT_FILE, ["i(vloop)"], scale="frequency",
                                               complex_vectors=True)
    if len(freq) != len(current_freq) or not np.allclose(freq, current_freq, rtol=1e-9, atol=0):
        raise MeasureError(f"{VOLTAGE_FILE} and {CURRENT_FILE} are not on the same frequency grid")
    return freq, loop_gain(voltage["v(follow)"], voltage["v(out)"], current["i(vloop)"])


def report(folder):
    freq, gain = read_probe(folder)
    result = margins(freq, gain)
    crossover = result.crossover
    notes = [f"crossover at {crossover.frequency:.6g} Hz, phase {crossover.phase:.6g} degrees there, "
             f"{crossover.distance:.6g} degrees from -180"]
    for found in result.passes:
        notes.append(f"phase passes -180 degrees at {found.frequency:.6g} Hz with the loop gain at "
                     f"{found.gain_db:.4g} dB: the loop is conditionally stable or unstable")
    if not result.passes:
        nearest = result.nearest
        notes.append(f"phase nearest to -180 degrees above 0 dB at {nearest.frequency:.6g} Hz "
                     f"({nearest.phase:.6g} degrees, loop gain {nearest.gain_db:.4g} dB)")
    figures = [("phase_margin_deg", result.phase_margin)]
    if result.phase_crossing is None:
        notes.append(f"phase does not reach -180 degrees between the crossover and {freq[-1]:.4g} Hz, "
                     f"so no gain margin is printed")
    else:
        notes.append(f"phase reaches -180 degrees at {result.phase_crossing.frequency:.6g} Hz above the crossover")
        figures.append(("gain_margin_db", result.gain_margin_db))
    return notes, figures
