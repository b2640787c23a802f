"""Quiescent power from the IP's supply current."""

from kahu import measure
from kahu.measure import MeasureError

WAVEFORM_FILE = "power.txt"
WINDOW = (2e-6, 5e-6)


def power(time, supply, current):
    """Mean of v(vdd) times the current into the IP over WINDOW, in W."""
    watts = measure.mean(time, supply * current, *WINDOW, what="power")
    if not watts > 0:
        raise MeasureError(f"the IP draws {watts * 1e3:.4g} mW, so the supply current has the wrong sign or is missing")
    return watts


def report(folder):
    time, vectors = measure.read_table(folder / WAVEFORM_FILE, ["v(vdd)", "i(vsupplyip)"])
    watts = power(time, vectors["v(vdd)"], vectors["i(vsupplyip)"])
    current = measure.mean(time, vectors["i(vsupplyip)"], *WINDOW, what="current")
    return [f"supply current {current * 1e6:.6g} uA"], [("power_mw", watts * 1e3)]
