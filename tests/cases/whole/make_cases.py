"""Write vectors.txt and schedule.txt, a made-up run of the whole bench with known reads."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# schedule of the whole deck
TCLK = 100e-9
TICK = 10 * TCLK
CLEAR = 4
TSTART = 25e-6
TFIRST = TSTART + (CLEAR + 200) * TICK
PERIOD = 30 * TICK
PEAK = 5
TSENSOR = 20 * TICK
TEXIT = TFIRST + 7 * PERIOD
TDONE = TEXIT + CLEAR * TICK + TCLK
TSTOP = TEXIT + (CLEAR + 7) * TICK

EDGE_TIME = 100e-12
STEP_TIME = 10e-9

# known answers
SENSOR_MV = [42.5 * code for code in range(1, 8)]
ERROR_PCT = [0.5, -1.0, 0.25, 2.0, -2.5, 1.5, -0.75]
BASELINE = 0.295
EXIT_STEP = 3.2e-3

COLUMNS = ["v(atb)", "v(out)", "v(sample)", "v(done)", "v(start_seen)"]


def edge(code):
    return TFIRST + (code - 1) * PERIOD


def strobe(points, start, width):
    points += [(start, 0.0), (start + EDGE_TIME, 1.0), (start + width, 1.0), (start + width + EDGE_TIME, 0.0)]


def level(points, start, end, value):
    """A plateau at value from start to end, joined to the point before by a straight line."""
    points += [(start, value), (end, value)]


def sample_points():
    points = [(0.0, 0.5), (1e-9, 0.0)]
    for code in range(1, 8):
        strobe(points, edge(code) - TCLK, TCLK)
        strobe(points, edge(code) + PEAK * TCLK, TCLK)
    return points + [(TSTOP, 0.0)]


def atb_points():
    # Every read falls on a short plateau, with other levels on either side, so
    # that a read at the wrong time gets another value.
    points = [(0.0, 0.0), (TSTART, 0.0)]
    for code in range(1, 8):
        start = edge(code)
        base = 0.300 + 0.0005 * code
        sensor_base = 0.301 + 0.0003 * code
        sensor = SENSOR_MV[code - 1] * 1e-3
        inject = sensor * (1 + ERROR_PCT[code - 1] / 100)
        level(points, start - 3e-6, start - 0.2e-6, base + 2e-3)
        level(points, start - 0.19e-6, start, base)
        level(points, start + STEP_TIME, start + 0.4e-6, base + inject + 4e-3)
        level(points, start + 0.41e-6, start + 0.6e-6, base + inject)
        level(points, start + 0.61e-6, start + 4e-6, base + inject - 3e-3)
        level(points, start + 4e-6 + STEP_TIME, start + TSENSOR - 0.2e-6, sensor_base + 2e-3)
        level(points, start + TSENSOR - 0.19e-6, start + TSENSOR, sensor_base)
        level(points, start + TSENSOR + STEP_TIME, start + TSENSOR + 0.4e-6, sensor_base + sensor + 4e-3)
        level(points, start + TSENSOR + 0.41e-6, start + TSENSOR + 0.6e-6, sensor_base + sensor)
        level(points, start + TSENSOR + 0.61e-6, start + TSENSOR + 1e-6, sensor_base + sensor - 3e-3)
        points.append((start + TSENSOR + 1e-6 + STEP_TIME, sensor_base))
    return points + [(TSTOP, 0.0)]


def out_points():
    return [(0.0, 0.0), (20e-6, 0.280), (24.8e-6, 0.280), (24.9e-6, BASELINE), (25.0e-6, BASELINE),
            (25.2e-6, 0.07), (45e-6, 0.31), (TEXIT, 0.31), (TEXIT + STEP_TIME, 0.33), (TDONE, BASELINE + 10e-3),
            (TDONE + 4.9e-6, BASELINE + EXIT_STEP), (TDONE + 5.1e-6, BASELINE + EXIT_STEP), (TSTOP, BASELINE - 2e-3)]


def done_points():
    return [(0.0, 0.5), (1e-9, 0.0), (TDONE, 0.0), (TDONE + EDGE_TIME, 1.0), (TSTOP, 1.0)]


def start_points():
    points = [(0.0, 0.5), (1e-9, 0.0)]
    strobe(points, TSTART - TCLK / 4, TCLK / 2)
    return points + [(TSTOP, 0.0)]


def write_vectors(path):
    signals = [atb_points(), out_points(), sample_points(), done_points(), start_points()]
    times = np.unique(np.concatenate([[time for time, _ in points] for points in signals]))
    columns = [np.interp(times, *map(np.array, zip(*points))) for points in signals]
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<23}" for name in ["time", *COLUMNS]) + "\n")
        for row in zip(times, *columns):
            file.write(" " + "  ".join(f"{value:.15e}" for value in row) + " \n")


def write_schedule(path):
    values = {"tclk": TCLK, "tfirst": TFIRST, "period": PERIOD, "peak": PEAK, "tsensor": TSENSOR}
    path.write_text("".join(f"{name} = {value:.15e}\n" for name, value in values.items()))


if __name__ == "__main__":
    write_vectors(HERE / "vectors.txt")
    write_schedule(HERE / "schedule.txt")
