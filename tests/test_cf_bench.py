"""The cf bench's measurement, run in plain ngspice on ideal capacitors in place of the drawn cell."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cf.sp"
SCHEMATIC = ROOT / "circuits" / "kahu_cf.spice"
CASES = ROOT / "tests" / "cases" / "cf"
PLATES = ["main", "b0", "b1", "b2"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# the kit's nominal MIM parameters, and its cap-high corner
NOMINAL = (2e-15, 1.5e-7)
HIGH = (2.23e-15, 2.45e-7)


def deck_geometry():
    """The deck's unit side in um and its units a plate."""
    text = DECK.read_text()
    side = float(re.search(r"^let side = (\S+)", text, re.M)[1])
    units = {plate: int(re.search(rf"^let units_{plate} = (\S+)", text, re.M)[1]) for plate in PLATES}
    return side, units


def law(corner=NOMINAL):
    """Each plate's capacitance in F by the kit's law."""
    side, units = deck_geometry()
    area, growth = corner[0], corner[1] * 1e6
    return {plate: count * area * (side + growth) ** 2 for plate, count in units.items()}


def worst_error(plates, corner=NOMINAL):
    expected = law(corner)
    errors = []
    for code in range(8):
        used = ["main"] + [f"b{bit}" for bit in range(3) if code >> bit & 1]
        errors.append(abs(sum(plates[p] for p in used) / sum(expected[p] for p in used) - 1) * 100)
    return max(errors), errors.index(max(errors))


def run(tmp_path, plates, corner=NOMINAL, cell="ideal_cell.spice", parameters=None):
    """Run the bench deck with the stand-in cell; returns the exit code, the log and the printed figures."""
    values = {"sw_cap_mim_ca": corner[0], "sw_cap_mim_dw": corner[1], "vdd": 1.8}
    values.update({f"plate_{plate}": value for plate, value in plates.items()})
    values.update(parameters or {})
    header = "\n".join(f".param {name} = {value}" for name, value in values.items() if value is not None)
    body = DECK.read_text().split("\n", 1)[1]
    deck = tmp_path / "cf.sp"
    deck.write_text(f"cf bench on a stand-in cell\n{header}\n.include {CASES / cell}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    log = result.stdout + result.stderr
    return result.returncode, log, dict(FIGURE.findall(log))


def measured(tmp_path, plates, corner=NOMINAL):
    code, log, figures = run(tmp_path, plates, corner)
    assert code == 0 and "error_pct" in figures, log
    return float(figures["error_pct"])


def scaled(factors, corner=NOMINAL):
    exact = law(corner)
    return {plate: value * factors.get(plate, 1.0) for plate, value in exact.items()}


def test_units_follow_schematic():
    side, units = deck_geometry()
    assert units == {"main": 16, "b0": 1, "b1": 2, "b2": 4}
    nets = {"main": "OUT", "b0": "B0", "b1": "B1", "b2": "B2"}
    instances = re.findall(r"^X\w+ IN (\w+) sky130_fd_pr__cap_mim_m3_1 (.*)$", SCHEMATIC.read_text(), re.M)
    assert len(instances) == sum(units.values())
    for plate, count in units.items():
        assert sum(net == nets[plate] for net, _ in instances) == count
    for _, size in instances:
        assert size.split() == [f"w={side}", f"l={side}"]


@pytest.mark.parametrize("corner", [NOMINAL, HIGH])
def test_plates_at_the_law_read_zero(tmp_path, corner):
    assert measured(tmp_path, scaled({}, corner), corner) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("factor", [1.05, 0.95])
def test_main_plate_off_by_five_percent_reads_five(tmp_path, factor):
    # Code 0 is the main plate alone, so it carries the whole 5 %.
    assert measured(tmp_path, scaled({"main": factor})) == pytest.approx(5.0, abs=1e-3)


def test_law_follows_the_corner(tmp_path):
    # Plates right for the cap-high corner, judged at nominal
    plates = scaled({}, HIGH)
    assert measured(tmp_path, plates) == pytest.approx(worst_error(plates)[0], rel=1e-4)
    assert measured(tmp_path, plates) > 10


@pytest.mark.parametrize("factors, code", [
    ({"b0": 1.4, "b2": 1.02}, 1),
    ({"b0": 1.02, "b2": 1.4}, 4),
    ({"main": 0.99, "b0": 1.1, "b1": 1.1, "b2": 1.1}, 7),
])
def test_worst_code_is_picked(tmp_path, factors, code):
    plates = scaled(factors)
    expected, worst_code = worst_error(plates)
    assert worst_code == code
    assert measured(tmp_path, plates) == pytest.approx(expected, rel=1e-4)


def test_error_pct_is_the_only_figure(tmp_path):
    _, log, figures = run(tmp_path, scaled({"b1": 1.1}))
    assert list(figures) == ["error_pct"]
    assert len(re.findall(r"^code \d", log, re.M)) == 8


def test_missing_plate_fails(tmp_path):
    code, _, figures = run(tmp_path, scaled({}), cell="missing_plate.spice")
    assert code != 0 and "error_pct" not in figures


def test_missing_parameter_fails(tmp_path):
    code, _, figures = run(tmp_path, scaled({}), parameters={"sw_cap_mim_dw": None})
    assert code != 0 and "error_pct" not in figures


@pytest.mark.parametrize("area", [0, -2e-15])
def test_garbled_parameter_fails(tmp_path, area):
    code, _, figures = run(tmp_path, scaled({}), corner=(area, NOMINAL[1]))
    assert code != 0 and "error_pct" not in figures


def test_plate_on_the_wrong_side_fails(tmp_path):
    # A negative value stands for a current of the wrong sign on one plate
    code, _, figures = run(tmp_path, scaled({"b2": -1.0}))
    assert code != 0 and "error_pct" not in figures
