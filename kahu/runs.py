"""Run folders behind the datasheet: where each came from, its values table and the worst cases in it."""

import csv
from pathlib import Path

import numpy as np

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "slow_hot_passives_low"]
ENC_LIMIT = 450
GAIN = 5e-3 / 1e-15
ELECTRON = 1.602176634e-19


class RunError(ValueError):
    """A run folder that is missing, or that does not say where it came from."""


def provenance(runs, name):
    """Commit, make target and netlist of one run, from the run.txt that its target wrote."""
    path = Path(runs) / name / "run.txt"
    if not path.is_file():
        raise RunError(f"{path} is missing, so the plot could not name its run")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        fields[key] = value.strip()
    if not all(fields.get(key) for key in ("commit", "target", "netlist")):
        raise RunError(f"{path} does not give the commit, target and netlist")
    return fields


def source_line(runs, *names):
    parts = []
    for name in names:
        run = provenance(runs, name)
        parts.append(f"{run['netlist']}, commit {run['commit']}, make {run['target']} ({name})")
    return "; ".join(parts)


def values(runs, name):
    """Rows of a run's spec/values.csv."""
    path = Path(runs) / name / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path) as table:
        return list(csv.DictReader(table))


def corner_of(where):
    """Corner named at the start of a values.csv 'where' field."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or where.startswith(corner + " "):
            return corner
    raise RunError(f"no corner in {where!r}")


def setting(where, name):
    """Value of one --at setting in a 'where' field, as written there."""
    for part in where.split():
        key, _, value = part.partition("=")
        if key == name:
            return value
    raise RunError(f"{where!r} sets no {name}")


def picofarads(text):
    return float(text.rstrip("p")) if text.endswith("p") else float(text) * 1e12


def worst_enc(curves, sensor=10.0):
    """Corner with the highest ENC at one sensor capacitance."""
    if not curves:
        raise RunError("no ENC curve")
    return max(curves, key=lambda corner: curves[corner][sensor])


def slowest(results):
    """Corner whose clipped train takes longest to recover."""
    if not results:
        raise RunError("no recovery result")
    return max(results, key=lambda corner: results[corner]["recovery_s"])


def loop_worst(runs):
    """Folder, where and margin of the lowest phase margin with RST low and with RST high."""
    worst = {}
    for row in values(runs, "loop"):
        if row["row"] not in ("phase_margin", "phase_margin_reset"):
            continue
        margin = float(row["value"])
        key = row["row"]
        if key not in worst or margin < worst[key][2]:
            worst[key] = (row["where"].replace("=", "_").replace(" ", "_"), row["where"], margin)
    if set(worst) != {"phase_margin", "phase_margin_reset"}:
        raise RunError("the loop run lacks the RST-low or the RST-high conditions")
    return worst


def capacitance_at(points, level):
    """Sensor capacitance at which a rising ENC curve reaches a level, linear between points."""
    sensors = sorted(points)
    noise = [points[sensor] for sensor in sensors]
    if any(later <= earlier for earlier, later in zip(noise, noise[1:])):
        raise RunError("ENC does not rise with the sensor capacitance")
    if not noise[0] <= level <= noise[-1]:
        raise RunError(f"ENC runs from {noise[0]:.4g} to {noise[-1]:.4g} e and never reaches {level:.4g} e")
    return float(np.interp(level, noise, sensors))
