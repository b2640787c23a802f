"""Pin data for the datasheet: digital input capacitance, IBIAS compliance, RST width, INJ edges and the test bus."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kahu import measure, spice
from kahu.model import ModelError, includes, read_table, simulate

WORKERS = int(os.environ.get("KAHU_WORKERS", "3"))

DIGITAL = ["test_en", "inj0", "inj1", "inj2", "trim0", "trim1", "trim2", "rst", "atb_en"]
# normal operation at trim code 4
IDLE = {"trim2": 1}
TOGGLE_START = 1e-6
TOGGLE_SPACING = 1e-6
TOGGLE_HOLD = 0.5e-6
PIN_EDGE = 20e-9
# The charge is summed from just before the edge until the inner gates have
# switched, after subtracting the pin's own quiet current.
CHARGE_WINDOW = (10e-9, 300e-9)
QUIET = 200e-9

IBIAS_CURRENTS = (9.5e-6, 10e-6, 10.5e-6)

OVERLOAD = 1e-12
RESET_AT = 30e-6
RESET_LENGTH = 10e-6
SETTLED = 2e-3

INJECT_AT = 10e-6
INJECT_LENGTH = 4e-6
VTEST_SOURCES = (100, 10e3)

ENTRY_AT = 5e-6
EXIT_AT = 60e-6
EXIT_WAIT = 140e-6
CLEAR = 4e-6
# A false event is over once OUT stays within this of its baseline.
QUIET_AGAIN = 2e-3

BUS_ENABLE_AT = 5e-6
BUS_PULSE_AT = 20e-6
BUS_PULSE = 60e-15
BUS_SETTLED = (1e-3, 0.3e-3)
BUS_LEVELS = (0.3, 0.7)

SUPPLY = """\
VDD vdd 0 {vdd}
VREFSOURCE vref_source 0 0.3
RREF vref_source vref 100
VTESTSOURCE vtest_source 0 0.85
RTEST vtest_source vtest 100
IBIAS ibias 0 10u
RBIAS ibias 0 10Meg
CLOAD out 0 1p
CATB atb 0 5p
CDET in vref 10p
"""

DUT = ("XDUT vdd 0 in vref out out ibias vtest test_en inj0 inj1 inj2 trim0 trim1 trim2 rst atb_en atb "
       "kahu_amplifier")

CAPACITANCE_DECK = """\
* kahu pins: charge into each digital pin over its edges, and the IBIAS pin
{includes}

{supply}
{dut}

* each pin driven straight from a source, toggled in turn
{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ibias {ibias_low:g} {ibias_high:g} {ibias_step:g}
wrdata ibias.txt v(ibias)
tran 1n {stop:g} 0 5n
wrdata pins.txt {currents}
.endc
.end
"""

# Pins behind kit inverters, as in every bench, so their drive nodes carry the inverse.
DRIVEN = """\
{includes}

{supply}
{dut}
XDRIVETEST drive_test_en 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_2
XDRIVEINJ0 drive_inj0 0 0 vdd vdd inj0 sky130_fd_sc_hd__inv_2
XDRIVEINJ1 drive_inj1 0 0 vdd vdd inj1 sky130_fd_sc_hd__inv_2
XDRIVEINJ2 drive_inj2 0 0 vdd vdd inj2 sky130_fd_sc_hd__inv_2
XDRIVETRIM0 drive_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
XDRIVETRIM1 drive_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
XDRIVETRIM2 drive_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
XDRIVERST drive_rst 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
XDRIVEATB drive_atb_en 0 0 vdd vdd atb_en sky130_fd_sc_hd__inv_2
{drives}
"""

RESET_DECK = """\
* kahu pins: RST from a clipped output
{driven}
ISENSOR in vref pulse(0 {current:g} 5u 1n 1n 9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {stop:g} 0 20n
wrdata reset.txt v(out) v(rst)
.endc
.end
"""

INJECT_DECK = """\
* kahu pins: INJ edges at code 7 with VTEST behind {source:g} ohm
{driven}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter rtest {source:g}
tran 0.5n {stop:g} 0 2n
wrdata inject.txt v(out) v(inj0) v(xdut.xinject.plate0) v(xdut.xinject.plate2)
.endc
.end
"""

TEST_MODE_DECK = """\
* kahu pins: TEST_EN driven by hand, {case}
{driven}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {stop:g} 0 20n
wrdata mode.txt v(out)
.endc
.end
"""

BUS_DECK = """\
* kahu pins: test bus enabled onto a discharged pad, then 60 fC
{driven}
ISENSOR in vref pulse(0 {current:g} {pulse:g} 1n 1n 9n 1)
.ic v(atb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:g} 0 5n
wrdata bus.txt v(out) v(atb)
.endc
.end
"""

RESISTANCE_DECK = """\
* kahu pins: test bus on resistance against the OUT level
{includes}

XBUS out atb enable vdd 0 kahu_testbus
VDD vdd 0 {{vdd}}
VENABLE enable 0 {{vdd}}
VOUT out 0 0.3
VSHIFT atb out 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0.2 0.8 0.01
let current = -i(vshift)
wrdata resistance.txt current
.endc
.end
"""


# Reads

def edge_capacitance(time, current, edge, swing, window=CHARGE_WINDOW, quiet=QUIET):
    """Capacitance a driver sees over one edge: the charge it delivers into the pin
    (the negative of its source current) over the swing, quiet current taken off."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if swing == 0:
        raise ModelError("pin capacitance: the edge has no swing")
    start, stop = edge - window[0], edge + window[1]
    try:
        rest = measure.mean(time, current, start - quiet, start, "quiet current")
        flow = measure.mean(time, current, start, stop, "edge current")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    capacitance = -(flow - rest) * (stop - start) / swing
    if not capacitance > 0:
        raise ModelError(f"pin capacitance: the edge at {edge * 1e6:.4g} us takes no charge of its sign")
    return capacitance


def settled_at(time, value, target, since, until, within, what="node"):
    """Time from `since` after which the value stays within `within` of `target` up to `until`."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not (time[0] <= since < until <= time[-1]):
        raise ModelError(f"{what}: {since * 1e6:.4g} to {until * 1e6:.4g} us is not inside the run")
    inside = (time >= since) & (time <= until)
    if abs(np.interp(until, time, value) - target) > within:
        raise ModelError(f"{what} is not within {within * 1e3:.3g} mV of its target by {until * 1e6:.4g} us")
    away = np.nonzero(inside & (np.abs(value - target) > within))[0]
    if away.size == 0:
        return 0.0
    return float(time[away[-1] + 1] - since)


def edge_time(time, value, start, stop, low=0.1, high=0.9):
    """10 to 90 % time of the one edge between start and stop, rising or falling, and its 50 % instant."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ModelError("edge: no samples in the window")
    first, last = value[inside][0], value[inside][-1]
    swing = last - first
    if abs(swing) < 1e-3:
        raise ModelError("edge: the node does not move in the window")
    sign = 1.0 if swing > 0 else -1.0
    try:
        crossings = [measure.rising_crossing(time, sign * value, sign * (first + fraction * swing), start, stop)
                     for fraction in (low, 0.5, high)]
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return crossings[2] - crossings[0], crossings[1]


def on_resistance(levels, current, shift=1e-3, span=BUS_LEVELS):
    """Largest resistance of the bus over the OUT span, from the current under a small shift."""
    levels, current = np.asarray(levels, dtype=float), np.asarray(current, dtype=float)
    inside = (levels >= span[0] - 1e-9) & (levels <= span[1] + 1e-9)
    if inside.sum() < 2 or levels[inside].min() > span[0] + 1e-6 or levels[inside].max() < span[1] - 1e-6:
        raise ModelError("test bus: the sweep does not cover the OUT span")
    if not np.all(current[inside] > 0):
        raise ModelError("test bus: the current does not flow from ATB to OUT everywhere")
    resistance = shift / current[inside]
    return float(resistance.max()), float(resistance.min())


# Decks

def driven_part(header, netlist, drives, source=100):
    text = DRIVEN.format(includes=includes(header, netlist, "circuits/kahu_csa.spice"),
                         supply=SUPPLY, dut=DUT, drives="\n".join(drives))
    return text.replace("RTEST vtest_source vtest 100", f"RTEST vtest_source vtest {source:g}")


def static_drives(vdd, levels, changes=None):
    """Drive sources for the inverters, a pin at 1 with its drive node at 0, and
    `changes` giving a pin's (time, level) steps."""
    changes = changes or {}
    lines = []
    for pin in DIGITAL:
        level = levels.get(pin, 0)
        points = [(0.0, vdd * (1 - level))]
        for at, value in changes.get(pin, []):
            points += [(at, vdd * (1 - level)), (at + PIN_EDGE, vdd * (1 - value))]
            level = value
        text = " ".join(f"{at:.6g} {value:.6g}" for at, value in points)
        lines.append(f"VDRIVE_{pin} drive_{pin} 0 pwl({text})")
    return lines


def toggle_sources(vdd):
    lines, edges = [], {}
    for index, pin in enumerate(DIGITAL):
        level = vdd * IDLE.get(pin, 0)
        other = vdd - level
        first = TOGGLE_START + index * TOGGLE_SPACING
        second = first + TOGGLE_HOLD
        lines.append(f"VPIN_{pin} {pin} 0 pwl(0 {level:g} {first:g} {level:g} {first + PIN_EDGE:g} {other:g} "
                     f"{second:g} {other:g} {second + PIN_EDGE:g} {level:g})")
        edges[pin] = [(first + PIN_EDGE / 2, other - level), (second + PIN_EDGE / 2, level - other)]
    return lines, edges


# Runs

def run_capacitance(folder, header, netlist, vdd):
    sources, edges = toggle_sources(vdd)
    stop = TOGGLE_START + len(DIGITAL) * TOGGLE_SPACING
    names = [f"i(vpin_{pin})" for pin in DIGITAL]
    low, high = IBIAS_CURRENTS[0], IBIAS_CURRENTS[-1]
    simulate(folder, "capacitance.sp", CAPACITANCE_DECK.format(
        includes=includes(header, netlist, "circuits/kahu_csa.spice"), supply=SUPPLY, dut=DUT,
        sources="\n".join(sources), currents=" ".join(names), stop=stop,
        ibias_low=low, ibias_high=high, ibias_step=(high - low) / (len(IBIAS_CURRENTS) - 1)))
    time, vectors = read_table(Path(folder) / "pins.txt", names)
    capacitance = {}
    for pin, name in zip(DIGITAL, names):
        capacitance[pin] = max(edge_capacitance(time, vectors[name], edge, swing) for edge, swing in edges[pin])
    currents, bias = read_table(Path(folder) / "ibias.txt", ["v(ibias)"], scale=None)
    if len(currents) != len(IBIAS_CURRENTS):
        raise ModelError("IBIAS: the sweep does not hold one point a current")
    return {"capacitance_f": capacitance, "ibias_a": list(IBIAS_CURRENTS), "ibias_pin_v": bias["v(ibias)"].tolist()}


def run_reset(folder, header, netlist, vdd):
    run = Path(folder) / "reset"
    run.mkdir(exist_ok=True)
    release = RESET_AT + RESET_LENGTH
    drives = static_drives(vdd, IDLE, {"rst": [(RESET_AT, 1), (release, 0)]})
    stop = release + 30e-6
    simulate(run, "reset.sp", RESET_DECK.format(driven=driven_part(header, netlist, drives),
                                                current=OVERLOAD / 10e-9, stop=stop))
    time, vectors = read_table(run / "reset.txt", ["v(out)", "v(rst)"])
    out = vectors["v(out)"]
    try:
        baseline = measure.mean(time, out, 4e-6, 5e-6, "baseline")
        clipped = measure.value_at(time, out, RESET_AT, "clipped OUT")
        edge = measure.rising_crossing(time, vectors["v(rst)"], vdd / 2, RESET_AT, release, "RST")
        after = measure.value_at(time, out, release + 20e-6, "OUT after the release")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    settle = settled_at(time, out, baseline, edge, release, SETTLED, "OUT under RST")
    return {"baseline_v": baseline, "clipped_v": clipped, "reset_settle_s": settle,
            "after_release_v": after - baseline, "overload_c": OVERLOAD}


def run_inject(folder, header, netlist, vdd):
    levels = dict(IDLE, test_en=1)
    changes = {pin: [(INJECT_AT, 1), (INJECT_AT + INJECT_LENGTH, 0)] for pin in ("inj0", "inj1", "inj2")}
    drives = static_drives(vdd, levels, changes)
    stop = INJECT_AT + INJECT_LENGTH + 6e-6
    names = ["v(out)", "v(inj0)", "v(xdut.xinject.plate0)", "v(xdut.xinject.plate2)"]

    def one(source):
        run = Path(folder) / f"inject_{source:g}ohm"
        run.mkdir(exist_ok=True)
        simulate(run, "inject.sp", INJECT_DECK.format(driven=driven_part(header, netlist, drives, source),
                                                      source=source, stop=stop))
        time, vectors = read_table(run / "inject.txt", names)
        window = (INJECT_AT - 10e-9, INJECT_AT + 200e-9)
        back = (INJECT_AT + INJECT_LENGTH - 10e-9, INJECT_AT + INJECT_LENGTH + 200e-9)
        _, pin_fall = edge_time(time, vectors["v(inj0)"], *window)
        fall, plate_fall = edge_time(time, vectors["v(xdut.xinject.plate0)"], *window)
        _, pin_rise = edge_time(time, vectors["v(inj0)"], *back)
        rise, plate_rise = edge_time(time, vectors["v(xdut.xinject.plate0)"], *back)
        largest_fall, _ = edge_time(time, vectors["v(xdut.xinject.plate2)"], *window)
        try:
            base = measure.mean(time, vectors["v(out)"], INJECT_AT - 0.5e-6, INJECT_AT - 10e-9, "base")
            peak, _ = measure.maximum(time, vectors["v(out)"], INJECT_AT, INJECT_AT + 1.5e-6, "peak")
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        return {"source_ohm": source, "plate_fall_s": fall, "plate_rise_s": rise, "group4_fall_s": largest_fall,
                "delay_fall_s": plate_fall - pin_fall, "delay_rise_s": plate_rise - pin_rise,
                "step_v": peak - base}

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, VTEST_SOURCES))


def excursion(time, out, baseline, edge, until, within=QUIET_AGAIN):
    """Largest departure of OUT from its baseline after an edge, signed, and how long until it stays within `within`."""
    inside = (time >= edge) & (time <= until)
    if inside.sum() < 2:
        raise ModelError("test mode: no samples after the edge")
    away = out[inside] - baseline
    largest = float(away[np.argmax(np.abs(away))])
    return largest, settled_at(time, out, baseline, edge, until, within, "OUT after a TEST_EN edge")


def run_test_mode(folder, header, netlist, vdd):
    """TEST_EN raised and dropped with no reset, then with RST high for CLEAR from each edge."""
    stop = EXIT_AT + EXIT_WAIT

    def one(case):
        run = Path(folder) / f"mode_{case}"
        run.mkdir(exist_ok=True)
        changes = {"test_en": [(ENTRY_AT, 1), (EXIT_AT, 0)]}
        if case == "reset":
            changes["rst"] = [(ENTRY_AT, 1), (ENTRY_AT + CLEAR, 0), (EXIT_AT, 1), (EXIT_AT + CLEAR, 0)]
        drives = static_drives(vdd, IDLE, changes)
        simulate(run, "mode.sp", TEST_MODE_DECK.format(driven=driven_part(header, netlist, drives),
                                                        case="bare" if case == "bare" else "RST around each edge",
                                                        stop=stop))
        time, vectors = read_table(run / "mode.txt", ["v(out)"])
        out = vectors["v(out)"]
        try:
            baseline = measure.mean(time, out, ENTRY_AT - 1e-6, ENTRY_AT, "baseline")
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        entry, entry_time = excursion(time, out, baseline, ENTRY_AT, EXIT_AT - 1e-6)
        leave, leave_time = excursion(time, out, baseline, EXIT_AT, stop - 1e-6)
        return {"entry_v": entry, "entry_s": entry_time, "exit_v": leave, "exit_s": leave_time}

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(("bare", "reset"), pool.map(one, ("bare", "reset"))))


def run_bus(folder, header, netlist, vdd):
    run = Path(folder) / "bus"
    run.mkdir(exist_ok=True)
    simulate(run, "resistance.sp", RESISTANCE_DECK.format(includes=includes(header, netlist)))
    levels, vectors = read_table(run / "resistance.txt", ["current"], scale=None)
    highest, lowest = on_resistance(levels, vectors["current"])

    drives = static_drives(vdd, IDLE, {"atb_en": [(BUS_ENABLE_AT, 1)]})
    stop = BUS_PULSE_AT + 10e-6
    text = BUS_DECK.format(driven=driven_part(header, netlist, drives), current=BUS_PULSE / 10e-9,
                           pulse=BUS_PULSE_AT, stop=stop)
    simulate(run, "bus.sp", text)
    time, vectors = read_table(run / "bus.txt", ["v(out)", "v(atb)"])
    out, atb = vectors["v(out)"], vectors["v(atb)"]
    gap = atb - out
    try:
        idle = measure.mean(time, out, BUS_ENABLE_AT - 1e-6, BUS_ENABLE_AT, "idle OUT")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    enabled = (time >= BUS_ENABLE_AT) & (time <= BUS_PULSE_AT)
    enable = settled_at(time, gap, 0.0, BUS_ENABLE_AT, BUS_PULSE_AT - 10e-9, BUS_SETTLED[0], "ATB after enable")
    step = settled_at(time, gap, 0.0, BUS_PULSE_AT, stop - 0.1e-6, BUS_SETTLED[1], "ATB after 60 fC")
    return {"on_resistance_max_ohm": highest, "on_resistance_min_ohm": lowest,
            "enable_settle_s": enable, "enable_out_dip_v": float(out[enabled].min() - idle),
            "step_settle_s": step}


def main():
    try:
        folder, header, netlist, vdd = spice.run_environment("SIGNOFF_VDD")
        vdd = float(vdd)
        parts = (run_capacitance, run_reset, run_inject, run_bus, run_test_mode)
        with ThreadPoolExecutor(min(WORKERS, len(parts))) as pool:
            done = [pool.submit(part, folder, header, netlist, vdd) for part in parts]
            capacitance, reset, inject, bus, mode = (future.result() for future in done)
    except (ModelError, spice.SpiceError, OSError, ValueError) as error:
        print(f"pins: no figure, {error}", file=sys.stderr)
        return 1
    results = {"capacitance": capacitance, "reset": reset, "inject": inject, "bus": bus, "test_mode": mode}
    Path(folder, "pins.json").write_text(json.dumps(results, indent=1))
    for pin, value in capacitance["capacitance_f"].items():
        print(f"pin_capacitance_{pin}_ff = {value * 1e15:.3f}")
    for current, level in zip(capacitance["ibias_a"], capacitance["ibias_pin_v"]):
        print(f"pins: IBIAS pin at {level:.4f} V with {current * 1e6:.1f} uA")
    print(f"ibias_pin_v = {capacitance['ibias_pin_v'][1]:.4f}")
    print(f"rst_settle_us = {reset['reset_settle_s'] * 1e6:.3f}")
    print(f"pins: OUT {reset['after_release_v'] * 1e3:.2f} mV from its baseline 20 us after the release")
    for case in inject:
        print(f"pins: VTEST behind {case['source_ohm']:g} ohm, code 7 step {case['step_v'] * 1e3:.3f} mV, "
              f"plate fall {case['plate_fall_s'] * 1e9:.2f} ns, rise {case['plate_rise_s'] * 1e9:.2f} ns, "
              f"group of 4 fall {case['group4_fall_s'] * 1e9:.2f} ns, delay {case['delay_fall_s'] * 1e9:.2f} "
              f"and {case['delay_rise_s'] * 1e9:.2f} ns")
    print(f"plate_fall_ns = {inject[0]['plate_fall_s'] * 1e9:.3f}")
    print(f"bus_on_resistance_ohm = {bus['on_resistance_max_ohm']:.1f}")
    print(f"bus_enable_settle_ns = {bus['enable_settle_s'] * 1e9:.1f}")
    print(f"bus_step_settle_ns = {bus['step_settle_s'] * 1e9:.1f}")
    for case, data in mode.items():
        print(f"pins: TEST_EN by hand, {case}: entry {data['entry_v'] * 1e3:.1f} mV for {data['entry_s'] * 1e6:.1f} us, "
              f"exit {data['exit_v'] * 1e3:.1f} mV for {data['exit_s'] * 1e6:.1f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
