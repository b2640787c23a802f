"""The feedback bench's current read, run in plain ngspice on stand-ins for the drawn cell."""

import re
import subprocess

import pytest

from tables import ROOT

DECK = ROOT / "benches" / "feedback.sp"
CASES = ROOT / "tests" / "cases" / "feedback"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def run(tmp_path, cell="share_cell.spice", share=0.1, replica="50Meg"):
    """Run the deck on a stand-in cell; returns the exit code, the log and the printed figures."""
    body = DECK.read_text().split("\n", 1)[1]
    deck = tmp_path / "feedback.sp"
    deck.write_text(f"feedback bench on a stand-in cell\n.param vdd=1.8 share={share} replica={replica}\n"
                    f".include {CASES / cell}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    log = done.stdout + done.stderr
    return done.returncode, log, dict(FIGURE.findall(log))


@pytest.mark.parametrize("share, current", [(0.1, 1.0), (0.2, 2.0), (1.0, 10.0), (0.0965, 0.965)])
def test_current_from_out_to_in_is_read(tmp_path, share, current):
    code, log, figures = run(tmp_path, share=share)
    assert code == 0, log
    assert list(figures) == ["isat_na"]
    assert float(figures["isat_na"]) == pytest.approx(current, rel=1e-6)
    assert "replica gate at 0.8 V" in log


def test_current_the_wrong_way_prints_no_figure(tmp_path):
    code, log, figures = run(tmp_path, share=-0.1)
    assert code != 0 and not figures
    assert "Error: no operating point with the replica biased" in log


@pytest.mark.parametrize("cell", ["grounded_replica.spice", "open_replica.spice"])
def test_replica_not_biased_prints_no_figure(tmp_path, cell):
    code, log, figures = run(tmp_path, cell=cell)
    assert code != 0 and not figures


def test_missing_cell_prints_no_figure(tmp_path):
    code, log, figures = run(tmp_path, cell="absent.spice")
    assert code != 0 and not figures
