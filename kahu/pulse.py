"""Reads of a charge pulse on OUT: the pulse, linearity and leak benches."""

from dataclasses import dataclass

import numpy as np

from kahu import measure
from kahu.measure import MeasureError

# Every one of these decks pulls its charge out of IN at 3 us.
PULSE_START = 3e-6
BASE_WINDOW = (2.8e-6, 2.99e-6)
PEAK_WINDOW = (3e-6, 4.5e-6)
TAIL_WINDOW = (4e-6, 6e-6)
MINIMUM_STEP = 5e-3

PULSE_CHARGE = 30e-15
PULSE_FILE = "pulse.txt"
LINEARITY_CHARGES = (10, 20, 30, 40, 50, 60)
LEAK_FILES = ("leak_none.txt", "leak_300pa.txt")


@dataclass
class Step:
    base: float
    peak: float
    peak_time: float

    @property
    def height(self):
        return self.peak - self.base


@dataclass
class Pulse:
    step: Step
    charge: float
    low_time: float
    high_time: float
    slope: float
    excess_pct: float

    @property
    def gain_mv_fc(self):
        return self.step.height * 1e3 / (self.charge * 1e15)

    @property
    def rise(self):
        return self.high_time - self.low_time

    @property
    def clamped(self):
        return self.excess_pct < 0

    @property
    def overshoot_pct(self):
        return max(self.excess_pct, 0.0)

    @property
    def isat(self):
        return -self.slope * self.charge / self.step.height


def read_waveform(path):
    time, vectors = measure.read_table(path, ["v(out)"])
    return time, vectors["v(out)"]


def read_step(time, out, what="pulse"):
    """Pre-pulse base, peak and peak time."""
    base = measure.mean(time, out, *BASE_WINDOW, what=f"{what} base")
    peak, peak_time = measure.maximum(time, out, *PEAK_WINDOW, what=f"{what} peak")
    step = Step(base, peak, peak_time)
    if step.height < MINIMUM_STEP:
        raise MeasureError(f"{what}: OUT steps by {step.height * 1e3:.4g} mV, too little to read")
    last = time[time <= PEAK_WINDOW[1]][-1]
    if peak_time >= last:
        raise MeasureError(f"{what}: OUT is still rising at {last * 1e6:.4g} us, the end of the peak window")
    return step


def read_pulse(time, out, charge=PULSE_CHARGE):
    """Gain, 10 to 90 % rise, overshoot over the tail line and Isat from the tail's slope."""
    step = read_step(time, out)
    low = step.base + 0.1 * step.height
    high = step.base + 0.9 * step.height
    low_time = measure.rising_crossing(time, out, low, PULSE_START, step.peak_time, "10 % level")
    high_time = measure.rising_crossing(time, out, high, low_time, step.peak_time, "90 % level")

    # Mf is saturated over the tail, so OUT falls there as a line at Isat/Cf.
    line = measure.fit_line(time, out, *TAIL_WINDOW, what="tail line")
    excess = (step.peak - measure.line_at(line, step.peak_time)) / step.height * 100
    pulse = Pulse(step, charge, low_time, high_time, line[0], excess)
    if not pulse.isat > 0:
        raise MeasureError(f"OUT does not decay after the pulse (tail slope {pulse.slope:.6g} V/s)")
    return pulse


def pulse_report(folder):
    pulse = read_pulse(*read_waveform(folder / PULSE_FILE))
    step = pulse.step
    notes = [
        f"step: base {step.base:.6f} V, peak {step.peak:.6f} V at {step.peak_time * 1e6:.4f} us",
        f"rise: 10 % at {pulse.low_time * 1e6:.5f} us, 90 % at {pulse.high_time * 1e6:.5f} us",
        f"tail line from 4 to 6 us: slope {pulse.slope:.6g} V/s, peak {pulse.excess_pct:.6g} % of the step above it",
    ]
    if pulse.clamped:
        notes.append(f"overshoot clamped at 0: the peak lies {-pulse.excess_pct:.3g} % of the step under the tail line")
    figures = [
        ("gain_mv_fc", pulse.gain_mv_fc),
        ("rise_ns", pulse.rise * 1e9),
        ("overshoot_pct", pulse.overshoot_pct),
        ("isat_na", pulse.isat * 1e9),
    ]
    return notes, figures


# Linearity

def nonlinearity_pct(charges, heights):
    """Largest residual of the straight-line fit, as a share of the step at the largest charge."""
    charges, heights = np.asarray(charges, dtype=float), np.asarray(heights, dtype=float)
    if len(charges) < 3 or len(np.unique(charges)) != len(charges) or charges.shape != heights.shape:
        raise MeasureError("the fit needs three or more distinct charges, each with one step")
    mean_q, mean_s = charges.mean(), heights.mean()
    slope = np.sum((charges - mean_q) * (heights - mean_s)) / np.sum((charges - mean_q) ** 2)
    residual = heights - (mean_s + slope * (charges - mean_q))
    return float(np.max(np.abs(residual)) / heights[np.argmax(charges)] * 100)


def linearity_report(folder):
    notes, heights = [], []
    for charge in LINEARITY_CHARGES:
        step = read_step(*read_waveform(folder / f"linearity_{charge}fc.txt"), what=f"{charge} fC")
        heights.append(step.height)
        notes.append(f"charge {charge} fC: step {step.height:.6g} V")
    return notes, [("nonlinearity_pct", nonlinearity_pct(LINEARITY_CHARGES, heights))]


# Leakage

def leak_report(folder):
    clean, leaky = (read_step(*read_waveform(folder / name), what=name) for name in LEAK_FILES)
    shift_mv = (leaky.base - clean.base) * 1e3
    change_pct = abs(leaky.height / clean.height - 1) * 100
    notes = [f"steps: {clean.height:.6g} V without leakage, {leaky.height:.6g} V with 300 pA"]
    return notes, [("baseline_shift_mv", shift_mv), ("gain_change_pct", change_pct)]
