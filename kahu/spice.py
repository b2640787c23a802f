"""ngspice in batch mode, refusing any run that reports an error."""

import os
import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run that could not start, did not end in time, or reported an error."""


def batch(deck, log, timeout):
    """Run a deck in its own folder with its output in log, and return that output."""
    deck, log = Path(deck), Path(log)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran for more than {timeout} s") from None
    except OSError as error:
        raise SpiceError(f"ngspice cannot be started: {error}") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        first = f", first error {errors[0][:120]!r}" if errors else ""
        raise SpiceError(f"ngspice failed with exit {done.returncode}{first}, see {log}")
    return text


def run_environment(*extra):
    """The run folder, header and netlist that signoff gives a command bench, and any further variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + extra
    values = [os.environ.get(name) for name in names]
    if not all(values):
        raise SpiceError(f"{', '.join(names)} must be set (run under signoff)")
    return values
