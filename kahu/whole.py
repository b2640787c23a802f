"""Injection error and exit step of the whole-circuit bench, read from the vectors of its deck."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 7
# strobes from the deck swing 0 to 1 V
LEVEL = 0.5
EXIT_DELAY = 5e-6
TIME = "time"
ATB, OUT, SAMPLE, DONE, START = "v(atb)", "v(out)", "v(sample)", "v(done)", "v(start_seen)"
VECTORS = (ATB, OUT, SAMPLE, DONE, START)
SCHEDULE = ("tclk", "tfirst", "period", "peak", "tsensor")


class WholeError(ValueError):
    """An input from which no sound figure can be read."""


@dataclass(frozen=True)
class Schedule:
    tclk: float
    tfirst: float
    period: float
    peak: int
    tsensor: float

    def edge(self, code):
        return self.tfirst + (code - 1) * self.period


@dataclass(frozen=True)
class CodeRead:
    code: int
    inject_step: float
    sensor_step: float

    @property
    def error_pct(self):
        return (self.inject_step / self.sensor_step - 1) * 100


@dataclass(frozen=True)
class ExitRead:
    start_time: float
    done_time: float
    baseline: float
    after: float

    @property
    def step(self):
        return self.after - self.baseline


# Files

def _lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise WholeError(f"{what} {path} does not exist")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WholeError(f"{what} {path} cannot be read: {error}") from None
    if not lines:
        raise WholeError(f"{what} {path} is empty")
    return path, lines


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WholeError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WholeError(f"{where}: {text!r} is not finite")
    return value


def read_schedule(path):
    """The deck's schedule, written by ngspice's print as one `name = value` line each."""
    path, lines = _lines(path, "schedule")
    values = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path} line {number}"
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip():
            raise WholeError(f"{where} is not a name = value line: {line.strip()[:80]!r}")
        name = fields[0].strip()
        if name in values:
            raise WholeError(f"{where} gives {name} twice")
        values[name] = _number(fields[1].strip(), where)

    missing = [name for name in SCHEDULE if name not in values]
    if missing:
        raise WholeError(f"{path} lacks {', '.join(missing)}")
    if any(values[name] <= 0 for name in SCHEDULE):
        raise WholeError(f"{path} holds a time or count that is not positive")
    if values["peak"] != round(values["peak"]):
        raise WholeError(f"{path} gives peak as {values['peak']}, not a whole number of clocks")
    return Schedule(values["tclk"], values["tfirst"], values["period"], int(values["peak"]), values["tsensor"])


def read_vectors(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path, lines = _lines(path, "vectors")
    names = lines[0].split()
    if not names or names[0] != TIME:
        raise WholeError(f"{path} does not begin with a header line from wr_vecnames")
    missing = [name for name in VECTORS if name not in names]
    if missing:
        raise WholeError(f"{path} has no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise WholeError(f"{path} names a column twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WholeError(f"{path} line {number} has {len(fields)} columns, not {len(names)}")
        rows.append([_number(field, f"{path} line {number}") for field in fields])
    if len(rows) < 2:
        raise WholeError(f"{path} holds fewer than two time points")

    table = np.array(rows)
    vectors = {name: table[:, column] for column, name in enumerate(names)}
    steps = np.diff(vectors[TIME])
    if np.any(steps < 0) or not np.any(steps > 0):
        raise WholeError(f"{path} has a time column that is not increasing")
    return vectors


# Waveform reads

def rising_edges(time, signal, level=LEVEL):
    """Times at which the signal crosses the level upwards, interpolated between points."""
    before, after = signal[:-1], signal[1:]
    index = np.nonzero((before < level) & (after >= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise WholeError(f"no point at {when * 1e6:.4f} us, the run covers {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
    return float(np.interp(when, time, signal))


def read_codes(vectors, schedule):
    """Injected and sensor steps of every code, with the strobes checked against the schedule."""
    time, atb = vectors[TIME], vectors[ATB]
    strobes = rising_edges(time, vectors[SAMPLE])
    if len(strobes) != 2 * CODES:
        raise WholeError(f"{len(strobes)} sample strobes, not the {2 * CODES} of two reads a code")

    reads, problems = [], []
    for code in range(1, CODES + 1):
        edge = schedule.edge(code)
        base_time, peak_time = strobes[2 * code - 2], strobes[2 * code - 1]
        if (abs(base_time - (edge - schedule.tclk)) > schedule.tclk / 4
                or abs(peak_time - (edge + schedule.peak * schedule.tclk)) > schedule.tclk / 4):
            problems.append(f"code {code}: sample strobes at {base_time * 1e6:.4f} us and {peak_time * 1e6:.4f} us, "
                            "off the schedule")
            continue

        sensor_base_time = edge + schedule.tsensor - schedule.tclk
        sensor_peak_time = edge + schedule.tsensor + schedule.peak * schedule.tclk
        inject_step = value_at(time, atb, peak_time) - value_at(time, atb, base_time)
        sensor_step = value_at(time, atb, sensor_peak_time) - value_at(time, atb, sensor_base_time)
        if sensor_step <= 0:
            problems.append(f"code {code}: no sensor step")
            continue
        reads.append(CodeRead(code, inject_step, sensor_step))

    if problems:
        raise WholeError("; ".join(problems))
    return reads


def worst_code(reads):
    """The read with the largest error in magnitude, the first of equals."""
    if not reads:
        raise WholeError("no code was read")
    return max(reads, key=lambda read: abs(read.error_pct))


def read_exit(vectors, delay=EXIT_DELAY):
    """OUT just before start and `delay` after done rises."""
    time, out = vectors[TIME], vectors[OUT]
    starts = rising_edges(time, vectors[START])
    dones = rising_edges(time, vectors[DONE])
    if len(starts) != 1:
        raise WholeError(f"start rises {len(starts)} times, not once")
    if len(dones) != 1:
        raise WholeError(f"done rises {len(dones)} times, not once")
    if dones[0] <= starts[0]:
        raise WholeError(f"done rises at {dones[0] * 1e6:.4f} us, before start at {starts[0] * 1e6:.4f} us")

    baseline = value_at(time, out, starts[0])
    after = value_at(time, out, dones[0] + delay)
    return ExitRead(float(starts[0]), float(dones[0]), baseline, after)
