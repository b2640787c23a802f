"""Tests of the ENC measurement and of the noise bench's post script."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kahu import enc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "enc"
PROBE, VARIANTS, BAD = CASES / "probe", CASES / "variants", CASES / "bad"
POST = ROOT / "benches" / "noise_post.py"

TAU = 1e-6
Q = enc.ELECTRON
C_TOTAL = 12.6e-12
FREQ = np.logspace(0, 9, 9 * 40 + 1)

# Probe deck: 26 Mohm (two 52 Mohm halves) across 0.2 pF at 27 C
PROBE_R, PROBE_C = 26e6, 0.2e-12
BOLTZMANN = 1.38064852e-23
PROBE_KELVIN = 300.15


def integrator(freq, capacitance=C_TOTAL):
    return 1 / (2j * math.pi * freq * capacitance)


def rc_transfer(freq, resistance, capacitance):
    return resistance / (1 + 2j * math.pi * freq * resistance * capacitance)


def rc_response(times, resistance, capacitance, tau=TAU):
    """Shaped response of R || C to one electron, by partial fractions."""
    a, b = 1 / (resistance * capacitance), 1 / tau
    gain = Q / (capacitance * tau)
    first = -a / (b - a) ** 2
    return gain * (first * np.exp(-a * times) - first * np.exp(-b * times) + b / (b - a) * times * np.exp(-b * times))


def allpass_response(times, delay, capacitance=C_TOTAL, tau=TAU):
    """Shaped response of an integrator behind (1 - s*T)/(1 + s*T), which swings both ways."""
    a, b = 1 / delay, 1 / tau
    first = 2 * a / (b - a) ** 2
    return Q / capacitance * b * (first * np.exp(-a * times) - first * np.exp(-b * times)
                                  + (a + b) / (a - b) * times * np.exp(-b * times))


def rc_enc(resistance, capacitance, kelvin, tau=TAU):
    """ENC of the resistor's own thermal noise across R || C, in closed form."""
    current = math.sqrt(4 * BOLTZMANN * kelvin / resistance)
    noise = current * resistance / math.sqrt(8 * tau) / (1 + resistance * capacitance / tau)
    times = np.linspace(0, 20 * tau, 200001)
    return noise / np.max(np.abs(rc_response(times, resistance, capacitance, tau)))


# Ideal integrator

@pytest.mark.parametrize("capacitance", [1e-12, C_TOTAL, 100e-12])
def test_integrator_peak_is_q_over_c_e(capacitance):
    peak = enc.shaped_peak(FREQ, integrator(FREQ, capacitance))
    assert peak.value == pytest.approx(Q / (capacitance * math.e), rel=5e-3)
    assert peak.time == pytest.approx(TAU, rel=1e-2)


def test_inverted_integrator_peaks_negative():
    peak = enc.shaped_peak(FREQ, -integrator(FREQ))
    assert peak.value == pytest.approx(-Q / (C_TOTAL * math.e), rel=5e-3)


def test_integrator_with_other_shaping_time():
    tau = 0.25e-6
    peak = enc.shaped_peak(FREQ, integrator(FREQ), tau=tau)
    assert peak.value == pytest.approx(Q / (C_TOTAL * math.e), rel=5e-3)
    assert peak.time == pytest.approx(tau, rel=1e-2)


def test_integrator_on_the_shortest_grid_allowed():
    # The band below the first point still carries about 1 % of the peak here
    lowest = enc.LOWEST_OMEGA_TAU / (2 * math.pi * TAU)
    freq = lowest * np.logspace(0, 6, 6 * 20 + 1)
    peak = enc.shaped_peak(freq, integrator(freq))
    assert peak.value == pytest.approx(Q / (C_TOTAL * math.e), rel=1e-3)


# White noise

def test_shaper_passes_one_over_eight_tau_of_white_power():
    assert enc.shaped_noise_power(FREQ, np.ones_like(FREQ)) == pytest.approx(1 / (8 * TAU), rel=1e-3)
    assert enc.shaped_noise_power(FREQ, np.ones_like(FREQ), tau=0.25e-6) == pytest.approx(1 / (8 * 0.25e-6), rel=1e-3)


def test_white_output_noise_enc_is_closed_form():
    density = 2.5e-6
    result = enc.equivalent_noise_charge(FREQ, np.full_like(FREQ, density), FREQ, integrator(FREQ))
    expected = density * math.sqrt(1 / (8 * TAU)) * C_TOTAL * math.e / Q
    assert result.electrons == pytest.approx(expected, rel=1e-2)
    assert result.noise_rms == pytest.approx(density * math.sqrt(1 / (8 * TAU)), rel=1e-3)


def test_enc_is_the_same_for_an_inverted_transfer():
    density = np.full_like(FREQ, 2.5e-6)
    upright = enc.equivalent_noise_charge(FREQ, density, FREQ, integrator(FREQ))
    inverted = enc.equivalent_noise_charge(FREQ, density, FREQ, -integrator(FREQ))
    assert inverted.electrons == pytest.approx(upright.electrons, rel=1e-6)


# Feedback resistor pole

def test_rc_transfer_response_is_closed_form():
    signal = enc.shaped_signal(FREQ, rc_transfer(FREQ, PROBE_R, PROBE_C))
    times = np.array([0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6])
    expected = rc_response(times, PROBE_R, PROBE_C)
    assert signal.at(times) == pytest.approx(expected, rel=2e-3)


def test_rc_parallel_noise_enc_is_closed_form():
    transfer = rc_transfer(FREQ, PROBE_R, PROBE_C)
    current = math.sqrt(4 * BOLTZMANN * PROBE_KELVIN / PROBE_R)
    result = enc.equivalent_noise_charge(FREQ, current * np.abs(transfer), FREQ, transfer)
    assert result.electrons == pytest.approx(rc_enc(PROBE_R, PROBE_C, PROBE_KELVIN), rel=1e-2)


# Largest extremum, either sign

@pytest.mark.parametrize("delay, sign", [(0.2e-6, 1), (2.4e-6, 1), (2.5e-6, -1), (5e-6, -1)])
def test_peak_is_the_extremum_of_largest_magnitude(delay, sign):
    ratio = 2j * math.pi * FREQ * delay
    transfer = integrator(FREQ) * (1 - ratio) / (1 + ratio)
    times = np.linspace(0, 20 * TAU, 400001)
    expected = allpass_response(times, delay)
    best = expected[np.argmax(np.abs(expected))]
    peak = enc.shaped_peak(FREQ, transfer)
    assert np.sign(peak.value) == sign == np.sign(best)
    assert peak.value == pytest.approx(best, rel=2e-3)


# Magnitude-only transfer

def test_zero_phase_shaped_transfer_peaks_at_half_and_reads_enc_27_percent_low():
    transfer = integrator(FREQ)
    right = enc.shaped_peak(FREQ, transfer)

    # |H| * |S| with no phase at all, as a transfer from .noise magnitudes would give
    cancelling = -np.unwrap(np.angle(enc.shaper(FREQ)))
    wrong = enc.ShapedSignal(FREQ, np.abs(transfer), cancelling).peak()
    assert wrong.value == pytest.approx(Q / (2 * C_TOTAL), rel=1e-2)
    assert wrong.time < 0.01 * TAU

    low = right.value / wrong.value
    assert low == pytest.approx(2 / math.e, rel=1e-2)
    assert 0.25 < 1 - low < 0.29


@pytest.mark.parametrize("stripped", [np.abs, lambda transfer: np.abs(transfer).astype(complex)])
def test_transfer_without_phase_is_refused(stripped):
    transfer = stripped(integrator(FREQ))
    with pytest.raises(enc.EncError, match="complex|imaginary"):
        enc.shaped_peak(FREQ, transfer)
    with pytest.raises(enc.EncError, match="complex|imaginary"):
        enc.equivalent_noise_charge(FREQ, np.full_like(FREQ, 1e-6), FREQ, transfer)


def test_transfer_whose_phase_cannot_be_unwrapped_is_refused():
    # A 3 us delay turns the phase by more than 90 degrees a point above about 1.4 MHz
    transfer = integrator(FREQ) * np.exp(-2j * math.pi * FREQ * 3e-6)
    with pytest.raises(enc.EncError, match="unwrapped"):
        enc.shaped_peak(FREQ, transfer)


def test_transfer_file_with_a_real_vector_is_refused():
    with pytest.raises(enc.EncError, match="real vector"):
        enc.read_transfer(VARIANTS / "transfer_real.txt")


# Grids

@pytest.mark.parametrize("freq, message", [
    (np.logspace(0, 9, 9 * 10 + 1), "20 points a decade"),
    (np.logspace(0, 7, 7 * 40 + 1), "does not cover"),
    (np.logspace(4, 9, 5 * 40 + 1), "does not cover"),
    (np.array([1.0]), "two frequencies"),
])
def test_grid_that_cannot_give_enc_is_refused(freq, message):
    with pytest.raises(enc.EncError, match=message):
        enc.equivalent_noise_charge(freq, np.full_like(freq, 1e-6), freq, integrator(freq))


def test_grids_that_differ_are_refused():
    shifted = FREQ * 1.001
    with pytest.raises(enc.EncError, match="same frequency grid"):
        enc.equivalent_noise_charge(FREQ, np.full_like(FREQ, 1e-6), shifted, integrator(shifted))


@pytest.mark.parametrize("transfer", [VARIANTS / "transfer_other_grid.txt", BAD / "transfer_truncated.txt"])
def test_files_on_different_grids_are_refused(transfer):
    with pytest.raises(enc.EncError, match="same frequency grid"):
        enc.from_files(PROBE / "noise_spectrum.txt", transfer)


# Probe files written by ngspice 45

def test_probe_files_read_as_written():
    freq, density = enc.read_spectrum(PROBE / "noise_spectrum.txt")
    transfer_freq, transfer = enc.read_transfer(PROBE / "transfer.txt")
    assert len(freq) == len(transfer_freq) == 181
    assert freq[0] == 1.0 and freq[-1] == pytest.approx(1e9)
    assert transfer[0].real == pytest.approx(PROBE_R, rel=1e-6)
    assert transfer[0].imag < 0
    assert density[0] == pytest.approx(math.sqrt(4 * BOLTZMANN * PROBE_KELVIN * PROBE_R), rel=1e-5)


def test_probe_enc_is_closed_form():
    result = enc.from_files(PROBE / "noise_spectrum.txt", PROBE / "transfer.txt")
    assert result.electrons == pytest.approx(rc_enc(PROBE_R, PROBE_C, PROBE_KELVIN), rel=1e-2)
    assert result.peak.value > 0


def test_probe_contributions_split_into_two_halves():
    freq, vectors = enc.read_contributions(PROBE / "noise_contrib.txt")
    result = enc.from_files(PROBE / "noise_spectrum.txt", PROBE / "transfer.txt")
    shares = enc.split(freq, vectors, result.peak)
    by_device = {}
    for source, share in shares:
        by_device[(source.device, source.kind)] = by_device.get((source.device, source.kind), 0) + share
    assert set(by_device) == {("r1", "white"), ("r1", "flicker"), ("x1.r2", "white"), ("x1.r2", "flicker")}
    half = result.electrons ** 2 / 2
    assert by_device[("r1", "white")] == pytest.approx(half, rel=1e-3)
    assert by_device[("x1.r2", "white")] == pytest.approx(half, rel=1e-3)
    assert by_device[("r1", "flicker")] == 0


def test_contributions_with_a_scale_per_vector_read_the_same():
    freq, vectors = enc.read_contributions(PROBE / "noise_contrib.txt")
    other_freq, other = enc.read_contributions(VARIANTS / "contrib_no_singlescale.txt")
    assert np.array_equal(freq, other_freq)
    assert vectors.keys() == other.keys()
    assert all(np.array_equal(vectors[name], other[name]) for name in vectors)


# Noise source names

def test_source_names_as_ngspice_45_writes_them():
    ones = np.ones(3)
    mos = "onoise.m.xdut.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt"
    vectors = {name: ones for name in [
        mos, mos + ".1overf", mos + ".id", mos + ".rg",
        "onoise_r.xdut.xbias.r1", "onoise_r.xdut.xbias.r1_1overf", "onoise_r.xdut.xbias.r1_thermal",
        "onoise_r.xdut.xbias.r1_a", "onoise_r.xdut.xbias.r1_a_1overf", "onoise_r.xdut.xbias.r1_a_thermal",
        "onoise_rvref", "onoise_rvref_1overf", "onoise_rvref_thermal",
        "onoise_spectrum",
    ]}
    found = sorted((source.device, source.generator, source.kind) for source in enc.noise_sources(vectors))
    assert found == [
        ("rvref", "1overf", "flicker"), ("rvref", "thermal", "white"),
        ("xdut.xbias.r1", "1overf", "flicker"), ("xdut.xbias.r1", "thermal", "white"),
        ("xdut.xbias.r1_a", "1overf", "flicker"), ("xdut.xbias.r1_a", "thermal", "white"),
        ("xdut.xstage1.xm1", "1overf", "flicker"), ("xdut.xstage1.xm1", "id", "white"),
        ("xdut.xstage1.xm1", "rg", "white"),
    ]


@pytest.mark.parametrize("device, block", [
    ("xdut.xstage1.xm1", "xdut.xstage1"),
    ("xdut.xstage1.xcore.xm4", "xdut.xstage1"),
    ("x1.r2", "x1"),
    ("rvref", "bench"),
])
def test_block_of_device(device, block):
    assert enc.block_of(device) == block


# Missing and garbled files

@pytest.mark.parametrize("reader", [enc.read_spectrum, enc.read_transfer, enc.read_contributions])
def test_missing_file_is_refused(reader, tmp_path):
    with pytest.raises(enc.EncError, match="does not exist"):
        reader(tmp_path / "absent.txt")


@pytest.mark.parametrize("reader, name, message", [
    (enc.read_spectrum, "spectrum_empty.txt", "empty"),
    (enc.read_spectrum, "spectrum_text_line.txt", "line 91 is not numeric"),
    (enc.read_spectrum, "spectrum_header.txt", "line 1 is not numeric"),
    (enc.read_spectrum, "spectrum_nan.txt", "line 91 is not numeric"),
    (enc.read_spectrum, "spectrum_negative.txt", "negative"),
    (enc.read_spectrum, "spectrum_three_columns.txt", "3 columns, not 2"),
    (enc.read_spectrum, "spectrum_not_increasing.txt", "not positive and increasing"),
    (enc.read_spectrum, "spectrum_repeated_frequency.txt", "not positive and increasing"),
    (enc.read_transfer, "transfer_short_line.txt", "line 121 has 2 columns, not 3"),
    (enc.read_transfer, "transfer_blank_line.txt", "line 101 is blank"),
    (enc.read_contributions, "contrib_short_line.txt", "line 51 has 9 columns, not 10"),
])
def test_garbled_file_is_refused(reader, name, message):
    with pytest.raises(enc.EncError, match=message):
        reader(BAD / name)


def test_contributions_without_header_are_refused():
    with pytest.raises(enc.EncError, match="header"):
        enc.read_contributions(VARIANTS / "contrib_no_header.txt")


def test_contributions_missing_a_source_are_refused():
    freq, vectors = enc.read_contributions(BAD / "contrib_missing_source.txt")
    peak = enc.from_files(PROBE / "noise_spectrum.txt", PROBE / "transfer.txt").peak
    with pytest.raises(enc.EncError, match="add up"):
        enc.split(freq, vectors, peak)


# Post script

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def figures(text):
    return [match.groups() for match in map(FIGURE.match, text.splitlines()) if match]


def probe_copy(tmp_path, contributions="noise_contrib.txt"):
    """The probe's outputs in a run folder, with its deck as run.sp and no cells, as signoff lays them out."""
    for name in ("noise_spectrum.txt", "transfer.txt"):
        shutil.copy(PROBE / name, tmp_path / name)
    shutil.copy(PROBE / "probe.sp", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("* the probe has no cells\n")
    if contributions:
        source = PROBE / contributions if (PROBE / contributions).exists() else BAD / contributions
        shutil.copy(source, tmp_path / "noise_contrib.txt")
    return tmp_path


def test_post_prints_exactly_one_figure(tmp_path):
    done = run_post(probe_copy(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout + done.stderr)
    assert [name for name, _ in found] == ["enc_e"]
    assert float(found[0][1]) == pytest.approx(rc_enc(PROBE_R, PROBE_C, PROBE_KELVIN), rel=1e-2)
    assert "enc split: x1.r2 white" in done.stdout
    assert "enc split: r1 white" in done.stdout


def test_post_without_contributions_still_gives_enc(tmp_path):
    done = run_post(probe_copy(tmp_path, contributions=None))
    assert done.returncode == 0, done.stderr
    assert [name for name, _ in figures(done.stdout)] == ["enc_e"]
    assert "enc split: not available" in done.stdout


@pytest.mark.parametrize("contributions", ["contrib_short_line.txt", "contrib_missing_source.txt", "contrib_other_total.txt"])
def test_post_fails_on_bad_contributions(tmp_path, contributions):
    done = run_post(probe_copy(tmp_path, contributions))
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert "noise_post: no ENC" in done.stderr


@pytest.mark.parametrize("missing", ["noise_spectrum.txt", "transfer.txt"])
def test_post_fails_on_a_missing_file(tmp_path, missing):
    folder = probe_copy(tmp_path)
    (folder / missing).unlink()
    done = run_post(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert "does not exist" in done.stderr


def test_post_fails_on_a_real_transfer(tmp_path):
    folder = probe_copy(tmp_path)
    shutil.copy(VARIANTS / "transfer_real.txt", folder / "transfer.txt")
    done = run_post(folder)
    assert done.returncode != 0
    assert "real vector" in done.stderr


def test_post_fails_without_signoff_dir():
    done = run_post(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# Device groups

GROUP_CASES = CASES / "groups"
GROUP_NETLISTS = [GROUP_CASES / "cells.spice", GROUP_CASES / "run.sp"]

EXPECTED_GROUPS = {
    "xdut.xstage1.x0": "input pair",
    "xdut.xstage1.x1": "input pair",
    "xdut.xstage1.x2": "folding sinks",
    "xdut.xstage1.x3": "folding sinks",
    "xdut.xstage1.x4": "NMOS cascodes",
    "xdut.xstage1.x5": "NMOS cascodes",
    "xdut.xstage1.x6": "PMOS cascodes",
    "xdut.xstage1.x7": "PMOS cascodes",
    "xdut.xstage1.x8": "mirror tops",
    "xdut.xstage1.x9": "mirror tops",
    "xdut.xstage1.x10": "tail and tail cascode",
    "xdut.xstage1.x11": "tail and tail cascode",
    "xdut.xstage1.x12": "rest",
    "xdut.xstage1.c0": "rest",
    "xdut.xfeedback.x0": "Mf and replica",
    "xdut.xfeedback.x1": "Mf and replica",
    "xdut.xbias.xp": "bias lines",
    "xdut.xbias.xr": "bias lines",
    "xdut.xstage2.xn": "stage 2",
    "xdut.xfollow.xf": "rest",
    "rref": "rest",
}


def group_elements():
    return enc.circuit_elements(GROUP_NETLISTS)


def shares_of(powers):
    """Sources with given ENC powers, {(device, kind): e^2}."""
    generator = {"white": "id", "flicker": "1overf"}
    return [(enc.Source(device, generator[kind], np.zeros(2)), power) for (device, kind), power in powers.items()]


def test_every_device_of_the_made_up_netlist_is_grouped():
    grouped = {element.path: enc.group_of(element) for element in group_elements() if element.leaf}
    assert grouped == EXPECTED_GROUPS


def test_schematic_stage1_has_no_device_in_the_rest():
    paths = sorted((ROOT / "circuits").glob("kahu_*.spice")) + [ROOT / "benches" / "kahu_dut.spice"]
    stage1 = [element for element in enc.circuit_elements(paths) if element.block == enc.STAGE1 and element.leaf]
    groups = {element.path.split(".")[-1]: enc.group_of(element) for element in stage1}
    assert groups == {
        "xinp1": "input pair", "xinp2": "input pair", "xinn1": "input pair", "xinn2": "input pair", "xsinkp": "folding sinks", "xsinkn": "folding sinks",
        "xcasnp": "NMOS cascodes", "xcasnn": "NMOS cascodes", "xcaspp": "PMOS cascodes", "xcaspn": "PMOS cascodes",
        "xtopp": "mirror tops", "xtopn": "mirror tops", "xtail1": "tail and tail cascode", "xtail2": "tail and tail cascode",
        "xtailc": "tail and tail cascode",
    }


@pytest.mark.parametrize("pair, sinks", [(900.0, 400.0), (400.0, 900.0)], ids=["pair_larger", "sinks_larger"])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_known_shares_add_up_by_group(pair, sinks, reverse):
    powers = {
        ("xdut.xstage1.x0", "white"): pair * 0.75, ("xdut.xstage1.x1", "white"): pair * 0.25,
        ("xdut.xstage1.x0", "flicker"): pair / 9,
        ("xdut.xstage1.x2", "white"): sinks / 2, ("xdut.xstage1.x3", "white"): sinks / 2,
        ("xdut.xstage1.x3", "flicker"): 36.0,
        ("xdut.xfeedback.x0", "white"): 225.0,
        ("xdut.xbias.xr.rbody", "white"): 16.0, ("xdut.xbias.xp", "flicker"): 9.0,
        ("xdut.xstage2.xn", "flicker"): 4.0,
        ("xdut.xstage1.x12", "white"): 1.0, ("xdut.xfollow.xf", "white"): 3.0, ("rref", "white"): 5.0,
    }
    shares = shares_of(powers)
    if reverse:
        shares.reverse()
    groups = enc.group_split(shares, group_elements())
    assert groups["input pair"] == pytest.approx({"white": pair, "flicker": pair / 9})
    assert groups["folding sinks"] == pytest.approx({"white": sinks, "flicker": 36.0})
    assert groups["Mf and replica"] == pytest.approx({"white": 225.0, "flicker": 0.0})
    assert groups["bias lines"] == pytest.approx({"white": 16.0, "flicker": 9.0})
    assert groups["stage 2"] == pytest.approx({"white": 0.0, "flicker": 4.0})
    assert groups["rest"] == pytest.approx({"white": 9.0, "flicker": 0.0})
    for group in ("NMOS cascodes", "PMOS cascodes", "mirror tops", "tail and tail cascode"):
        assert groups[group] == {"white": 0.0, "flicker": 0.0}
    assert sum(sum(kinds.values()) for kinds in groups.values()) == pytest.approx(sum(powers.values()))


@pytest.mark.parametrize("first, second", [
    ("xdut.xstage1.x4", "xdut.xstage1.x6"),
    ("xdut.xstage1.x6", "xdut.xstage1.x4"),
    ("xdut.xstage1.x8", "xdut.xstage1.x11"),
    ("xdut.xstage1.x11", "xdut.xstage1.x8"),
])
def test_unequal_neighbours_keep_their_own_groups(first, second):
    groups = enc.group_split(shares_of({(first, "white"): 50.0, (second, "white"): 2.0}), group_elements())
    assert groups[EXPECTED_GROUPS[first]]["white"] == 50.0
    assert groups[EXPECTED_GROUPS[second]]["white"] == 2.0


def test_device_outside_the_netlist_is_refused():
    with pytest.raises(enc.EncError, match="xdut.xstage1.x99, which the netlist does not hold"):
        enc.group_split(shares_of({("xdut.xstage1.x99", "white"): 1.0}), group_elements())


def test_undivided_noise_is_refused():
    shares = [(enc.Source("xdut.xstage1.x0", "", np.zeros(2)), 1.0)]
    with pytest.raises(enc.EncError, match="undivided"):
        enc.group_split(shares, group_elements())


@pytest.mark.parametrize("edit, message", [
    (lambda text: None, "does not exist"),
    (lambda text: text.replace(".ends kahu_follower\n", ""), "has no .ends"),
    (lambda text: text.replace("XF VDD IN OUT 0 sky130_fd_pr__nfet_01v8_lvt", "XF"), "an instance without a subcircuit"),
    (lambda text: text.replace(".subckt kahu_stage2 VDD IN OUT", ".subckt kahu_stage2 VDD IN"), "has 2 ports"),
])
def test_missing_or_garbled_netlist_is_refused(tmp_path, edit, message):
    text = edit((GROUP_CASES / "cells.spice").read_text())
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(enc.EncError, match=message):
        enc.circuit_elements([tmp_path / "cells.spice", GROUP_CASES / "run.sp"])


def test_post_prints_every_group_without_a_figure(tmp_path):
    done = run_post(probe_copy(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("enc group: ")]
    assert [line.split(",")[0][len("enc group: "):] for line in lines[1:]] == list(enc.GROUPS) + ["all groups"]
    assert all("=" not in line for line in lines)
    assert [name for name, _ in figures(done.stdout)] == ["enc_e"]
    assert "enc group: input pair, white 0.0 e, flicker 0.0 e, together 0.0 e" in lines
    electrons = float(figures(done.stdout)[0][1])
    rest = re.search(r"^enc group: rest, white (\S+) e, flicker 0\.0 e, together (\S+) e$", done.stdout, re.M)
    assert float(rest[2]) == pytest.approx(electrons, rel=2e-3)


@pytest.mark.parametrize("missing", ["cells.spice", "run.sp"])
def test_post_fails_without_the_netlist(tmp_path, missing):
    folder = probe_copy(tmp_path)
    (folder / missing).unlink()
    done = run_post(folder)
    assert done.returncode != 0
    assert figures(done.stdout) == []
    assert f"netlist {folder / missing} does not exist" in done.stderr


def test_post_fails_on_a_netlist_of_another_circuit(tmp_path):
    folder = probe_copy(tmp_path)
    (folder / "run.sp").write_text((PROBE / "probe.sp").read_text().replace("R1 out 0 52meg", "R7 out 0 52meg"))
    done = run_post(folder)
    assert done.returncode != 0 and figures(done.stdout) == []
    assert "r1, which the netlist does not hold" in done.stderr
