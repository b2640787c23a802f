"""Saturation margin (|vds| - |vdsat|) of the amplifier's devices, idle, at the 60 fC peak and with RST high."""

import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from kahu import model, spice
from kahu.netlist import FET_FAMILY, NetlistError, instance, read_spice

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ("kahu_bias", "kahu_stage1", "kahu_stage2", "kahu_follower")
FET_KINDS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
)
# kit logic gates switch from rail to rail, so none of their devices counts
LOGIC_CELLS = "sky130_fd_sc_"
QUANTITIES = ("vds", "vdsat", "id")
STATES = ("idle", "peak", "leak", "reset")
PLACES = {
    "idle": "idle",
    "peak": "at the 60 fC peak at code 4",
    "leak": "at the 60 fC peak at the trimmed code with 300 pA of leakage",
    "reset": "with RST high",
}

# The smallest current that these blocks are meant to carry is the 10 nA
# replica feed, so a tenth of it marks a device that conducts by accident.
LEAST_CURRENT = 1e-9

# The top device of the PMOS cascode line sits at the edge of triode by design,
# so that the line follows the first stage's top sources, and the sink replica
# at the foot of the NMOS cascode line is in triode by design, so that its drop
# sets the folding nodes. The bias block is never drawn, so its device names
# hold in every run.
TRIODE_BY_DESIGN = {
    "xdut.xbias.xpct": "top of the PMOS cascode line, at the edge of triode by design",
    "xdut.xbias.xnsr": "sink replica of the NMOS cascode line, in triode by design",
}

# Stimulus and checks
PULSE_START = 1e-6
STOP_TIME = 3e-6
TIME_STEP = 1e-9
IDLE_OFFSET = 5e-3
LEAST_STEP = 0.1
LEAKAGE = 300e-12
PULSE_WIDTH = 10e-9
CALIBRATION_CHARGE = 30e-15
CHARGE = 60e-15
SIMULATION_TIMEOUT = 1800

# Run folder
DECK = "headroom.sp"
LOG = "headroom.log"
IDLE_TABLE = "headroom_idle.txt"
PEAK_TABLE = "headroom_peak.txt"
LEAK_TABLE = "headroom_leak.txt"
RESET_TABLE = "headroom_reset.txt"
TABLES = {"idle": IDLE_TABLE, "peak": PEAK_TABLE, "leak": LEAK_TABLE, "reset": RESET_TABLE}
SUMMARY = "headroom.csv"
SHOWN_DEVICES = 8

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TRIM_CODE = re.compile(r"^calibration: trim code (\d+)\s*$", re.M)

STIMULUS = """\
.param charge=$charge

* sensor with its leakage, 10 ns charge pulse pulled out of IN
CDET in vref 10p
ILEAK in vref 0
ISENSOR in vref pulse(0 {charge/10n} $start 1n 1n 9n 1)
"""


class HeadroomError(ValueError):
    """An input from which no sound margin can be given."""


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str

    def vector(self, quantity):
        """ngspice's name for a quantity of the kit subcircuit's inner device."""
        return f"@m.{self.path}.m{self.kind}[{quantity}]"


@dataclass(frozen=True)
class Reading:
    vds: float
    vdsat: float
    current: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)


@dataclass(frozen=True)
class Worst:
    device: Device
    state: str
    reading: Reading

    @property
    def margin_mv(self):
        return self.reading.margin * 1e3


# Netlists

def find_devices(definitions, top, blocks=BLOCKS):
    """Every kit MOS inside an instance of the blocks, with its nets flattened."""
    blocks = {block.lower() for block in blocks}
    devices = []

    def walk(lines, prefix, net_of, inside, trail):
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, nodes, cell = instance(line)
            path = prefix + name
            nets = [net_of(node) for node in nodes]
            if cell.startswith(LOGIC_CELLS):
                continue
            if cell in definitions:
                if cell in trail:
                    raise HeadroomError(f"subcircuit {cell} instantiates itself")
                child = definitions[cell]
                if len(child.ports) != len(nets):
                    raise HeadroomError(f"{path} has {len(nets)} nodes, but {cell} has {len(child.ports)} ports")
                ports = dict(zip(child.ports, nets))
                walk(child.lines, path + ".", lambda node, ports=ports, path=path: ports.get(node, f"{path}.{node}"),
                     inside or cell in blocks, trail | {cell})
            elif inside and FET_FAMILY.fullmatch(cell):
                if cell not in FET_KINDS:
                    raise HeadroomError(f"{path} is a {cell}, which this bench does not measure")
                if len(nets) != 4:
                    raise HeadroomError(f"{path} has {len(nets)} nodes, not 4")
                devices.append(Device(path, cell, nets[0], nets[1], nets[2]))

    walk(top, "", lambda node: node, False, frozenset())
    return devices


# Which devices count

def left_out(device, idle, peak):
    """Why a device cannot be meant to be saturated, or None if it counts.

    We go by structure and current, because an extracted cell comes with
    numbered devices. A device is left out when its drain and source are one
    net (a MOS capacitor or a shorted dummy), when its gate is on its source (a
    dummy held off), or when it carries under LEAST_CURRENT both idle and at
    the peak (any other dummy, and the switches and sense devices that only
    conduct while RST is high). The exceptions by name are TRIODE_BY_DESIGN,
    in the bias block, which is never drawn. Every other device counts, and is
    judged in every state.
    """
    if device.path in TRIODE_BY_DESIGN:
        return TRIODE_BY_DESIGN[device.path]
    if device.drain == device.source:
        return "drain and source on one net"
    if device.gate == device.source:
        return "gate on source"
    if max(abs(idle.current), abs(peak.current)) < LEAST_CURRENT:
        return f"under {LEAST_CURRENT * 1e9:g} nA idle and at the peak"
    return None


def worst_of(devices, states):
    """The counted device and state with the least margin, and the devices left out.

    states maps each state's name to its readings, idle and peak among them.
    """
    counted, skipped = [], []
    for device in devices:
        reason = left_out(device, states["idle"][device.path], states["peak"][device.path])
        if reason:
            skipped.append((device, reason))
        else:
            counted.append(device)
    if not counted:
        raise HeadroomError("no device is left to judge")
    candidates = ranked(counted, states)
    return candidates[0], counted, skipped


def ranked(devices, states):
    """Every device in every state, least margin first."""
    candidates = [Worst(device, state, readings[device.path])
                  for state, readings in states.items() for device in devices]
    return sorted(candidates, key=lambda candidate: candidate.reading.margin)


# Simulation

def deck_text(header, netlist, devices, root=ROOT):
    """The run's deck. The netlist comes before the circuits because ngspice
    keeps the first definition of a subcircuit, and the cells must be signoff's."""
    includes = [header, netlist, root / "circuits" / "kahu_csa.spice",
                root / "benches" / "kahu_env.spice", root / "benches" / "kahu_dut.spice",
                root / "benches" / "kahu_pins.spice"]
    lines = ["* kahu headroom: saturation margin idle, at the 60 fC peak and with RST high"]
    lines += [f".include {path}" for path in includes]
    lines += ["", stimulus(), control_text(devices)]
    return "\n".join(lines)


def stimulus():
    return Template(STIMULUS).substitute(charge=f"{CHARGE:g}", start=f"{PULSE_START:g}")


def pulse_vector(charge):
    return f"[ 0 {charge / PULSE_WIDTH:g} {PULSE_START:g} 1e-09 1e-09 9e-09 1 ]"


def control_text(devices, search=None):
    """Saves and analyses that write the table of every state.

    The trim code comes from a 30 fC calibration pulse at code 4 and the trim
    procedure of pulse.sp, as the tester would set it.
    """
    vectors = " ".join(device.vector(quantity) for device in devices for quantity in QUANTITIES)
    search = model.search_block() if search is None else search
    base_window = f"from={PULSE_START - 0.2e-6:g} to={PULSE_START - 0.01e-6:g}"
    peak_window = f"from={PULSE_START:g} to={PULSE_START + 1.5e-6:g}"
    lines = [".save v(out) v(vref) v(vdd)"]
    lines += [".save " + " ".join(device.vector(quantity) for quantity in QUANTITIES) for device in devices]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* idle and the 60 fC peak at code 4",
        "op",
        "let supply = v(vdd)",
        "set supply = $&supply",
        f"wrdata {IDLE_TABLE} v(out) v(vref) {vectors}",
        f"tran {TIME_STEP:g} {STOP_TIME:g}",
        f"wrdata {PEAK_TABLE} v(out) {vectors}",
        "",
        "* calibration pulse at code 4 and the trim procedure",
        f"alter @isensor[pulse] = {pulse_vector(CALIBRATION_CHARGE)}",
        f"tran {TIME_STEP:g} {STOP_TIME:g}",
        "linearize v(out)",
        f"meas tran base4 avg v(out) {base_window}",
        f"meas tran peak4 max v(out) {peak_window}",
        f"if peak4 - base4 < {LEAST_STEP / 2:g}",
        '  echo "Error: the calibration pulse did not arrive"',
        "  quit 1",
        "end",
        search,
        "",
        "* the 60 fC peak at the trimmed code with the sensor's leakage",
        f"alter @isensor[pulse] = {pulse_vector(CHARGE)}",
        f"alter ileak dc = {LEAKAGE:g}",
        f"tran {TIME_STEP:g} {STOP_TIME:g}",
        f"wrdata {LEAK_TABLE} v(out) {vectors}",
        "alter ileak dc = 0",
        "",
        "* RST held high, filters bypassed and the replica boost enabled",
        "alter vdriverst dc = 0",
        "op",
        f"wrdata {RESET_TABLE} v(out) v(vref) {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(deck, timeout=SIMULATION_TIMEOUT):
    """Run ngspice on a deck in its folder and refuse a run with any error."""
    deck = Path(deck)
    for table in TABLES.values():
        deck.with_name(table).unlink(missing_ok=True)
    try:
        return spice.batch(deck, deck.with_name(LOG), timeout)
    except spice.SpiceError as error:
        raise HeadroomError(str(error)) from None


# Tables

@dataclass
class Table:
    path: Path
    names: list
    rows: list

    def column(self, name):
        try:
            return self.names.index(name)
        except ValueError:
            raise HeadroomError(f"{self.path.name} has no column {name}") from None


def read_table(path):
    """A table written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise HeadroomError(f"{path} is empty")
    names = lines[0].split()
    if not names or any(NUMBER.fullmatch(name) for name in names):
        raise HeadroomError(f"{path} does not begin with a line of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise HeadroomError(f"{path} line {number} has {len(fields)} values for {len(names)} names")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise HeadroomError(f"{path} line {number} is not numeric: {line.strip()[:80]!r}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise HeadroomError(f"{path} line {number} holds a value out of range")
        rows.append(row)
    if not rows:
        raise HeadroomError(f"{path} has no values")
    return Table(path, names, rows)


def readings(table, row, devices):
    columns = {quantity: [table.column(device.vector(quantity)) for device in devices] for quantity in QUANTITIES}
    return {device.path: Reading(*(row[columns[quantity][index]] for quantity in QUANTITIES))
            for index, device in enumerate(devices)}


def idle_state(table, devices, state="idle"):
    """Readings at an operating point, which must have OUT on VREF."""
    if len(table.rows) != 1:
        raise HeadroomError(f"{table.path.name} has {len(table.rows)} rows, not the one of an operating point")
    row = table.rows[0]
    offset = row[table.column("v(out)")] - row[table.column("v(vref)")]
    if abs(offset) > IDLE_OFFSET:
        raise HeadroomError(f"OUT sits {offset * 1e3:.1f} mV from VREF {PLACES[state]}, so the loop did not settle")
    return readings(table, row, devices), row[table.column("v(out)")]


def peak_state(table, devices, idle_out):
    """Readings at the sample where OUT peaks after the pulse, and that sample's time."""
    times = [row[table.column("time")] for row in table.rows]
    if times[-1] < STOP_TIME * (1 - 1e-6):
        raise HeadroomError(f"the transient stopped at {times[-1] * 1e6:.3f} us")
    out = table.column("v(out)")
    after = [index for index, time in enumerate(times) if time >= PULSE_START]
    best = max(after, key=lambda index: table.rows[index][out])
    if best == len(times) - 1:
        raise HeadroomError("OUT is still rising at the end of the transient")
    step = table.rows[best][out] - idle_out
    if step < LEAST_STEP:
        raise HeadroomError(f"OUT rose by only {step * 1e3:.1f} mV, so the pulse did not arrive")
    return readings(table, table.rows[best], devices), times[best], step, table.rows[best][out]


# Command

def write_summary(path, devices, states, skipped):
    reasons = {device.path: reason for device, reason in skipped}
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["device", "kind", "state", "vds_v", "vdsat_v", "id_a", "margin_mv", "left_out"])
        for device in devices:
            for state, table in states.items():
                reading = table[device.path]
                writer.writerow([device.path, device.kind, state, f"{reading.vds:.6g}", f"{reading.vdsat:.6g}",
                                 f"{reading.current:.6g}", f"{reading.margin * 1e3:.2f}", reasons.get(device.path, "")])


def describe(worst):
    reading = worst.reading
    return (f"{worst.device.path} {PLACES[worst.state]}, vds {reading.vds:.4f} V, vdsat {reading.vdsat:.4f} V, "
            f"margin {worst.margin_mv:.1f} mV")


def judge(devices, tables, summary_path=None, trim_code=None):
    """The worst device and state from the run's tables, {state: path}, and the lines to print."""
    missing = [state for state in STATES if state not in tables]
    if missing:
        raise HeadroomError(f"no table for {', '.join(missing)}")
    idle, idle_out = idle_state(read_table(tables["idle"]), devices)
    peak, peak_time, step, _ = peak_state(read_table(tables["peak"]), devices, idle_out)
    leak, leak_time, leak_step, leak_top = peak_state(read_table(tables["leak"]), devices, idle_out)
    reset, reset_out = idle_state(read_table(tables["reset"]), devices, "reset")
    states = {"idle": idle, "peak": peak, "leak": leak, "reset": reset}
    worst, counted, skipped = worst_of(devices, states)
    if summary_path:
        write_summary(summary_path, devices, states, skipped)

    lines = [f"{len(devices)} MOS devices, {len(counted)} counted"]
    grouped = {}
    for device, reason in skipped:
        grouped.setdefault(reason, []).append(device.path)
    lines += [f"left out, {reason}: {' '.join(paths)}" for reason, paths in grouped.items()]
    lines.append(f"OUT peaks {step * 1e3:.1f} mV above idle at {peak_time * 1e6:.3f} us at code 4")
    code = "the trimmed code" if trim_code is None else f"trim code {trim_code}"
    lines.append(f"with 300 pA of leakage at {code}, OUT peaks at {leak_top:.4f} V, "
                 f"{leak_step * 1e3:.1f} mV above idle, at {leak_time * 1e6:.3f} us")
    lines.append(f"with RST high, OUT sits at {reset_out:.4f} V")
    for state in STATES:
        least = ranked(counted, {state: states[state]})[0]
        lines.append(f"least margin {describe(least)}")
    lines += [f"smallest margins: {describe(candidate)}" for candidate in ranked(counted, states)[:SHOWN_DEVICES]]
    lines.append(f"worst device {describe(worst)}")
    return worst, lines


def measure(folder, header, netlist, root=ROOT):
    """Find the devices, simulate once, and judge."""
    definitions, _ = read_spice([Path(netlist).read_text()])
    missing = [block for block in BLOCKS if block not in definitions]
    if missing:
        raise HeadroomError(f"$SIGNOFF_NETLIST does not define {', '.join(missing)}")
    own = [(root / "circuits" / "kahu_csa.spice").read_text(),
           (root / "benches" / "kahu_env.spice").read_text(),
           (root / "benches" / "kahu_dut.spice").read_text(),
           stimulus()]
    definitions, top = read_spice(own, definitions)
    devices = find_devices(definitions, top)
    if not devices:
        raise HeadroomError(f"no MOS device found in {', '.join(BLOCKS)}")

    deck = Path(folder) / DECK
    deck.write_text(deck_text(header, netlist, devices, root))
    log = simulate(deck)
    codes = TRIM_CODE.findall(log)
    if len(codes) != 1:
        raise HeadroomError(f"the run printed {len(codes)} trim codes, not one")
    tables = {state: deck.with_name(table) for state, table in TABLES.items()}
    return judge(devices, tables, deck.with_name(SUMMARY), int(codes[0]))


def main():
    try:
        folder, header, netlist = spice.run_environment()
        worst, lines = measure(folder, header, netlist)
    except (HeadroomError, NetlistError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"headroom: no margin, {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"headroom: {line}")
    print(f"margin_mv = {worst.margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
