"""Tests of the reads behind the whole bench: injection error per code, worst code and exit step."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kahu import whole  # noqa: E402

CASES = ROOT / "tests" / "cases" / "whole"
POST = ROOT / "benches" / "whole_post.py"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(case)


# Copies of the case

def read_case():
    lines = (CASES / "vectors.txt").read_text().splitlines()
    return lines[0].split(), np.array([[float(field) for field in line.split()] for line in lines[1:]])


def format_table(names, table):
    lines = [" " + "".join(f"{name:<23}" for name in names)]
    lines += [" " + "  ".join(f"{value:.15e}" for value in row) + " " for row in table]
    return lines


def column(names, name):
    return names.index(name)


def with_times(names, table, times):
    """The table with rows added at the given times, every column interpolated."""
    merged = np.union1d(table[:, 0], times)
    return np.column_stack([merged] + [np.interp(merged, table[:, 0], table[:, index])
                                        for index in range(1, len(names))])


def set_between(names, table, name, start, end, value):
    rows = (table[:, 0] >= start) & (table[:, 0] <= end)
    assert rows.any()
    table[rows, column(names, name)] = value
    return table


def add_strobe(names, table, name, start, width=case.TCLK):
    times = [start, start + case.EDGE_TIME, start + width, start + width + case.EDGE_TIME]
    table = with_times(names, table, times)
    return set_between(names, table, name, start + case.EDGE_TIME, start + width, 1.0)


def remove_strobe(names, table, name, start, width=case.TCLK):
    return set_between(names, table, name, start - 1e-9, start + width + 1e-9, 0.0)


def run_folder(tmp_path, table_edit=None, lines_edit=None, schedule_edit=None):
    """A run folder as the deck leaves it, from the case with optional edits."""
    names, table = read_case()
    if table_edit:
        table = table_edit(names, table)
    lines = format_table(names, table)
    if lines_edit:
        lines = lines_edit(lines)
    schedule = (CASES / "schedule.txt").read_text().splitlines()
    if schedule_edit:
        schedule = schedule_edit(schedule)
    if lines is not None:
        (tmp_path / "whole_vectors.txt").write_text("".join(line + "\n" for line in lines))
    if schedule is not None:
        (tmp_path / "whole_schedule.txt").write_text("".join(line + "\n" for line in schedule))
    return tmp_path


def read_folder(folder):
    schedule = whole.read_schedule(folder / "whole_schedule.txt")
    vectors = whole.read_vectors(folder / "whole_vectors.txt")
    return whole.read_codes(vectors, schedule), whole.read_exit(vectors)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment,
                            cwd=ROOT, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = match[2]
    return result, figures


# Case files

def test_case_files_match_their_generator(tmp_path):
    case.write_vectors(tmp_path / "vectors.txt")
    case.write_schedule(tmp_path / "schedule.txt")
    for name in ("vectors.txt", "schedule.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


# Known answers

def test_steps_and_errors_of_every_code(tmp_path):
    reads, _ = read_folder(run_folder(tmp_path))
    assert [read.code for read in reads] == list(range(1, 8))
    for read, sensor_mv, error in zip(reads, case.SENSOR_MV, case.ERROR_PCT):
        assert read.sensor_step * 1e3 == pytest.approx(sensor_mv, abs=1e-9)
        assert read.inject_step * 1e3 == pytest.approx(sensor_mv * (1 + error / 100), abs=1e-9)
        assert read.error_pct == pytest.approx(error, abs=1e-9)


def test_worst_code_is_the_largest_in_magnitude(tmp_path):
    reads, _ = read_folder(run_folder(tmp_path))
    worst = whole.worst_code(reads)
    assert worst.code == 5
    assert worst.error_pct == pytest.approx(-2.5, abs=1e-9)


def test_exit_read(tmp_path):
    _, exit_read = read_folder(run_folder(tmp_path))
    assert exit_read.start_time == pytest.approx(case.TSTART - case.TCLK / 4 + case.EDGE_TIME / 2, abs=1e-15)
    assert exit_read.done_time == pytest.approx(case.TDONE + case.EDGE_TIME / 2, abs=1e-15)
    assert exit_read.baseline == pytest.approx(case.BASELINE, abs=1e-12)
    assert exit_read.step == pytest.approx(case.EXIT_STEP, abs=1e-12)


def test_exit_below_the_baseline_keeps_its_sign(tmp_path):
    def lower(names, table):
        return set_between(names, table, "v(out)", case.TDONE + 4.8e-6, case.TDONE + 5.2e-6,
                           case.BASELINE - case.EXIT_STEP)

    folder = run_folder(tmp_path, table_edit=lower)
    _, exit_read = read_folder(folder)
    assert exit_read.step == pytest.approx(-case.EXIT_STEP, abs=1e-12)
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert float(figures["exit_step_mv"]) == pytest.approx(3.2, abs=1e-9)


def test_post_prints_both_figures(tmp_path):
    result, figures = run_post(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"error_pct", "exit_step_mv"}
    assert float(figures["error_pct"]) == pytest.approx(2.5, abs=1e-9)
    assert float(figures["exit_step_mv"]) == pytest.approx(3.2, abs=1e-9)


# Worst pick

def code_read(code, error_pct, sensor=0.1):
    return whole.CodeRead(code, sensor * (1 + error_pct / 100), sensor)


@pytest.mark.parametrize("errors, worst", [
    ((1.0, -2.0), 2),
    ((-2.0, 1.0), 1),
    ((2.0, -1.0), 1),
    ((-1.0, 2.0), 2),
])
def test_worst_pick_in_both_orders(errors, worst):
    reads = [code_read(code, error) for code, error in enumerate(errors, start=1)]
    assert whole.worst_code(reads).code == worst


def test_worst_of_no_codes_fails():
    with pytest.raises(whole.WholeError):
        whole.worst_code([])


# Missing and garbled inputs

def edge(code):
    return case.edge(code)


def drop_file(name):
    def edit(lines):
        return None
    return {"vectors": ("lines_edit", edit), "schedule": ("schedule_edit", edit)}[name]


def replace_field(row, index, text):
    def edit(lines):
        fields = lines[row].split()
        fields[index] = text
        lines[row] = " " + "  ".join(fields)
        return lines
    return edit


BAD = {
    "missing_vectors": (drop_file("vectors"), "does not exist"),
    "missing_schedule": (drop_file("schedule"), "does not exist"),
    "empty_vectors": (("lines_edit", lambda lines: []), "is empty"),
    "no_header": (("lines_edit", lambda lines: lines[1:]), "header"),
    "no_done_column": (("lines_edit", lambda lines: [lines[0].replace("v(done)", "v(dome)")] + lines[1:]),
                       "no column v(done)"),
    "nan_in_atb": (("lines_edit", replace_field(100, 1, "nan")), "not finite"),
    "text_in_out": (("lines_edit", replace_field(100, 2, "0.3V")), "not a number"),
    "short_row": (("lines_edit", lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:]),
                  "columns"),
    "time_backwards": (("lines_edit", lambda lines: lines[:60] + [lines[61], lines[60]] + lines[62:]),
                       "not increasing"),
    "missing_strobe": (("table_edit", lambda names, table: remove_strobe(
        names, table, "v(sample)", edge(4) + case.PEAK * case.TCLK)), "13 sample strobes"),
    "extra_strobe": (("table_edit", lambda names, table: add_strobe(
        names, table, "v(sample)", edge(3) + 10e-6)), "15 sample strobes"),
    "late_strobe": (("table_edit", lambda names, table: add_strobe(
        names, remove_strobe(names, table, "v(sample)", edge(2) - case.TCLK), "v(sample)",
        edge(2) - case.TCLK + 40e-9)), "code 2: sample strobes"),
    "flat_sensor": (("table_edit", lambda names, table: set_between(
        names, table, "v(atb)", edge(6) + case.TSENSOR + 1e-9, edge(6) + case.TSENSOR + 1.005e-6,
        0.301 + 0.0003 * 6)), "code 6: no sensor step"),
    "done_never_rises": (("table_edit", lambda names, table: set_between(
        names, table, "v(done)", 2e-9, case.TSTOP, 0.0)), "done rises 0 times"),
    "done_before_start": (("table_edit", lambda names, table: set_between(
        names, table, "v(done)", 10e-6, case.TSTOP, 1.0)), "before start"),
    "start_twice": (("table_edit", lambda names, table: add_strobe(
        names, table, "v(start_seen)", 100e-6)), "start rises 2 times"),
    "run_too_short": (("table_edit", lambda names, table: table[table[:, 0] <= 447e-6]), "no point at"),
    "schedule_without_tsensor": (("schedule_edit", lambda lines: [line for line in lines
                                                                 if not line.startswith("tsensor")]),
                                 "lacks tsensor"),
    "schedule_text": (("schedule_edit", lambda lines: ["tclk = fast"] + lines[1:]), "not a number"),
    "schedule_nan": (("schedule_edit", lambda lines: lines[:3] + ["peak = nan"] + lines[4:]), "not finite"),
    "schedule_without_equals": (("schedule_edit", lambda lines: ["tclk 1e-07"] + lines[1:]), "name = value"),
}


@pytest.mark.parametrize("name", list(BAD))
def test_bad_input_fails_with_no_figure(tmp_path, name):
    (key, edit), reason = BAD[name]
    folder = run_folder(tmp_path, **{key: edit})
    with pytest.raises(whole.WholeError, match=re.escape(reason)):
        read_folder(folder)

    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr


def test_post_without_its_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment,
                            cwd=tmp_path, timeout=60)
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
