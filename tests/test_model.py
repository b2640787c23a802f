"""The behavioural model's parameter fits, its gain read, and the compiled model against its own equations."""

import math
import re
import subprocess

import numpy as np
import pytest

from kahu import model
from kahu.model import ModelError

ISAT = 1.0e-9
UT = 0.026
ISPEC = 20e-9


def sweep(isat=ISAT, ut=UT, ispec=ISPEC):
    volts = np.arange(-0.3, 0.3 + 1e-9, 2.5e-3)
    return volts, model.law(volts, isat, ut, ispec)


# feedback law

def test_law_is_the_specified_one_in_weak_inversion():
    volts = np.array([0.01, 0.026, 0.1])
    expected = 1e-9 * (1 - np.exp(-volts / 0.026))
    assert model.law(volts, 1e-9, 0.026, 1e-4) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("isat, ut, ispec", [(1e-9, 0.026, 20e-9), (2e-9, 0.030, 50e-9), (0.5e-9, 0.024, 10e-9)])
def test_law_fit_recovers_known_parameters(isat, ut, ispec):
    fitted = model.fit_law(*sweep(isat, ut, ispec))
    assert fitted["isat"] == pytest.approx(float(model.law(0.2, isat, ut, ispec)), rel=1e-6)
    assert fitted["ut"] == pytest.approx(ut, rel=0.01)
    assert fitted["ispec"] == pytest.approx(ispec, rel=0.05)


def test_ten_times_the_current_moves_isat_tenfold():
    volts, amps = sweep()
    one = model.fit_law(volts, amps)["isat"]
    ten = model.fit_law(volts, 10 * amps)["isat"]
    assert ten / one == pytest.approx(10, rel=1e-6)


def test_law_fit_refuses_a_reversed_sign():
    volts, amps = sweep()
    with pytest.raises(ModelError):
        model.fit_law(volts, -amps)


@pytest.mark.parametrize("change", ["empty", "nan", "short", "falling", "lengths"])
def test_law_fit_refuses_bad_sweeps(change):
    volts, amps = sweep()
    if change == "empty":
        volts, amps = volts[:0], amps[:0]
    elif change == "nan":
        amps = amps.copy()
        amps[40] = np.nan
    elif change == "short":
        keep = volts < 0.1
        volts, amps = volts[keep], amps[keep]
    elif change == "falling":
        volts, amps = volts[::-1], amps[::-1]
    elif change == "lengths":
        amps = amps[:-1]
    with pytest.raises(ModelError):
        model.fit_law(volts, amps)


# feedback capacitance

def codes_of(cmain, trims):
    return {code: cmain + sum(trims[bit] for bit in range(3) if code >> bit & 1) for code in range(8)}


def test_capacitance_fit_recovers_plates():
    fitted = model.fit_capacitance(codes_of(160e-15, (10e-15, 20e-15, 40e-15)))
    assert fitted["cmain"] == pytest.approx(160e-15, rel=1e-9)
    assert [fitted[f"ctrim{bit}"] for bit in range(3)] == pytest.approx([10e-15, 20e-15, 40e-15], rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "negative", "nan", "swapped", "not_additive"])
def test_capacitance_fit_refuses_bad_codes(change):
    codes = codes_of(160e-15, (10e-15, 20e-15, 40e-15))
    if change == "missing":
        del codes[5]
    elif change == "negative":
        codes[3] = -codes[3]
    elif change == "nan":
        codes[2] = float("nan")
    elif change == "swapped":
        codes = codes_of(160e-15, (20e-15, 10e-15, 40e-15))
    elif change == "not_additive":
        codes[7] *= 1.05
    with pytest.raises(ModelError):
        model.fit_capacitance(codes)


def test_capacitance_log_is_read_once_per_code():
    log = "\n".join(f"code {code}: capacitance {1.6e-13 + code * 1e-14:.6e} F" for code in range(8))
    codes = model.read_capacitance(log)
    assert codes[0] == pytest.approx(1.6e-13) and codes[7] == pytest.approx(2.3e-13)
    with pytest.raises(ModelError):
        model.read_capacitance(log.replace("code 6:", "code 5:"))
    with pytest.raises(ModelError):
        model.read_capacitance(log.replace("capacitance 2.300000e-13", "capacitance 2.3e-1x3"))
    with pytest.raises(ModelError):
        model.read_capacitance("")


# injection unit

def test_unit_fit_from_group_charges():
    unit = 10e-15
    charges = [n * unit * model.VTEST for n in (1, 2, 4)]
    assert model.fit_unit(charges)["cunit"] == pytest.approx(unit, rel=1e-9)


@pytest.mark.parametrize("charges", [[8.5e-15, 17e-15], [8.5e-15, 17e-15, -34e-15], [8.5e-15, float("nan"), 34e-15],
                                     [8.5e-15, 34e-15, 17e-15]])
def test_unit_fit_refuses_bad_charges(charges):
    with pytest.raises(ModelError):
        model.fit_unit(charges)


def test_group_charges_integrate_each_edge():
    time = np.arange(0, 8e-6, 1e-9)
    flow = np.zeros_like(time)
    for edge, charge in zip((2e-6, 4e-6, 6e-6), (1e-14, 2e-14, 4e-14)):
        flow += charge / 50e-9 * ((time >= edge) & (time < edge + 50e-9))
    assert model.group_charges(time, flow) == pytest.approx([1e-14, 2e-14, 4e-14], rel=0.03)
    with pytest.raises(ModelError):
        model.group_charges(time[time < 5e-6], flow[time < 5e-6])


# loop

def one_pole(a0, gbw, frequency):
    return -a0 / (1 + 1j * frequency * a0 / gbw)


def test_loop_fit_recovers_one_pole():
    frequency = np.logspace(0, 9, 181)
    fitted = model.fit_loop(frequency, one_pole(1e5, 150e6, frequency), 1.5e-12, 0.2e-12)
    assert fitted["a0"] == pytest.approx(1e5, rel=1e-3)
    assert fitted["gbw"] == pytest.approx(150e6, rel=0.01)
    assert fitted["cin"] == pytest.approx(1.3e-12, rel=1e-9)


def test_loop_fit_reads_the_crossing_with_the_sensor():
    # a second pole at 20 MHz lowers |A| near the loop's 2.2 MHz crossing by
    # about 0.6 %, which the fitted gain-bandwidth must follow
    frequency = np.logspace(0, 9, 181)
    gain = one_pole(1e5, 150e6, frequency) / (1 + 1j * frequency / 20e6)
    fitted = model.fit_loop(frequency, gain, 1.5e-12, 0.2e-12)
    assert fitted["gbw"] < 150e6
    assert fitted["gbw"] == pytest.approx(150e6, rel=0.03)


@pytest.mark.parametrize("change", ["non_inverting", "late_start", "never_crosses", "nan", "cin_below_cf"])
def test_loop_fit_refuses_bad_sweeps(change):
    frequency = np.logspace(0, 9, 181)
    gain = one_pole(1e5, 150e6, frequency)
    cin = 1.5e-12
    if change == "non_inverting":
        gain = -gain
    elif change == "late_start":
        frequency, gain = frequency[80:], gain[80:]
    elif change == "never_crosses":
        frequency, gain = frequency[:60], gain[:60]
    elif change == "nan":
        gain = gain.copy()
        gain[10] = np.nan
    elif change == "cin_below_cf":
        cin = 0.1e-12
    with pytest.raises(ModelError):
        model.fit_loop(frequency, gain, cin, 0.2e-12)


# gain read

def step_waveform(height, base=0.3):
    time = np.arange(0, 6.5e-6, 1e-9)
    out = base + height * np.clip((time - 3e-6) / 100e-9, 0, 1) - 5e3 * np.clip(time - 3.1e-6, 0, None)
    return time, out


def test_gain_read_known_step():
    assert model.charge_gain(*step_waveform(0.15)) == pytest.approx(5.0, rel=1e-3)
    assert model.charge_gain(*step_waveform(0.30)) == pytest.approx(10.0, rel=1e-3)


def test_gain_read_refuses_a_falling_step_and_bad_input():
    with pytest.raises(ModelError):
        model.charge_gain(*step_waveform(-0.15))
    time, out = step_waveform(0.15)
    with pytest.raises(ModelError):
        model.charge_gain(time[time < 2.5e-6], out[time < 2.5e-6])
    out = out.copy()
    out[100] = np.nan
    with pytest.raises(ModelError):
        model.charge_gain(time, out)


def test_gain_error_either_way():
    assert model.gain_error(5.1, 5.0) == pytest.approx(2.0)
    assert model.gain_error(4.9, 5.0) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        model.gain_error(0.0, 5.0)
    with pytest.raises(ModelError):
        model.gain_error(5.0, float("nan"))


# tables

def test_table_read(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" time v(out) flow\n 1.0 2.0 3.0\n 2.0 4.0 5.0\n")
    time, vectors = model.read_table(table, ["v(out)", "flow"])
    assert list(time) == [1.0, 2.0] and list(vectors["v(out)"]) == [2.0, 4.0] and list(vectors["flow"]) == [3.0, 5.0]
    with pytest.raises(ModelError):
        model.read_table(table, ["flow", "v(out)"])
    table.write_text(" time flow\n 1.0 2.0\n 2.0 x\n")
    with pytest.raises(ModelError):
        model.read_table(table, ["flow"])
    table.write_text("")
    with pytest.raises(ModelError):
        model.read_table(table, ["flow"])
    with pytest.raises(ModelError):
        model.read_table(tmp_path / "missing.txt", ["flow"])


def test_model_card_needs_every_parameter():
    parameters = {name: 1.0 for name in ("cmain", "ctrim0", "ctrim1", "ctrim2", "cin", "a0", "gbw",
                                         "isat", "ispec", "ut", "cunit")}
    assert "isat=1" in model.model_card(parameters)
    del parameters["isat"]
    with pytest.raises(ModelError):
        model.model_card(parameters)


# compiled model

MODEL_DECK = """model check
.control
pre_osdi {osdi}
.endc
.model csa kahu_csa_model cmain=160f ctrim0=10f ctrim1=20f ctrim2=40f isat=1n ut=0.025 ispec=1u ileak={leak}
VREF vref 0 0.3
VRST rst 0 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 {trim2}
VP0 p0 0 0
VP1 p1 0 0
VP2 p2 0 0
N1 in out vref rst trim0 trim1 trim2 p0 p1 p2 csa
CDET in vref 10p
CLOAD out 0 1p
ISENSOR in vref pulse(0 3u 3u 1n 1n 9n 1)
.control
set num_threads=1
tran 1n 6u
meas tran base avg v(out) from=2.8u to=2.99u
meas tran peak max v(out) from=3u to=4.5u
meas tran late find v(out) at=5.5u
meas tran early find v(out) at=4.5u
echo "result $&base $&peak $&early $&late"
.endc
.end
"""


def run_model(tmp_path, leak=0.0, trim2=1.8):
    if not model.OSDI.is_file():
        pytest.fail("the model is not built (make build)")
    deck = tmp_path / "check.sp"
    deck.write_text(MODEL_DECK.format(osdi=model.OSDI, leak=leak, trim2=trim2))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"result (\S+) (\S+) (\S+) (\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return [float(value) for value in found.groups()]


def test_model_gain_is_charge_over_cf(tmp_path):
    base, peak, early, late = run_model(tmp_path)
    # 30 fC on 200 fF, less about 1.5 % of Mf's droop before the peak
    assert (peak - base) / 30e-15 * 1e-12 == pytest.approx(5.0 * 0.985, rel=0.01)
    # past the peak OUT falls as the constant current Isat/Cf, 5 mV/us
    assert (early - late) / 1e-6 == pytest.approx(1e-9 / 200e-15, rel=0.03)


def test_model_trim_bit_adds_its_plate(tmp_path):
    base, peak, _, _ = run_model(tmp_path, trim2=0.0)
    assert (peak - base) / 30e-15 * 1e-12 == pytest.approx(1e-12 / 160e-15 * 0.985, rel=0.01)


@pytest.mark.parametrize("leak, shift", [(0.3e-9, -0.025 * math.log(0.7)), (0.6e-9, -0.025 * math.log(0.4))])
def test_model_leakage_shift_follows_the_law(tmp_path, leak, shift):
    base, _, _, _ = run_model(tmp_path, leak=leak)
    assert base - 0.3 == pytest.approx(shift, rel=0.02)
