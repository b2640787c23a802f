"""Quiescent power from the IP's supply current."""

from kahu import measure
from kahu.measure import MeasureError

# the row's run at the top of IBIAS, the nominal IBIAS, and the top of IBIAS and VDD
WAVEFORM_FILE = "power.txt"
NOMINAL_FILE = "power_nominal.txt"
SUPPLY_MAX_FILE = "power_supply_max.txt"
WINDOW = (2e-6, 5e-6)


def power(time, supply, current):
    """Mean of v(vdd) times the current into the IP over WINDOW, in W."""
    watts = measure.mean(time, supply * current, *WINDOW, what="power")
    if not watts > 0:
        raise MeasureError(f"the IP draws {watts * 1e3:.4g} mW, so the supply current has the wrong sign or is missing")
    return watts


def run_power(path):
    """Power and supply current of one run's waveform file."""
    time, vectors = measure.read_table(path, ["v(vdd)", "i(vsupplyip)"])
    watts = power(time, vectors["v(vdd)"], vectors["i(vsupplyip)"])
    current = measure.mean(time, vectors["i(vsupplyip)"], *WINDOW, what="current")
    supply = measure.mean(time, vectors["v(vdd)"], *WINDOW, what="supply")
    return watts, current, supply


def report(folder):
    lines, figures = [], []
    for name, path, what in (
        ("power_mw", WAVEFORM_FILE, "at the top of IBIAS (10.5 uA)"),
        ("power_nominal_mw", NOMINAL_FILE, "at the nominal IBIAS (10 uA)"),
        ("power_supply_max_mw", SUPPLY_MAX_FILE, "at the top of IBIAS and VDD"),
    ):
        watts, current, supply = run_power(folder / path)
        lines.append(f"{what}: supply current {current * 1e6:.6g} uA at {supply:.4g} V, {watts * 1e3:.5g} mW")
        figures.append((name, watts * 1e3))
    return lines, figures
