"""Reads of a charge pulse on OUT: the pulse, linearity and leak benches."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kahu import measure, netlist
from kahu.measure import MeasureError

# Every one of these decks pulls its charge out of IN at 3 us.
PULSE_START = 3e-6
BASE_WINDOW = (2.8e-6, 2.99e-6)
PEAK_WINDOW = (3e-6, 4.5e-6)
TAIL_WINDOW = (4e-6, 6e-6)
REFERENCE_TIME = PULSE_START + 3e-6
MINIMUM_STEP = 5e-3

PULSE_CHARGE = 30e-15
PULSE_FILE = "pulse.txt"
LINEARITY_CHARGES = (10, 20, 30, 40, 50, 60)
LEAK_FILES = ("leak_none.txt", "leak_300pa.txt")

# Mf's current, found in the run's netlist and written by the pulse deck
FEEDBACK_BLOCK = "kahu_feedback"
FEEDBACK_PORT = "in"
FEEDBACK_FILE = "pulse_feedback.txt"
FEEDBACK_VECTOR = "mf_current"

# Mf takes about 1 nA for 3 us after a 30 fC pulse. A removed charge of half
# the pulse's or more means the current vector is not Mf's.
LARGEST_REMOVED_SHARE = 0.5


@dataclass
class Step:
    base: float
    peak: float
    peak_time: float

    @property
    def height(self):
        return self.peak - self.base


@dataclass
class Correction:
    """OUT with the charge that Mf removed after the pulse added back."""
    cf: float
    removed: float
    base_current: float
    peak: float
    peak_time: float
    reference: float
    still_rising: bool


@dataclass
class Pulse:
    step: Step
    charge: float
    low_time: float
    high_time: float
    slope: float
    excess_pct: float
    correction: Correction

    @property
    def gain_mv_fc(self):
        return self.step.height * 1e3 / (self.charge * 1e15)

    @property
    def rise(self):
        return self.high_time - self.low_time

    @property
    def overshoot_pct(self):
        base = self.step.base
        return ((self.correction.peak - base) / (self.correction.reference - base) - 1) * 100

    @property
    def line_overshoot_pct(self):
        """The figure as the tail line read it, clamped at 0."""
        return max(self.excess_pct, 0.0)

    @property
    def isat(self):
        return -self.slope * self.charge / self.step.height


def read_waveform(path):
    time, vectors = measure.read_table(path, ["v(out)"])
    return time, vectors["v(out)"]


def read_feedback(path):
    time, vectors = measure.read_table(path, [FEEDBACK_VECTOR])
    return time, vectors[FEEDBACK_VECTOR]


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


def removed_charge(feedback_time, current, at):
    """Charge that Mf took from OUT between the pulse and each instant, over its pre-pulse current."""
    needed = (BASE_WINDOW[0], max(REFERENCE_TIME, np.max(at)))
    if feedback_time[0] > needed[0] or feedback_time[-1] < needed[1]:
        raise MeasureError(f"{FEEDBACK_FILE} runs from {feedback_time[0] * 1e6:.4g} us to "
                           f"{feedback_time[-1] * 1e6:.4g} us, short of {needed[0] * 1e6:.4g} "
                           f"to {needed[1] * 1e6:.4g} us")
    base_current = measure.mean(feedback_time, current, *BASE_WINDOW, what="Mf current base")
    excess = current - base_current
    cumulative = np.concatenate(([0.0], np.cumsum((excess[1:] + excess[:-1]) / 2 * np.diff(feedback_time))))
    at_start = np.interp(PULSE_START, feedback_time, cumulative)
    removed = np.interp(at, feedback_time, cumulative) - at_start
    return np.where(np.asarray(at) < PULSE_START, 0.0, removed), base_current


def correct(time, out, step, feedback_time, current, charge=PULSE_CHARGE):
    """OUT + (1/Cf) times the charge Mf removed, with Cf the pulse's charge over the corrected step at 3 us."""
    removed, base_current = removed_charge(feedback_time, current, np.append(time, REFERENCE_TIME))
    removed, removed_at_reference = removed[:-1], float(removed[-1])
    if not removed_at_reference > 0:
        raise MeasureError(f"Mf adds {-removed_at_reference * 1e15:.4g} fC to OUT in the 3 us after the pulse "
                           "instead of taking charge away, so its current has the wrong sign")
    if removed_at_reference >= LARGEST_REMOVED_SHARE * charge:
        raise MeasureError(f"Mf takes {removed_at_reference * 1e15:.4g} fC of the {charge * 1e15:.4g} fC pulse "
                           "in 3 us, too much for its current")

    held = measure.value_at(time, out, REFERENCE_TIME, "OUT 3 us after the pulse") - step.base
    if held < MINIMUM_STEP:
        raise MeasureError(f"OUT is {held * 1e3:.4g} mV above its base 3 us after the pulse, too little to read")
    cf = (charge - removed_at_reference) / held
    corrected = out + removed / cf
    peak, peak_time = measure.maximum(time, corrected, *PEAK_WINDOW, what="corrected peak")
    reference = measure.value_at(time, corrected, REFERENCE_TIME, "corrected OUT at 3 us")
    still_rising = peak_time >= time[time <= PEAK_WINDOW[1]][-1]
    return Correction(cf, removed_at_reference, base_current, peak, peak_time, reference, still_rising)


def read_pulse(time, out, feedback_time, current, charge=PULSE_CHARGE):
    """Gain, 10 to 90 % rise, overshoot of the corrected response, Isat from the tail's slope, and the old tail-line read."""
    step = read_step(time, out)
    low = step.base + 0.1 * step.height
    high = step.base + 0.9 * step.height
    low_time = measure.rising_crossing(time, out, low, PULSE_START, step.peak_time, "10 % level")
    high_time = measure.rising_crossing(time, out, high, low_time, step.peak_time, "90 % level")

    # Mf is saturated over the tail, so OUT falls there as a line at Isat/Cf.
    line = measure.fit_line(time, out, *TAIL_WINDOW, what="tail line")
    excess = (step.peak - measure.line_at(line, step.peak_time)) / step.height * 100
    correction = correct(time, out, step, feedback_time, current, charge)
    pulse = Pulse(step, charge, low_time, high_time, line[0], excess, correction)
    if not pulse.isat > 0:
        raise MeasureError(f"OUT does not decay after the pulse (tail slope {pulse.slope:.6g} V/s)")
    return pulse


def pulse_report(folder):
    pulse = read_pulse(*read_waveform(folder / PULSE_FILE), *read_feedback(folder / FEEDBACK_FILE))
    step, correction = pulse.step, pulse.correction
    notes = [
        f"step: base {step.base:.6f} V, peak {step.peak:.6f} V at {step.peak_time * 1e6:.4f} us",
        f"rise: 10 % at {pulse.low_time * 1e6:.5f} us, 90 % at {pulse.high_time * 1e6:.5f} us",
        f"Mf: {correction.base_current * 1e12:.4g} pA before the pulse, {correction.removed * 1e15:.4g} fC "
        f"taken from OUT in the 3 us after it, Cf {correction.cf * 1e15:.5g} fF",
        f"corrected: peak {correction.peak:.6f} V at {correction.peak_time * 1e6:.4f} us, "
        f"{correction.reference:.6f} V at {REFERENCE_TIME * 1e6:.4g} us, overshoot {pulse.overshoot_pct:.4g} %",
        f"tail line from 4 to 6 us: slope {pulse.slope:.6g} V/s, peak {pulse.excess_pct:.6g} % of the step above it, "
        f"which the tail-line read gave as {pulse.line_overshoot_pct:.4g} %",
    ]
    if correction.still_rising:
        notes.append("the corrected response is still rising 1.5 us after the pulse, so its peak is taken there")
    figures = [
        ("gain_mv_fc", pulse.gain_mv_fc),
        ("rise_ns", pulse.rise * 1e9),
        ("overshoot_pct", pulse.overshoot_pct),
        ("isat_na", pulse.isat * 1e9),
    ]
    return notes, figures


def decay_report(folder):
    """Isat alone, from the decay deck's run at code 4, read as pulse_report reads it."""
    pulse = read_pulse(*read_waveform(folder / PULSE_FILE), *read_feedback(folder / FEEDBACK_FILE))
    notes = [f"step {pulse.step.height:.6f} V at code 4, Cf {pulse.correction.cf * 1e15:.5g} fF, "
             f"decay {pulse.slope:.6g} V/s"]
    return notes, [("isat_na", pulse.isat * 1e9)]


# Mf's current in the pulse deck

def feedback_port(elements):
    """Vectors of Mf's current into IN: drain currents of the MOS of kahu_feedback on its IN port.

    A device with its source on IN passes its drain current into IN, and one
    with its drain there takes it out. The replica legs sit between IREP and
    VREF, so only Mf is on IN, in the schematic and in the extraction alike.
    """
    instances = sorted({element.block_path for element in elements if element.block == FEEDBACK_BLOCK})
    if len(instances) != 1:
        raise MeasureError(f"the netlist places {FEEDBACK_BLOCK} {len(instances)} times, not once")
    into, out_of = [], []
    for element in elements:
        if element.block != FEEDBACK_BLOCK or not element.is_mos:
            continue
        drain, source = element.local[0], element.local[2]
        vector = f"@m.{element.path}.m{element.cell}[id]"
        if drain == source:
            continue
        if source == FEEDBACK_PORT:
            into.append(vector)
        elif drain == FEEDBACK_PORT:
            out_of.append(vector)
    if not into and not out_of:
        raise MeasureError(f"no MOS of {instances[0]} has its drain or source on {FEEDBACK_PORT.upper()}")
    return into, out_of


def feedback_script(output, netlists):
    """Write the ngspice script that names Mf's current vectors for the run's own netlist."""
    output = Path(output)
    output.unlink(missing_ok=True)
    try:
        found = netlist.elements(*netlist.read_files(netlists), blocks=[FEEDBACK_BLOCK])
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from None
    into, out_of = feedback_port(found)
    output.write_text("*ng_script\n"
                      f"* Mf's current, the drain currents of the MOS of {FEEDBACK_BLOCK} on its IN port\n"
                      f"set feedback_into = ( {' '.join(into)} )\n"
                      f"set feedback_out_of = ( {' '.join(out_of)} )\n")
    return into, out_of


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
