"""Start-up: time until OUT and the replica gate settle for good, and Isat from a pulse decay."""

import numpy as np

from kahu import measure
from kahu.measure import MeasureError

WAVEFORM_FILE = "startup.txt"
FINAL_FILE = "startup_final.txt"
NODES = {"OUT": "v(out)", "replica gate": "v(xdut.irep)"}

TOLERANCE = 5e-3
SETTLE_END = 515e-6

# 30 fC at 520 us, Isat from the slope 2 to 4 us after it
CHARGE = 30e-15
BASE_WINDOW = (519e-6, 519.99e-6)
PEAK_WINDOW = (520e-6, 521.5e-6)
DECAY_TIMES = (522e-6, 524e-6)
ISAT_RANGE = (0.5e-9, 2e-9)


def settle_time(time, value, final, what="node"):
    """Time from the start after which a node stays within the tolerance of its final value up to SETTLE_END."""
    if time[-1] < SETTLE_END:
        raise MeasureError(f"{what}: the run ends at {time[-1] * 1e6:.4g} us, before {SETTLE_END * 1e6:.4g} us")
    error = np.abs(value - final)
    left = abs(measure.value_at(time, value, SETTLE_END) - final)
    if left > TOLERANCE:
        raise MeasureError(f"{what} is still {left * 1e3:.4g} mV from its final value at {SETTLE_END * 1e6:.4g} us")
    outside = np.flatnonzero((error > TOLERANCE) & (time < SETTLE_END))
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    fraction = (error[index] - TOLERANCE) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def isat_from_decay(time, out, charge=CHARGE):
    base = measure.mean(time, out, *BASE_WINDOW, what="decay base")
    peak, _ = measure.maximum(time, out, *PEAK_WINDOW, what="decay peak")
    early, late = (measure.value_at(time, out, at, "decay") for at in DECAY_TIMES)
    if peak - base < TOLERANCE:
        raise MeasureError(f"the 30 fC step reads {(peak - base) * 1e3:.4g} mV, too little to read")
    return charge / (peak - base) * (early - late) / (DECAY_TIMES[1] - DECAY_TIMES[0])


def report(folder):
    names = list(NODES.values())
    _, final = measure.read_table(folder / FINAL_FILE, names, scale=None, least_rows=1)
    time, vectors = measure.read_table(folder / WAVEFORM_FILE, names)

    notes, times = [], []
    for node, name in NODES.items():
        settled = settle_time(time, vectors[name], final[name][0], node)
        notes.append(f"{node} settled at {settled * 1e6:.6g} us, final value {final[name][0]:.6g} V")
        times.append(settled)

    isat = isat_from_decay(time, vectors["v(out)"])
    notes.append(f"Isat {isat * 1e9:.6g} nA from the decay")
    if not ISAT_RANGE[0] <= isat <= ISAT_RANGE[1]:
        raise MeasureError(f"Isat of {isat * 1e9:.4g} nA from the decay is far from 1 nA, the replica bias is wrong")
    return notes, [("settle_us", max(times) * 1e6)]
