"""Behavioural model of kahu_csa: parameters from block runs, and its charge gain against the transistors."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from kahu import spice
from kahu.measure import MeasureError, read_table as read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "kahu_csa.osdi"
MODULE = "kahu_csa_model"
SIMULATION_TIMEOUT = 1800

# Bench conditions shared with the pulse bench
CHARGE = 30e-15
SENSOR = 10e-12
PULSE_START = 3e-6
BASE_WINDOW = (2.8e-6, 2.99e-6)
PEAK_WINDOW = (3e-6, 4.5e-6)
VTEST = 0.85

# The cell row reads Isat with OUT 0.2 V above IN, and so does the fit.
SATURATED = 0.2
# Forward points used for Ut lie inside three thermal voltages, where
# 1 - I/Isat is still well above the current's own resolution.
FORWARD_SPAN = 0.075
REVERSE_SPAN = (-0.2, -0.05)
UNIT_GROUPS = (1, 2, 4)

# Trim search, read from the pulse bench so that the model is trimmed exactly
# as the transistors are
SEARCH_START = "let cf4 = "
SEARCH_END = 'echo "calibration: trim code $code"'


class ModelError(ValueError):
    """An input from which no sound parameter or figure can be given."""


# Fits

def _finite(name, *arrays):
    for values in arrays:
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise ModelError(f"{name}: no data")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name}: a value is not a number")


def side(x, thermal):
    """One side of the channel in the EKV form, ln^2(1 + exp(x / 2Ut))."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / (2 * thermal)) ** 2


def pinch(isat, ispec, thermal):
    """Mf's gate drive for which ispec F(pinch) = isat."""
    return 2 * thermal * math.log(math.expm1(math.sqrt(isat / ispec)))


def law(volts, isat, ut, ispec):
    """Mf's current from OUT to IN with IN on VREF, as the model computes it."""
    drive = pinch(isat, ispec, ut)
    return ispec * (side(drive, ut) - side(drive - np.asarray(volts, dtype=float), ut))


def golden(misfit, low, high, steps=60):
    """Least misfit on a log scale between two bounds."""
    low, high = math.log(low), math.log(high)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if misfit(math.exp(left)) < misfit(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def fit_law(volts, amps):
    """Isat, Ut and the specific current from a sweep of OUT - IN."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    _finite("feedback sweep", volts, amps)
    if volts.shape != amps.shape:
        raise ModelError("feedback sweep: voltage and current differ in length")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("feedback sweep: voltages do not rise")
    if volts[0] > REVERSE_SPAN[0] or volts[-1] < SATURATED:
        raise ModelError(f"feedback sweep must run from {REVERSE_SPAN[0]} V to {SATURATED} V")

    isat = float(np.interp(SATURATED, volts, amps))
    if isat <= 0:
        raise ModelError("feedback sweep: no forward current")

    forward = (volts > 0) & (volts <= FORWARD_SPAN)
    reverse = (volts >= REVERSE_SPAN[0]) & (volts <= REVERSE_SPAN[1])
    if forward.sum() < 3 or np.any(amps[forward] <= 0) or np.any(amps[forward] >= isat):
        raise ModelError("feedback sweep: the forward branch does not rise towards Isat")
    if reverse.sum() < 3 or np.any(amps[reverse] >= 0):
        raise ModelError("feedback sweep: no reverse branch")

    # Ut shapes the forward branch and the specific current the reverse one,
    # and each moves the other a little, so the two are fitted in turns.
    def forward_misfit(ut, ispec):
        gap = isat - law(volts[forward], isat, ut, ispec)
        return float(np.sum(np.log(gap / (isat - amps[forward])) ** 2))

    def reverse_misfit(ut, ispec):
        return float(np.sum(np.log(law(volts[reverse], isat, ut, ispec) / amps[reverse]) ** 2))

    ut, ispec = 0.026, 20 * isat
    for _ in range(6):
        ut = golden(lambda value: forward_misfit(value, ispec), 0.005, 0.1)
        ispec = golden(lambda value: reverse_misfit(ut, value), 2 * isat, 1e-5)
    if forward_misfit(ut, ispec) > 0.05 * forward.sum() or reverse_misfit(ut, ispec) > 0.05 * reverse.sum():
        raise ModelError("feedback sweep: the law does not fit the device")
    if not 0.006 < ut < 0.09:
        raise ModelError(f"feedback sweep: thermal voltage {ut:.4g} V is not physical")
    return {"isat": isat, "ut": ut, "ispec": ispec}


def fit_capacitance(codes):
    """Main plate and trim units from the IN-to-OUT capacitance at codes 0 to 7."""
    if sorted(codes) != list(range(8)):
        raise ModelError("capacitance: need codes 0 to 7")
    values = np.array([codes[code] for code in range(8)], dtype=float)
    _finite("capacitance", values)
    if np.any(values <= 0):
        raise ModelError("capacitance: a code shows no capacitance")
    bits = np.array([[1, code & 1, (code >> 1) & 1, (code >> 2) & 1] for code in range(8)], dtype=float)
    solution, *_ = np.linalg.lstsq(bits, values, rcond=None)
    cmain, ctrim0, ctrim1, ctrim2 = (float(value) for value in solution)
    if min(ctrim0, ctrim1, ctrim2) <= 0 or not ctrim0 < ctrim1 < ctrim2:
        raise ModelError("capacitance: the trim units are not 1, 2 and 4 in rising order")
    residual = float(np.max(np.abs(bits @ solution - values) / values))
    if residual > 0.01:
        raise ModelError(f"capacitance: codes do not add up, residual {residual * 100:.2f} %")
    return {"cmain": cmain, "ctrim0": ctrim0, "ctrim1": ctrim1, "ctrim2": ctrim2}


def fit_unit(charges, vtest=VTEST):
    """The injection unit from the charge that each group of 1, 2 and 4 units gives."""
    if len(charges) != len(UNIT_GROUPS):
        raise ModelError("injection: need the charge of each of the three groups")
    charges = np.asarray(charges, dtype=float)
    _finite("injection", charges)
    if np.any(charges <= 0):
        raise ModelError("injection: a group gives no charge")
    units = charges / np.array(UNIT_GROUPS) / vtest
    spread = float(np.max(units) / np.min(units) - 1)
    if spread > 0.1:
        raise ModelError(f"injection: the groups differ by {spread * 100:.1f} % a unit")
    return {"cunit": float(np.sum(charges) / sum(UNIT_GROUPS) / vtest)}


def fit_loop(frequency, gain, input_capacitance, feedback_capacitance, sensor=SENSOR):
    """Open-loop gain and unity-gain frequency of one pole that crosses where the amplifier does.

    gain is the complex open-loop transfer from IN to the follower output.
    The pole's gain-bandwidth is read where |A| equals the inverse feedback
    factor with the sensor on, so the closed loop's bandwidth is kept."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    _finite("open loop", frequency, np.abs(gain))
    if frequency.shape != gain.shape or frequency.size < 3:
        raise ModelError("open loop: frequency and gain differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("open loop: frequencies do not rise")
    if not 0 < feedback_capacitance < input_capacitance:
        raise ModelError("open loop: input capacitance must exceed Cf")
    if gain[0].real >= 0:
        raise ModelError("open loop: the amplifier does not invert from IN")
    magnitude = np.abs(gain)
    a0 = float(magnitude[0])
    if abs(magnitude[1] / magnitude[0] - 1) > 0.01:
        raise ModelError("open loop: the sweep starts above the dominant pole")
    inverse_beta = (input_capacitance + sensor) / feedback_capacitance
    above = np.nonzero(magnitude < inverse_beta)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("open loop: the gain never falls to the inverse feedback factor")
    index = above[0]
    crossing = math.exp(np.interp(math.log(inverse_beta),
                                  [math.log(magnitude[index]), math.log(magnitude[index - 1])],
                                  [math.log(frequency[index]), math.log(frequency[index - 1])]))
    return {"a0": a0, "gbw": crossing * inverse_beta, "cin": float(input_capacitance - feedback_capacitance)}


def charge_gain(time, out, charge=CHARGE):
    """Peak over the pre-pulse base, in mV/fC."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    _finite("pulse", time, out)
    if time.shape != out.shape or np.any(np.diff(time) < 0):
        raise ModelError("pulse: time and OUT do not form one waveform")
    base_window = (time >= BASE_WINDOW[0]) & (time <= BASE_WINDOW[1])
    peak_window = (time >= PEAK_WINDOW[0]) & (time <= PEAK_WINDOW[1])
    if base_window.sum() < 2 or peak_window.sum() < 2:
        raise ModelError("pulse: the waveform does not cover the base and peak windows")
    base = float(np.trapezoid(out[base_window], time[base_window]) / np.ptp(time[base_window]))
    peak = float(np.max(out[peak_window]))
    step = peak - base
    if step <= 0:
        raise ModelError("pulse: OUT does not step up")
    return step / charge * 1e-12


def gain_error(model, transistors):
    """Model's gain against the transistors', in percent (absolute)."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or model <= 0 or transistors <= 0:
        raise ModelError("gain error: both gains must be positive numbers")
    return abs(model / transistors - 1) * 100


# Tables that the decks write

def read_table(path, names, scale="time", complex_vectors=False, repeated_scale=False):
    """Scale and {name: vector} of a table that a deck wrote with wrdata, read as the benches' own are."""
    try:
        return read_wrdata(path, names, scale=scale, complex_vectors=complex_vectors, repeated_scale=repeated_scale)
    except MeasureError as error:
        raise ModelError(str(error)) from None


# Decks

def search_block(root=ROOT):
    text = (root / "benches" / "pulse.sp").read_text()
    start = text.find(SEARCH_START)
    end = text.find(SEARCH_END)
    if start < 0 or end < 0:
        raise ModelError("benches/pulse.sp holds no trim search")
    return text[start:end + len(SEARCH_END)]


def includes(header, netlist, *files, root=ROOT):
    # The netlist comes before the circuits because ngspice keeps the first
    # definition of a subcircuit, and the cells must be signoff's.
    paths = [header, netlist] + [root / name for name in files]
    return "\n".join(f".include {path}" for path in paths)


LAW_DECK = """\
* kahu model fit: Mf's law from kahu_feedback, OUT swept about IN
{includes}

XFEEDBACK in out vref irep 0 kahu_feedback
VDD vdd 0 {{vdd}}
IREPLICA vdd irep 10n
VREF vref 0 0.3
VIN in 0 0.3
VOUT out in 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout -0.3 0.3 2.5m
let current = -i(vout)
wrdata law.txt current
.endc
.end
"""

CAP_DECK = """\
* kahu model fit: IN-to-OUT capacitance at every trim code, Cf through its switches beside Mf
{includes}

XCF in out b0 b1 b2 kahu_cf
XCFSWITCH in out vref rst trim0 trim1 trim2 b0 b1 b2 vdd 0 kahu_cfswitch
XFEEDBACK in out vref irep 0 kahu_feedback
VDD vdd 0 {{vdd}}
IREPLICA vdd irep 10n
VREF vref 0 0.3
VIN in vref 0 ac 1
VOUT out vref 0
VRST rst 0 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let level0 = $supply*bit0
  let level1 = $supply*bit1
  let level2 = $supply*bit2
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  ac lin 1 1e6 1e6
  let capacitance = imag(i(vout))/(2*pi*1e6)
  echo "code $code: capacitance $&capacitance F"
end
.endc
.end
"""

INJECT_DECK = """\
* kahu model fit: charge of each injection group into IN held on VREF
{includes}

XINJECT in vtest test_en inj0 inj1 inj2 vdd 0 kahu_inject
VDD vdd 0 {{vdd}}
VTESTSOURCE vtest_source 0 {vtest}
RTEST vtest_source vtest 100
VIN in 0 0.3
VTEST_EN test_en 0 {{vdd}}
VINJ0 inj0 0 pwl(0 0 2u 0 2.001u {{vdd}})
VINJ1 inj1 0 pwl(0 0 4u 0 4.001u {{vdd}})
VINJ2 inj2 0 pwl(0 0 6u 0 6.001u {{vdd}})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 8u
let flow = -i(vin)
wrdata inject.txt flow
.endc
.end
"""

LOOP_DECK = """\
* kahu model fit: open loop of the amplifier from IN to the follower output
{includes}

* The follower output is opened from OUT, which stays on VREF's level with Cf
* and Mf on it, so IN sees its full capacitance. A 1 TH choke closes the loop
* at DC only, and IN is driven through 1 F.
XDUT vdd_ip 0 in vref follow out ibias vtest test_en inj0 inj1 inj2 trim0 trim1 trim2 rst atb_en atb kahu_amplifier
CFOLLOW follow 0 1.3p
LCLOSE follow in 1e12
VHOLD out 0 0.3
VDRIVE drive 0 dc 0 ac 1
CDRIVE drive in 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1e9
let gain = v(follow)/v(in)
let admittance = -i(vdrive)/v(in)
wrdata loop.txt gain admittance
.endc
.end
"""

PULSE_CONTROL = """\
.param charge={charge}

* sensor, 10 ns charge pulse pulled out of IN at 3 us
CDET in vref {sensor}
ISENSOR in vref pulse(0 {{charge/10n}} 3u 1n 1n 9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* calibration pulse at code 4
tran 1n 6.5u
linearize v(out)
meas tran base4 avg v(out) from=2.8u to=2.99u
meas tran peak4 max v(out) from=3u to=4.5u
{search}

* measurement at the chosen code
tran 1n 6.5u
linearize v(out)
wrdata pulse.txt v(out)
.endc
.end
"""

MODEL_DUT = """\
* behavioural model in place of the amplifier, on the same pins
NDUT in out vref rst trim0 trim1 trim2 plate0 plate1 plate2 kahu_model
.model kahu_model {module} {card}
VPLATE0 plate0 0 0
VPLATE1 plate1 0 0
VPLATE2 plate2 0 0
RATB atb 0 1G
RTEST_EN test_en 0 1G
RINJ0 inj0 0 1G
RINJ1 inj1 0 1G
RINJ2 inj2 0 1G
RATB_EN atb_en 0 1G
"""

MODEL_ENV = """\
* supply, reference, load and the trim and reset pins behind kit inverters
VDD vdd 0 {vdd}
VREFSOURCE vref_source 0 0.3
RREF vref_source vref 100
CLOAD out 0 1p
XDRIVETRIM0 drive_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
XDRIVETRIM1 drive_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
XDRIVETRIM2 drive_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
XDRIVERST drive_rst 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
"""


def model_card(parameters):
    order = ("cmain", "ctrim0", "ctrim1", "ctrim2", "cin", "a0", "gbw", "isat", "ispec", "ut", "cunit")
    missing = [name for name in order if name not in parameters]
    if missing:
        raise ModelError(f"model card: {', '.join(missing)} not fitted")
    return " ".join(f"{name}={parameters[name]:.6g}" for name in order)


def transistor_pulse_deck(header, netlist, root=ROOT):
    return "\n".join([
        "* kahu model agreement: transistors, 30 fC with the trim procedure",
        includes(header, netlist, "circuits/kahu_csa.spice", "benches/kahu_env.spice",
                 "benches/kahu_dut.spice", "benches/kahu_pins.spice", root=root),
        "",
        PULSE_CONTROL.format(charge=CHARGE, sensor=SENSOR, search=search_block(root)),
    ])


def model_pulse_deck(header, netlist, parameters, root=ROOT):
    return "\n".join([
        "* kahu model agreement: behavioural model, 30 fC with the trim procedure",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        includes(header, netlist, "benches/kahu_pins.spice", root=root),
        MODEL_ENV,
        MODEL_DUT.format(module=MODULE, card=model_card(parameters)),
        PULSE_CONTROL.format(charge=CHARGE, sensor=SENSOR, search=search_block(root)),
    ])


def simulate(deck, name, text, timeout=SIMULATION_TIMEOUT):
    """Write and run one deck in the folder, and refuse a run with any error."""
    path = Path(deck) / name
    path.write_text(text)
    try:
        return spice.batch(path, path.with_suffix(".log"), timeout)
    except spice.SpiceError as error:
        raise ModelError(f"{name}: {error}") from None


def trim_code(log):
    found = re.findall(r"calibration: trim code (\d+)", log)
    if len(found) != 1:
        raise ModelError("the trim search printed no code")
    return int(found[0])


# Block runs

def run_law(folder, header, netlist):
    simulate(folder, "law.sp", LAW_DECK.format(includes=includes(header, netlist)))
    volts, vectors = read_table(Path(folder) / "law.txt", ["current"], scale=None)
    return fit_law(volts, vectors["current"])


CAPACITANCE_LINE = re.compile(r"^code (\d): capacitance (\S+) F$", re.MULTILINE)


def read_capacitance(log):
    """The eight codes' capacitance from the deck's log."""
    codes = {}
    for code, value in CAPACITANCE_LINE.findall(log):
        try:
            codes[int(code)] = float(value)
        except ValueError:
            raise ModelError(f"capacitance of code {code} is not a number: {value!r}") from None
    if sorted(codes) != list(range(8)) or len(CAPACITANCE_LINE.findall(log)) != 8:
        raise ModelError("the capacitance run did not report codes 0 to 7 once each")
    return codes


def run_capacitance(folder, header, netlist):
    log = simulate(folder, "capacitance.sp", CAP_DECK.format(includes=includes(header, netlist)))
    return fit_capacitance(read_capacitance(log))


def group_charges(time, flow, edges=(2e-6, 4e-6, 6e-6), settle=1.5e-6):
    """Charge that leaves IN's source after each group's plate edge."""
    charges = []
    for edge in edges:
        window = (time >= edge - 0.1e-6) & (time <= edge + settle)
        if window.sum() < 2:
            raise ModelError("injection: the run does not cover every plate edge")
        charges.append(float(np.trapezoid(flow[window], time[window])))
    return charges


def run_unit(folder, header, netlist):
    simulate(folder, "inject.sp", INJECT_DECK.format(includes=includes(header, netlist), vtest=VTEST))
    time, vectors = read_table(Path(folder) / "inject.txt", ["flow"])
    return fit_unit(group_charges(time, vectors["flow"]))


def run_loop(folder, header, netlist, capacitance):
    deck = LOOP_DECK.format(includes=includes(header, netlist, "circuits/kahu_csa.spice",
                                              "benches/kahu_env.spice", "benches/kahu_pins.spice"))
    simulate(folder, "loop.sp", deck)
    frequency, vectors = read_table(Path(folder) / "loop.txt", ["gain", "admittance"], scale="frequency",
                                    complex_vectors=True)
    gain, admittance = vectors["gain"], vectors["admittance"]

    # IN's capacitance at 100 kHz, with Cf at code 4 (the pins' code) in it
    index = int(np.argmin(np.abs(frequency - 1e5)))
    total = float(admittance[index].imag / (2 * math.pi * frequency[index]))
    code4 = capacitance["cmain"] + capacitance["ctrim2"]
    return fit_loop(frequency, gain, total, code4)


def fit_parameters(folder, header, netlist):
    """Every model parameter from this corner's block runs."""
    parameters = {}
    parameters.update(run_law(folder, header, netlist))
    capacitance = run_capacitance(folder, header, netlist)
    parameters.update(capacitance)
    parameters.update(run_unit(folder, header, netlist))
    parameters.update(run_loop(folder, header, netlist, capacitance))
    return parameters


def describe(parameters):
    return [
        f"feedback law: Isat {parameters['isat'] * 1e9:.4g} nA, Ut {parameters['ut'] * 1e3:.4g} mV, "
        f"specific current {parameters['ispec'] * 1e9:.4g} nA",
        f"Cf: main {parameters['cmain'] * 1e15:.4g} fF, trim {parameters['ctrim0'] * 1e15:.4g} "
        f"{parameters['ctrim1'] * 1e15:.4g} {parameters['ctrim2'] * 1e15:.4g} fF",
        f"injection unit {parameters['cunit'] * 1e15:.4g} fF",
        f"loop: open-loop gain {20 * math.log10(parameters['a0']):.4g} dB, gain-bandwidth "
        f"{parameters['gbw'] / 1e6:.4g} MHz, input {parameters['cin'] * 1e12:.4g} pF",
    ]


def pulse_gain(folder, name, text):
    log = simulate(folder, name, text)
    time, vectors = read_table(Path(folder) / "pulse.txt", ["v(out)"])
    return charge_gain(time, vectors["v(out)"]), trim_code(log)


def measure(folder, header, netlist):
    if not OSDI.is_file():
        raise ModelError(f"{OSDI.relative_to(ROOT)} is not built (make build)")
    folder = Path(folder)
    parameters = fit_parameters(folder, header, netlist)
    lines = describe(parameters)
    model, model_code = pulse_gain(folder, "model_pulse.sp", model_pulse_deck(header, netlist, parameters))
    transistors, code = pulse_gain(folder, "transistor_pulse.sp", transistor_pulse_deck(header, netlist))
    lines.append(f"model gain {model:.4f} mV/fC at trim code {model_code}")
    lines.append(f"transistor gain {transistors:.4f} mV/fC at trim code {code}")
    return gain_error(model, transistors), parameters, lines


def main():
    try:
        folder, header, netlist = spice.run_environment()
        error, _, lines = measure(folder, header, netlist)
    except (ModelError, spice.SpiceError, OSError) as error:
        print(f"model: no figure, {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"model: {line}")
    print(f"gain_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
