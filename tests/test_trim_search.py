"""The trim search that pulse, linearity and loop run in ngspice before they measure."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["pulse.sp", "linearity.sp", "loop.sp"]
START = "let cf4 = "
END = 'echo "calibration: trim code $code"'


def search_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    start = text.find(START)
    end = text.find(END)
    if start < 0 or end < 0:
        raise ValueError(f"{deck}: no trim search found")
    return text[start:end + len(END)]


def run_search(tmp_path, base, peak, supply=1.8):
    deck = tmp_path / "search.sp"
    deck.write_text(f"""trim search on its own
VDRIVETRIM0 t0 0 0
VDRIVETRIM1 t1 0 0
VDRIVETRIM2 t2 0 0
R0 t0 0 1k
R1 t1 0 1k
R2 t2 0 1k
.control
op
set supply = {supply}
let base4 = {base}
let peak4 = {peak}
{search_block("pulse.sp")}
op
echo "levels $&v(t0) $&v(t1) $&v(t2)"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    log = result.stdout + result.stderr
    code = re.search(r"calibration: trim code (\S+)", log)
    levels = re.search(r"levels (\S+) (\S+) (\S+)", log)
    if result.returncode != 0 or not code or not levels or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(log)
    return int(float(code[1])), [float(level) for level in levels.groups()]


def peak_for(cf):
    return 0.3 + 30e-15 / cf


def test_decks_share_one_search():
    blocks = {deck: search_block(deck) for deck in DECKS}
    assert len(set(blocks.values())) == 1, "the trim search differs between decks"


def test_missing_search_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "pulse.sp").write_text("* a deck with no trim search\n.end\n")
    with pytest.raises(ValueError):
        search_block("pulse.sp")


@pytest.mark.parametrize("cf, code", [
    (200e-15, 4),
    (210e-15, 3),
    (190e-15, 5),
    (206e-15, 3),
    (194e-15, 5),
    (231e-15, 1),
    (169e-15, 7),
])
def test_nearest_code(tmp_path, cf, code):
    assert run_search(tmp_path, 0.3, peak_for(cf))[0] == code


@pytest.mark.parametrize("cf, code", [
    # cap low: an 8.8 fF step, where a fixed 10 fF step would pick code 6
    (176e-15, 7),
    # cap high: a 12 fF step, where a fixed 10 fF step would pick code 0
    (240e-15, 1),
    # 5.5 and 1.7 steps away, where a fixed step gives 5.4 and 1.4
    (186e-15, 6),
    (226e-15, 2),
])
def test_step_scales_with_the_measured_capacitance(tmp_path, cf, code):
    assert run_search(tmp_path, 0.3, peak_for(cf))[0] == code


@pytest.mark.parametrize("cf, code", [(260e-15, 0), (120e-15, 7)])
def test_code_clamped_to_range(tmp_path, cf, code):
    assert run_search(tmp_path, 0.3, peak_for(cf))[0] == code


@pytest.mark.parametrize("cf, bits", [
    (190e-15, (1, 0, 1)),
    (220e-15, (0, 1, 0)),
    (230e-15, (1, 0, 0)),
    (200e-15, (0, 0, 1)),
])
def test_drive_levels_carry_inverse_bits(tmp_path, cf, bits):
    # Pins sit behind an inverter, so a set bit drives its source low.
    levels = run_search(tmp_path, 0.3, peak_for(cf), supply=1.8)[1]
    assert levels == pytest.approx([1.8 * (1 - bit) for bit in bits], abs=1e-9)


def test_flat_calibration_step_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_search(tmp_path, 0.3, 0.3)
