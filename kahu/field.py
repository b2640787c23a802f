"""Limits met in the field, on the transistors: leakage, pulse rate, overload, decay ramp and clipped trains."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kahu import measure, spice
from kahu.model import ModelError, includes, read_table, run_law, simulate

# The gain holds until the baseline reaches OUT's clip, which takes a leakage
# within a few per cent of Isat, so the sweep is dense there.
LEAKAGES = [0, 0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9, 0.9e-9, 0.94e-9, 0.96e-9, 0.97e-9, 0.98e-9, 0.99e-9, 1.0e-9, 1.02e-9,
            1.05e-9]
PERIODS = [40e-6, 50e-6, 60e-6, 80e-6]
RATE_CHARGE = 60e-15
RATE_PULSES = 20
OVERLOADS = [0.1e-12, 0.2e-12, 0.5e-12, 1e-12]
RECOVERED = 2e-3
GAIN_DROP = 0.05
WORKERS = int(os.environ.get("KAHU_WORKERS", "3"))

# 60 fC ends 300 mV up, well clear of the clip and many Ut above the baseline.
RAMP_CHARGE = 60e-15
RAMP_LEAKAGES = [0, 300e-12, 600e-12]
# heights over the baseline between which the ramp is fitted, both over 4 Ut
RAMP_SPAN = (0.25, 0.1)

CLIPPED_CHARGE = 60e-15
CLIPPED_PERIOD = 10e-6
CLIPPED_PULSES = 20
CLIPPED_WAIT = 1.2e-3
# a 30 fC pulse gives 150 mV, so a step under 1 mV means it never arrived
LEAST_STEP = 1e-3

CIRCUIT = ("circuits/kahu_csa.spice", "benches/kahu_env.spice", "benches/kahu_dut.spice", "benches/kahu_pins.spice")

BASELINE_DECK = """\
* kahu field: settled baseline against sensor leakage
{includes}

CDET in vref 10p
ILEAK in vref 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ileak 0 1.05n 0.005n
let shift = v(out) - v(vref)
wrdata baseline.txt shift
.endc
.end
"""

PULSE_DECK = """\
* kahu field: 30 fC on a settled baseline with {leak:g} A of leakage
{includes}

CDET in vref 10p
ILEAK in vref {leak:g}
ISENSOR in vref pulse(0 3u 3u 1n 1n 9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6u
linearize v(out)
wrdata pulse.txt v(out)
.endc
.end
"""

TRAIN_DECK = """\
* kahu field: {count} pulses of {charge:g} C every {period:g} s
{includes}

CDET in vref 10p
ISENSOR in vref pulse(0 {current:g} 5u 1n 1n 9n {period:g})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:g} 0 20n
wrdata train.txt v(out)
.endc
.end
"""

OVERLOAD_DECK = """\
* kahu field: recovery from {charge:g} C
{includes}

CDET in vref 10p
ISENSOR in vref pulse(0 {current:g} 5u 1n 1n 9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:g} 0 50n
wrdata overload.txt v(out)
.endc
.end
"""


CLIPPED_DECK = """\
* kahu field: {count} pulses of {charge:g} C every {period:g} s, then recovery
{includes}

CDET in vref 10p
ISENSOR in vref pwl({points})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:g} 0 50n
let drift = v(in) - v(vref)
wrdata clipped.txt v(out) drift
.endc
.end
"""

RAMP_DECK = """\
* kahu field: decay of {charge:g} C with {leak:g} A of leakage
{includes}

CDET in vref 10p
ILEAK in vref {leak:g}
ISENSOR in vref pulse(0 {current:g} 5u 1n 1n 9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:g} 0 50n
wrdata ramp.txt v(out)
.endc
.end
"""


# Reads

def gain_at(time, out, start=3e-6, charge=30e-15, least_step=None):
    """Peak over the base just before the pulse, in mV/fC. Past Isat OUT sits at
    its clip and the gain is near zero, so the least step is the caller's."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    if time.size < 10 or not np.all(np.isfinite(out)):
        raise ModelError("pulse: no usable waveform")
    before = (time >= start - 0.2e-6) & (time < start)
    after = (time >= start) & (time <= start + 1.5e-6)
    if before.sum() < 2 or after.sum() < 2:
        raise ModelError("pulse: the waveform does not cover the pulse")
    step = float(out[after].max() - out[before].mean())
    if least_step is not None and step < least_step:
        raise ModelError("pulse: OUT does not step up")
    return step / charge * 1e-12


def leakage_for_drop(leakages, gains, drop=GAIN_DROP):
    """Leakage at which the gain first falls by drop from its zero-leakage value."""
    leakages, gains = np.asarray(leakages, dtype=float), np.asarray(gains, dtype=float)
    if leakages.size < 2 or leakages[0] != 0 or np.any(np.diff(leakages) <= 0):
        raise ModelError("leakage sweep must start at zero and rise")
    limit = gains[0] * (1 - drop)
    below = np.nonzero(gains < limit)[0]
    if below.size == 0:
        raise ModelError("the gain never falls that far in the sweep")
    index = below[0]
    return float(np.interp(limit, [gains[index], gains[index - 1]], [leakages[index], leakages[index - 1]]))


def train_heights(time, out, period, count, start=5e-6):
    """Step of each pulse of a train over the level just before it."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    heights = []
    for number in range(count):
        edge = start + number * period
        before = (time >= edge - 0.2e-6) & (time < edge)
        after = (time >= edge) & (time <= edge + 1.5e-6)
        if before.sum() < 2 or after.sum() < 2:
            raise ModelError("pulse train: the run does not cover every pulse")
        heights.append(float(out[after].max() - out[before].mean()))
    return heights


def recovery_time(time, out, start=5e-6, within=RECOVERED, since=None):
    """Time from `since` (the pulse at `start` unless given) until OUT is back
    within `within` of its baseline before `start` for good."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    since = start if since is None else since
    before = (time >= start - 1e-6) & (time < start)
    if before.sum() < 2:
        raise ModelError("overload: no baseline before the pulse")
    baseline = float(out[before].mean())
    away = np.nonzero((time >= start) & (np.abs(out - baseline) > within))[0]
    if away.size == 0:
        raise ModelError("overload: OUT never left its baseline")
    last = away[-1]
    if last == time.size - 1:
        raise ModelError("overload: OUT is not back by the end of the run")
    if time[last] < since:
        raise ModelError("overload: OUT was back before the instant the recovery is counted from")
    return float(time[last + 1] - since)


def pulse_points(charge, period, count, start=5e-6, width=10e-9, edge=1e-9):
    """PWL corners of a train of equal current pulses that each carry `charge`."""
    if count < 1 or not period > width + 2 * edge:
        raise ModelError("pulse train: needs one pulse or more, each shorter than the period")
    current = charge / (width - edge)
    points = [(0.0, 0.0)]
    for number in range(count):
        edge_at = start + number * period
        points += [(edge_at, 0.0), (edge_at + edge, current), (edge_at + width - edge, current),
                   (edge_at + width, 0.0)]
    return points


def first_clipped(heights, fraction=0.5):
    """Number (from 1) of the first pulse whose step is under `fraction` of the first, or None."""
    heights = np.asarray(heights, dtype=float)
    if heights.size == 0 or not heights[0] > 0:
        raise ModelError("pulse train: the first pulse gives no step")
    low = np.nonzero(heights < fraction * heights[0])[0]
    return int(low[0]) + 1 if low.size else None


def ramp_slope(time, out, start=5e-6, span=RAMP_SPAN):
    """Falling slope (V/s, positive) of the decay after a pulse at `start`, fitted
    while OUT is between span[0] and span[1] over its baseline, and the step."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    high, low = span
    if not high > low > 0:
        raise ModelError("ramp: the span must run from a larger height to a smaller one")
    before = (time >= start - 1e-6) & (time < start)
    if before.sum() < 2 or time[-1] <= start:
        raise ModelError("ramp: the run does not cover the baseline and the pulse")
    baseline = float(out[before].mean())
    rise = np.nonzero(time >= start)[0]
    top = rise[np.argmax(out[rise])]
    step = float(out[top] - baseline)
    if step <= high:
        raise ModelError(f"ramp: the step of {step * 1e3:.4g} mV does not reach {high * 1e3:.4g} mV")
    tail = np.arange(top, time.size)
    under_high = tail[out[tail] - baseline <= high]
    under_low = tail[out[tail] - baseline <= low]
    if under_low.size == 0:
        raise ModelError(f"ramp: OUT does not fall to {low * 1e3:.4g} mV over its baseline in the run")
    first, last = time[under_high[0]], time[under_low[0]]
    try:
        slope, _, _ = measure.fit_line(time, out, first, last, "ramp")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if not slope < 0:
        raise ModelError("ramp: OUT does not fall")
    return -slope, step


# Runs

def run_leakage(folder, header, netlist):
    circuit = includes(header, netlist, *CIRCUIT)
    simulate(folder, "baseline.sp", BASELINE_DECK.format(includes=circuit))
    sweep, vectors = read_table(Path(folder) / "baseline.txt", ["shift"], scale=None)
    shift = vectors["shift"]

    def one(leak):
        run = Path(folder) / f"leak_{leak * 1e12:.0f}pA"
        run.mkdir(exist_ok=True)
        simulate(run, "pulse.sp", PULSE_DECK.format(includes=circuit, leak=leak))
        time, vectors = read_table(run / "pulse.txt", ["v(out)"])
        return gain_at(time, vectors["v(out)"])

    with ThreadPoolExecutor(WORKERS) as pool:
        gains = list(pool.map(one, LEAKAGES))
    law = run_law(folder, header, netlist)
    return {"leakage_a": sweep.tolist(), "shift_v": shift.tolist(), "law": law,
            "pulse_leakage_a": LEAKAGES, "gain_mv_fc": gains,
            "leak_for_gain_drop_a": leakage_for_drop(LEAKAGES, gains)}


def run_rate(folder, header, netlist):
    circuit = includes(header, netlist, *CIRCUIT)

    def one(period):
        run = Path(folder) / f"rate_{period * 1e6:.0f}us"
        run.mkdir(exist_ok=True)
        stop = 5e-6 + RATE_PULSES * period + 2e-6
        simulate(run, "train.sp", TRAIN_DECK.format(includes=circuit, count=RATE_PULSES, charge=RATE_CHARGE,
                                                    current=RATE_CHARGE / 10e-9, period=period, stop=stop))
        time, vectors = read_table(run / "train.txt", ["v(out)"])
        out = vectors["v(out)"]
        return train_heights(time, out, period, RATE_PULSES), float(np.max(out))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, PERIODS))
    return {"period_s": PERIODS, "charge_c": RATE_CHARGE,
            "heights_v": [heights for heights, _ in results], "highest_out_v": [top for _, top in results]}


def run_overload(folder, header, netlist):
    circuit = includes(header, netlist, *CIRCUIT)

    def one(charge):
        run = Path(folder) / f"overload_{charge * 1e15:.0f}fC"
        run.mkdir(exist_ok=True)
        stop = 5e-6 + 1.5 * charge / 1e-9 + 50e-6
        simulate(run, "overload.sp", OVERLOAD_DECK.format(includes=circuit, charge=charge,
                                                          current=charge / 10e-9, stop=stop))
        time, vectors = read_table(run / "overload.txt", ["v(out)"])
        out = vectors["v(out)"]
        return recovery_time(time, out), float(np.max(out))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, OVERLOADS))
    return {"charge_c": OVERLOADS, "recovery_s": [value for value, _ in results],
            "highest_out_v": [top for _, top in results]}


def run_ramp(folder, header, netlist):
    circuit = includes(header, netlist, *CIRCUIT)

    def one(leak):
        run = Path(folder) / f"ramp_{leak * 1e12:.0f}pA"
        run.mkdir(exist_ok=True)
        stop = 5e-6 + 1.3 * RAMP_CHARGE / (1e-9 - leak) + 20e-6
        simulate(run, "ramp.sp", RAMP_DECK.format(includes=circuit, charge=RAMP_CHARGE, leak=leak,
                                                  current=RAMP_CHARGE / 10e-9, stop=stop))
        time, vectors = read_table(run / "ramp.txt", ["v(out)"])
        return ramp_slope(time, vectors["v(out)"])

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, RAMP_LEAKAGES))
    law = run_law(folder, header, netlist)
    return {"leakage_a": RAMP_LEAKAGES, "charge_c": RAMP_CHARGE, "span_v": list(RAMP_SPAN),
            "slope_v_s": [slope for slope, _ in results], "step_v": [step for _, step in results],
            "folders": [f"ramp_{leak * 1e12:.0f}pA" for leak in RAMP_LEAKAGES], "law": law}


def run_recovery(folder, header, netlist):
    circuit = includes(header, netlist, *CIRCUIT)
    start = 5e-6
    last = start + (CLIPPED_PULSES - 1) * CLIPPED_PERIOD
    points = pulse_points(CLIPPED_CHARGE, CLIPPED_PERIOD, CLIPPED_PULSES, start)
    text = " ".join(f"{at:.6g} {value:.6g}" for at, value in points)
    simulate(folder, "clipped.sp", CLIPPED_DECK.format(includes=circuit, count=CLIPPED_PULSES,
                                                       charge=CLIPPED_CHARGE, period=CLIPPED_PERIOD,
                                                       points=text, stop=last + CLIPPED_WAIT))
    time, vectors = read_table(Path(folder) / "clipped.txt", ["v(out)", "drift"])
    out, drift = vectors["v(out)"], vectors["drift"]
    heights = train_heights(time, out, CLIPPED_PERIOD, CLIPPED_PULSES, start)
    during = (time >= start) & (time <= last + CLIPPED_PERIOD)
    return {"charge_c": CLIPPED_CHARGE, "period_s": CLIPPED_PERIOD, "count": CLIPPED_PULSES,
            "first_s": start, "last_s": last, "heights_v": heights, "first_clipped": first_clipped(heights),
            "highest_out_v": float(out[during].max()), "lowest_in_v": float(drift[during].min()),
            "recovery_s": recovery_time(time, out, start, since=last)}


PARTS = {"leakage": run_leakage, "rate": run_rate, "overload": run_overload, "ramp": run_ramp,
         "recovery": run_recovery}
FIELD = ["leakage", "rate", "overload", "ramp"]


def main(names=None):
    names = list(names or FIELD)
    unknown = [name for name in names if name not in PARTS]
    if unknown:
        print(f"field: no part named {', '.join(unknown)} (parts: {', '.join(PARTS)})", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = spice.run_environment()
        results = {name: PARTS[name](folder, header, netlist) for name in names}
    except (ModelError, spice.SpiceError, OSError) as error:
        print(f"field: no figure, {error}", file=sys.stderr)
        return 1
    output = "field.json" if names == FIELD else "_".join(names) + ".json"
    Path(folder, output).write_text(json.dumps(results, indent=1))
    if "leakage" in results:
        leakage = results["leakage"]
        print(f"field_leak_for_gain_drop_na = {leakage['leak_for_gain_drop_a'] * 1e9:.4f}")
    if "overload" in results:
        for charge, time in zip(results["overload"]["charge_c"], results["overload"]["recovery_s"]):
            print(f"field: {charge * 1e15:.0f} fC back within {RECOVERED * 1e3:.0f} mV after {time * 1e6:.1f} us")
    if "ramp" in results:
        ramp = results["ramp"]
        for leak, slope in zip(ramp["leakage_a"], ramp["slope_v_s"]):
            print(f"field: decay ramp with {leak * 1e12:.0f} pA of leakage {slope * 1e-3:.4f} mV/us")
    if "recovery" in results:
        recovery = results["recovery"]
        print(f"field: clipped train, first clipped pulse {recovery['first_clipped']}, "
              f"OUT up to {recovery['highest_out_v']:.4f} V, IN down to {recovery['lowest_in_v'] * 1e3:.1f} mV "
              f"from VREF")
        print(f"recovery_after_train_us = {recovery['recovery_s'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
