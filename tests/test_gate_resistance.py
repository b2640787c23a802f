"""The noise-equivalent gate resistance of kahu.gate_resistance, on made-up extracted netlists."""

import subprocess
import sys

import pytest

from kahu import gate_resistance
from kahu.gate_resistance import GateResistanceError
from tables import ROOT

CASES = ROOT / "tests" / "cases" / "gate_resistance"


def reff(name, net):
    return gate_resistance.effective(*gate_resistance.read(CASES / name), net)


def test_line_fed_from_one_end():
    assert reff("ladder.spice", "INP") == (pytest.approx(12.5, rel=1e-9), 2)


def test_one_gate_behind_a_resistor_sees_it_whole():
    assert reff("ladder.spice", "INN") == (pytest.approx(40.0, rel=1e-9), 1)


def test_nets_swapped_and_listed_in_the_other_order():
    assert reff("reversed.spice", "INN") == (pytest.approx(50.0, rel=1e-9), 2)
    assert reff("reversed.spice", "INP") == (pytest.approx(10.0, rel=1e-9), 1)


def test_line_fed_from_both_ends_reads_less():
    resistors, gates = gate_resistance.read(CASES / "ladder.spice")
    # the far end tied back to the port through 10 ohm: a ring of three equal segments,
    # each gate 20/3 ohm from the port alone and 10/3 ohm across to the other gate
    ohms, _ = gate_resistance.effective(resistors + [("INP__n2", "INP", 10.0)], gates, "INP")
    assert ohms == pytest.approx((20 / 3 + 10 / 3) / 2, rel=1e-9)


def test_a_gate_that_does_not_reach_the_port_fails():
    resistors, gates = gate_resistance.read(CASES / "ladder.spice")
    with pytest.raises(GateResistanceError, match="does not reach"):
        gate_resistance.effective([r for r in resistors if r[:2] != ("INP__n1", "INP__n2")], gates, "INP")


def test_a_net_without_gates_fails():
    with pytest.raises(GateResistanceError, match="no gate"):
        reff("ladder.spice", "VBN")


def test_a_port_missing_from_the_wires_fails():
    resistors, gates = gate_resistance.read(CASES / "ladder.spice")
    with pytest.raises(GateResistanceError, match="port"):
        gate_resistance.effective([r for r in resistors if "INP" not in r[:2]], gates, "INP")


@pytest.mark.parametrize("value", ["ten", "0", "-5"])
def test_a_garbled_resistor_fails(tmp_path, value):
    path = tmp_path / "garbled.spice"
    path.write_text((CASES / "ladder.spice").read_text().replace("R1 INP__n1 INP__n2 10", f"R1 INP__n1 INP__n2 {value}"))
    with pytest.raises(GateResistanceError):
        gate_resistance.read(path)


def run(*args):
    return subprocess.run([sys.executable, "-m", "kahu.gate_resistance", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_each_net():
    done = run(CASES / "ladder.spice", "INP", "INN")
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["gate resistance INP: 12.5 ohm, noise-equivalent, over 2 gates",
                                        "gate resistance INN: 40 ohm, noise-equivalent, over 1 gates"]


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = run(tmp_path / "none.spice", "INP")
    assert done.returncode == 1 and done.stdout == ""


def test_command_fails_without_resistors(tmp_path):
    path = tmp_path / "c_only.spice"
    path.write_text("".join(line + "\n" for line in (CASES / "ladder.spice").read_text().splitlines()
                            if not line.startswith("R")))
    done = run(path, "INP")
    assert done.returncode == 1 and "resistance" in done.stderr
