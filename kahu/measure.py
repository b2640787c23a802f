"""Tables that the decks write with wrdata, the reads shared by their figures, and the post step."""

import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(ValueError):
    """An input from which no sound figure can be read."""


# wrdata tables

def read_table(path, names, scale="time", complex_vectors=False, least_rows=2, repeated_scale=False):
    """Scale and {name: vector} from `wrdata FILE NAMES`, written with wr_singlescale and wr_vecnames set.

    A complex vector fills two columns under its name, real and imaginary. The
    scale's name is checked unless scale is None, as for an operating point,
    whose scale is the plot's first node. A run with event-driven parts
    (XSPICE bridges, d_cosim) writes some time points twice, which
    repeated_scale accepts; the scale must never go back.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} does not exist")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name} cannot be read: {error}") from None
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    header = lines[0].split()
    columns = [name for name in names for _ in range(2 if complex_vectors else 1)]
    if not header or NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{path.name} does not begin with the vector names")
    if header[1:] != columns or (scale is not None and header[0] != scale):
        expected = " ".join([scale or "scale"] + columns)
        raise MeasureError(f"{path.name} holds {' '.join(header)!r}, not {expected!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path.name} line {number} is not numeric: {line.strip()[:80]!r}")
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} columns, not {len(header)}")
        rows.append([float(field) for field in fields])
    if len(rows) < least_rows:
        raise MeasureError(f"{path.name} has {len(rows)} rows of data, fewer than {least_rows}")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds a value out of floating-point range")

    axis = table[:, 0]
    steps = np.diff(axis)
    if len(axis) > 1 and (np.any(steps < 0) if repeated_scale else np.any(steps <= 0)):
        raise MeasureError(f"{path.name} has a {header[0]} column that is not increasing")
    vectors = {}
    for index, name in enumerate(names):
        if complex_vectors:
            vectors[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
        else:
            vectors[name] = table[:, 1 + index]
    return axis, vectors


# Reads on a sampled waveform

def _inside(time, start, stop, what):
    if not start < stop:
        raise MeasureError(f"{what}: the window {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{what}: the window {start:.4g} s to {stop:.4g} s is not inside the run "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")


def value_at(time, value, at, what="value"):
    """The waveform at one instant, linear between samples."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{what}: {at:.4g} s is not inside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def mean(time, value, start, stop, what="mean"):
    """Time average over a window, trapezoidal, with the ends interpolated."""
    _inside(time, start, stop, what)
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def maximum(time, value, start, stop, what="maximum"):
    """Largest sample in a window and its time, the last one where samples tie as in ngspice's meas."""
    _inside(time, start, stop, what)
    inner = np.flatnonzero((time >= start) & (time <= stop))
    if len(inner) == 0:
        raise MeasureError(f"{what}: no sample between {start:.4g} s and {stop:.4g} s")
    index = inner[len(inner) - 1 - np.argmax(value[inner][::-1])]
    return float(value[index]), float(time[index])


def rising_crossing(time, value, level, start, stop, what="crossing"):
    """First time in a window at which the waveform rises through a level."""
    _inside(time, start, stop, what)
    inner = np.flatnonzero((time >= start) & (time <= stop))
    for index in inner[1:]:
        before, after = value[index - 1], value[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"{what}: the waveform does not rise through {level:.6g} between {start:.4g} s and {stop:.4g} s")


def fit_line(time, value, start, stop, what="line"):
    """Least-squares line over a window, each instant weighted alike: slope and value at the window's middle."""
    middle = (start + stop) / 2
    offset = time - middle
    mean_t = mean(time, offset, start, stop, what)
    mean_v = mean(time, value, start, stop, what)
    spread = mean(time, offset * offset, start, stop, what) - mean_t * mean_t
    if not spread > 0:
        raise MeasureError(f"{what}: the window holds too few samples for a line")
    slope = (mean(time, offset * value, start, stop, what) - mean_t * mean_v) / spread
    return slope, mean_v - slope * mean_t, middle


def line_at(line, at):
    slope, centre_value, middle = line
    return centre_value + slope * (at - middle)


# Post step

def post(name, compute):
    """Run a bench's post step on the run folder in $SIGNOFF_DIR.

    compute(folder) returns log lines and (figure, value) pairs. Every figure is
    computed before any is printed, so a refused input prints none.
    """
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        notes, figures = compute(Path(folder))
        for figure, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{figure} came out as {value}")
    except MeasureError as error:
        print(f"{name}: no figures: {error}", file=sys.stderr)
        sys.exit(1)
    for note in notes:
        print(note)
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
