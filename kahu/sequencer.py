"""Logic benches of the test sequencer: the reset test in Icarus, and the self-checking run around the model."""

import contextlib
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = (ROOT / "rtl" / "kahu_seq.sv",)
RESET_BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
RESET_TOP = "sequencer_reset_tb"

# A run at the product defaults takes about a second.
TIMEOUT = 300

COUNT = re.compile(r"reset test: (\d+) unknown output bits in (\d+) clocks")
COUNT_START = "reset test: "
COUNT_WORDS = "unknown output bits"


class SequencerError(RuntimeError):
    """A logic bench that could not be compiled, run or read."""


@contextlib.contextmanager
def work_folder():
    """$SIGNOFF_DIR under signoff, else a temporary folder."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        yield folder
    else:
        with tempfile.TemporaryDirectory(prefix="kahu_sequencer_") as name:
            yield Path(name)


def _run(command, log, what):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SequencerError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SequencerError(f"{what}: no end after {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SequencerError(f"{what} failed with exit code {result.returncode}, see {log}")
    return text


def simulate(folder, top, sources):
    """Compile the sources with iverilog and run them in vvp. Returns the output of the run."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    _run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources], folder / f"{top}_compile.log",
         f"compiling {top}")
    return _run(["vvp", "-n", image], folder / f"{top}.log", f"running {top}")


def read_count(text):
    """The count of unknown output bits from the reset test's output."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if not (line.startswith(COUNT_START) and COUNT_WORDS in line):
            continue
        match = COUNT.fullmatch(line)
        if not match:
            raise SequencerError(f"the reset test printed a count line that cannot be read: {line[:80]!r}")
        counts.append(match)
    if not counts:
        raise SequencerError("the reset test printed no count")
    if len(counts) > 1:
        raise SequencerError(f"the reset test printed {len(counts)} counts, not one")
    if int(counts[0][2]) == 0:
        raise SequencerError("the reset test ran no clock")
    return int(counts[0][1])


def reset_test(folder, rtl=RTL):
    """Unknown output bits of the sequencer through reset and a whole sequence."""
    return read_count(simulate(folder, RESET_TOP, [*rtl, RESET_BENCH]))


def self_check(folder):
    """Failures of the d_cosim run at the product defaults around the model, fitted at this run's corner."""
    from kahu import cosim, model, spice

    try:
        _, header, netlist, supply = spice.run_environment("SIGNOFF_VDD")
    except spice.SpiceError as error:
        raise SequencerError(str(error)) from None
    try:
        parameters = model.fit_parameters(folder, header, netlist)
        failures, steps = cosim.run(folder, header, parameters, float(supply))
    except model.ModelError as error:
        raise SequencerError(f"the run around the model failed: {error}") from None
    lines = [f"model Cf {1e15 * (parameters['cmain'] + parameters['ctrim2']):.2f} fF at code 4, "
             f"unit {1e15 * parameters['cunit']:.3f} fF"]
    lines += [f"code {code} read step {1e3 * step:.3f} mV" for code, step in steps]
    lines += [f"failure: {failure}" for failure in failures]
    return len(failures), lines


def main(rtl=RTL, with_model=True):
    with work_folder() as folder:
        count = reset_test(folder, rtl)
        if with_model:
            failures, lines = self_check(folder)
            for line in lines:
                print(f"sequencer: {line}")
            print(f"failures = {failures}")
    print(f"unknown_outputs = {count}")
    return count


def cli(rtl=RTL):
    try:
        main(rtl)
    except SequencerError as error:
        print(f"sequencer: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
