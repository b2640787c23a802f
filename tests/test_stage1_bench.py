"""The stage1 bench's measurement, run in plain ngspice on a resistor of known noise in place of the amplifier."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stage1.sp"
CASES = ROOT / "tests" / "cases" / "stage1"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# ngspice's Boltzmann constant and its default temperature
BOLTZMANN = 1.38064852e-23
KELVIN = 300.15
TARGET = 160e3


def control_block():
    text = DECK.read_text()
    return text[text.index("\n.control") + 1:text.index(".endc") + len(".endc")]


def corner_capacitor(resistor, corner):
    return 1 / (2 * math.pi * corner * resistor)


def expected(resistor, capacitor):
    """Input-referred density in nV/rtHz at 160 kHz, for the resistor behind the coupling capacitor."""
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistor) / (2 * math.pi * TARGET * resistor * capacitor) * 1e9


def run(tmp_path, resistor=1e3, capacitor=None, gain=100, case="resistor_noise.spice"):
    """Run the bench's control block on a stand-in; returns the exit code, the log and the printed figures."""
    capacitor = corner_capacitor(resistor, TARGET) if capacitor is None else capacitor
    deck = tmp_path / "stage1.sp"
    deck.write_text(
        "stage1 bench on a stand-in\n"
        f".param rin = {resistor} cin = {capacitor} gain = {gain}\n"
        f".include {CASES / case}\n"
        f"{control_block()}\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    log = result.stdout + result.stderr
    return result.returncode, log, dict(FIGURE.findall(log))


def measured(tmp_path, **values):
    code, log, figures = run(tmp_path, **values)
    assert code == 0 and "noise_nv_rthz" in figures, log
    return float(figures["noise_nv_rthz"])


def test_resistor_reads_its_thermal_noise(tmp_path):
    # 1 kohm makes 4.07 nV/rtHz, close to what the first stage gives
    assert measured(tmp_path) == pytest.approx(4.0714, rel=1e-3)


def test_four_times_the_resistance_reads_twice_the_noise(tmp_path):
    assert measured(tmp_path, resistor=4e3) == pytest.approx(2 * 4.0714, rel=1e-3)


@pytest.mark.parametrize("corner", [40e3, 100e3, 250e3, 640e3])
def test_density_is_read_at_160_khz(tmp_path, corner):
    # Below its corner the capacitor passes signal in proportion to frequency, so any other frequency reads off.
    capacitor = corner_capacitor(1e3, corner)
    assert measured(tmp_path, capacitor=capacitor) == pytest.approx(expected(1e3, capacitor), rel=1e-3)


def test_gain_after_the_input_drops_out(tmp_path):
    assert measured(tmp_path, gain=1000) == pytest.approx(measured(tmp_path, gain=10), rel=1e-4)


def test_noise_is_the_only_figure(tmp_path):
    _, log, figures = run(tmp_path)
    assert list(figures) == ["noise_nv_rthz"]
    assert "output at 0.3 V" in log


@pytest.mark.parametrize("case", ["missing_source.spice", "dead_output.spice", "railed_output.spice"])
def test_broken_stand_in_fails(tmp_path, case):
    code, _, figures = run(tmp_path, case=case)
    assert code != 0 and "noise_nv_rthz" not in figures
