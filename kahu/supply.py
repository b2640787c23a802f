"""Largest VDD-to-OUT gain over the shaper's band."""

import numpy as np

from kahu import measure
from kahu.measure import MeasureError

TRANSFER_FILE = "supply.txt"
BAND = (10e3, 1e6)
LEAST_POINTS = 41
EDGE_TOLERANCE = 1e-6


def largest_gain(freq, transfer):
    """Largest |v(out)| per volt on VDD from BAND[0] to BAND[1], and its frequency."""
    low, high = BAND
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"the sweep from {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz does not cover {low:.4g} Hz "
                           f"to {high:.4g} Hz")
    inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise MeasureError(f"the band holds {np.count_nonzero(inside)} points, fewer than {LEAST_POINTS}")
    gain = np.abs(transfer[inside])
    index = int(np.argmax(gain))
    return float(gain[index]), float(freq[inside][index])


def report(folder):
    freq, vectors = measure.read_table(folder / TRANSFER_FILE, ["v(out)"], scale="frequency", complex_vectors=True)
    worst, at = largest_gain(freq, vectors["v(out)"])
    return [f"largest gain {worst:.6g} V/V at {at:.6g} Hz"], [("rejection_vv", worst)]
