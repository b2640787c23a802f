"""wrdata tables for the post steps' tests, written as ngspice 45 writes them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)


def write_table(path, scale_name, scale, vectors):
    """A table with wr_singlescale and wr_vecnames set; a complex vector fills two columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(bench, folder):
    """Run a bench's post script on a folder; returns the finished process and the figures it printed."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done, dict(FIGURE.findall(done.stdout + done.stderr))


def figure(done, found, name):
    assert done.returncode == 0 and name in found, done.stdout + done.stderr
    return float(found[name])


def refused(done, found):
    return done.returncode != 0 and not found


def replace_line(path, number, text):
    lines = Path(path).read_text().splitlines()
    lines[number - 1] = text
    Path(path).write_text("\n".join(lines) + "\n")
