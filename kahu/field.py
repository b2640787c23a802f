"""Limits met in the field, on the transistors: leakage, pulse rate and overload."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kahu import spice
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
WORKERS = 3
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


def recovery_time(time, out, start=5e-6, within=RECOVERED):
    """Time from the pulse until OUT is back within `within` of its baseline for good."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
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
    return float(time[last + 1] - start)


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


def main():
    try:
        folder, header, netlist = spice.run_environment()
        results = {"leakage": run_leakage(folder, header, netlist),
                   "rate": run_rate(folder, header, netlist),
                   "overload": run_overload(folder, header, netlist)}
    except (ModelError, spice.SpiceError, OSError) as error:
        print(f"field: no figure, {error}", file=sys.stderr)
        return 1
    Path(folder, "field.json").write_text(json.dumps(results, indent=1))
    leakage = results["leakage"]
    print(f"field_leak_for_gain_drop_na = {leakage['leak_for_gain_drop_a'] * 1e9:.4f}")
    for charge, time in zip(results["overload"]["charge_c"], results["overload"]["recovery_s"]):
        print(f"field: {charge * 1e15:.0f} fC back within {RECOVERED * 1e3:.0f} mV after {time * 1e6:.1f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
