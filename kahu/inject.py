"""Injection error over codes 1 to 7, against a sensor pulse of the same charge and against the unit count."""

from dataclasses import dataclass

from kahu import measure
from kahu.measure import MeasureError

WAVEFORM_FILE = "inject.txt"
CODES = range(1, 8)

# schedule of inject.sp
FIRST_EDGE = 40e-6
PERIOD = 25e-6
SENSOR_DELAY = 7 * PERIOD

# The peak is read 0.5 us after the edge, as the sequencer does with 10 pF.
BEFORE = 0.1e-6
AFTER = 0.5e-6
MINIMUM_STEP = 5e-3

# Cf and the injection plates are the same unit, so code n steps OUT by
# n*VTEST/(16 + TRIM) at every cap corner. inject.sp runs at TRIM = 4.
VTEST = 0.85
MAIN_UNITS = 16
TRIM = 4


def unit_step(code):
    """OUT step that code injects by the unit count, in V."""
    return code * VTEST / (MAIN_UNITS + TRIM)


@dataclass
class CodeRead:
    code: int
    injected: float
    sensed: float

    @property
    def error_pct(self):
        return (self.injected / self.sensed - 1) * 100

    @property
    def step_error_pct(self):
        return (self.injected / unit_step(self.code) - 1) * 100


def read_codes(time, out):
    reads = []
    for code in CODES:
        edge = FIRST_EDGE + (code - 1) * PERIOD
        steps = []
        for start, what in ((edge, "plate edge"), (edge + SENSOR_DELAY, "sensor pulse")):
            before = measure.value_at(time, out, start - BEFORE, f"code {code} {what}")
            after = measure.value_at(time, out, start + AFTER, f"code {code} {what}")
            steps.append(after - before)
        read = CodeRead(code, *steps)
        if read.sensed < MINIMUM_STEP:
            raise MeasureError(f"code {code}: the sensor step of {read.sensed * 1e3:.4g} mV is too small to read")
        reads.append(read)
    return reads


def worst_error_pct(reads):
    if not reads:
        raise MeasureError("no code was read")
    return max(abs(read.error_pct) for read in reads)


def worst_step_error_pct(reads):
    if not reads:
        raise MeasureError("no code was read")
    return max(abs(read.step_error_pct) for read in reads)


def report(folder):
    time, vectors = measure.read_table(folder / WAVEFORM_FILE, ["v(out)"])
    reads = read_codes(time, vectors["v(out)"])
    notes = [f"code {read.code}: injected step {read.injected * 1e3:.6g} mV, sensor step {read.sensed * 1e3:.6g} mV, "
             f"error {read.error_pct:.4g} %" for read in reads]
    notes += [f"code {read.code}: injected step {read.injected * 1e3:.6g} mV against {unit_step(read.code) * 1e3:.6g} mV "
              f"by units, step error {read.step_error_pct:.4g} %" for read in reads]
    return notes, [("error_pct", worst_error_pct(reads)), ("step_error_pct", worst_step_error_pct(reads))]
