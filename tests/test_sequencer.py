"""Tests of the sequencer's reset test and its runner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kahu import sequencer  # noqa: E402

RTL = ROOT / "rtl" / "kahu_seq.sv"
FAULT = ROOT / "tests" / "faults" / "sequencer_last_pulse.patch"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def edited_rtl(tmp_path, old, new):
    """A copy of the sequencer with one line changed."""
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the sequencer exactly once"
    path = tmp_path / "rtl" / "kahu_seq.sv"
    path.parent.mkdir()
    path.write_text(text.replace(old, new))
    return path


def figures(text):
    return [match.groups() for match in map(FIGURE.match, text.splitlines()) if match]


# Count line

@pytest.mark.parametrize("count", [0, 3, 120])
def test_count_is_read(count):
    text = (f"reset test: outputs 00x000000 at clock 10\n"
            f"reset test: {count} unknown output bits in 53239 clocks\n"
            "sequencer_reset_tb.sv:110: $finish called at 1064780000 (1ps)\n")
    assert sequencer.read_count(text) == count


@pytest.mark.parametrize("text", [
    "",
    "reset test: no sequence finished in 106000 clocks\n",
    "reset test: outputs 00x000000 at clock 10\n",
])
def test_missing_count_fails(text):
    with pytest.raises(sequencer.SequencerError, match="no count"):
        sequencer.read_count(text)


@pytest.mark.parametrize("line", [
    "reset test: three unknown output bits in 53239 clocks",
    "reset test: 3 unknown output bits in clocks",
    "reset test: -1 unknown output bits in 53239 clocks",
    "reset test: 3 unknown output bits in 53239 clocks, more",
    "reset test: x unknown output bits in 53239 clocks",
])
def test_garbled_count_fails(line):
    with pytest.raises(sequencer.SequencerError, match="cannot be read"):
        sequencer.read_count(line + "\n")


def test_two_counts_fail():
    line = "reset test: 0 unknown output bits in 53239 clocks\n"
    with pytest.raises(sequencer.SequencerError, match="2 counts"):
        sequencer.read_count(line * 2)


def test_count_without_clocks_fails():
    with pytest.raises(sequencer.SequencerError, match="no clock"):
        sequencer.read_count("reset test: 0 unknown output bits in 0 clocks\n")


# Runs in Icarus

def test_product_rtl_has_no_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer.main(with_model=False) == 0
    assert figures(capsys.readouterr().out) == [("unknown_outputs", "0")]
    assert (tmp_path / f"{sequencer.RESET_TOP}.log").is_file()


def test_command_without_a_sign_off_run_prints_no_figure(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "kahu.sequencer"], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=600)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_unreset_output_is_counted(tmp_path):
    rtl = edited_rtl(tmp_path, "\n            amp_reset <= 1'b0;\n", "\n")
    assert sequencer.reset_test(tmp_path, [rtl]) > 0


def test_failed_compile_fails(tmp_path, capsys):
    rtl = edited_rtl(tmp_path, "    state_t                state;\n", "    state_t                state\n")
    with pytest.raises(sequencer.SequencerError, match="compiling"):
        sequencer.reset_test(tmp_path, [rtl])

    assert sequencer.cli([rtl]) != 0
    assert figures(capsys.readouterr().out) == []


def test_unfinished_sequence_fails(tmp_path, capsys):
    rtl = edited_rtl(tmp_path, "                        done  <= 1'b1;\n", "                        done  <= 1'b0;\n")
    with pytest.raises(sequencer.SequencerError, match="running"):
        sequencer.reset_test(tmp_path, [rtl])

    assert sequencer.cli([rtl]) != 0
    assert figures(capsys.readouterr().out) == []


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sequencer.SequencerError, match="not installed"):
        sequencer.reset_test(tmp_path)


# Planted fault

def test_last_pulse_fault_applies_and_compiles(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    assert (tmp_path / "rtl" / "kahu_seq.sv").read_text() != RTL.read_text()
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kahu_seq", "-o", str(tmp_path / "seq.vvp"),
                    str(tmp_path / "rtl" / "kahu_seq.sv")], check=True, capture_output=True, timeout=60)
