"""Routing and DRC violations, and worst slack at each corner, of kahu_seq through the stock OpenROAD flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "kahu_seq.sdc"
SLACK_SCRIPT = FLOW_DIR / "corner_slack.tcl"
WORK_HOME = ROOT / "build" / "flow"

CORES = 2
CORNERS = ("slow", "fast")
FLOW_TIMEOUT = 540
STA_TIMEOUT = 120
STOP_GRACE = 30

# Flow outputs
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
FINAL_DRC = "6_drc_count.rpt"
ROUTE_VIOLATIONS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
AREAS = {
    "die": "finish__design__die__area",
    "core": "finish__design__core__area",
    "standard cells": "finish__design__instance__area__stdcell",
}
UTILISATION = "finish__design__instance__utilization"
FLOW_SLACK = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
FLOW_VARIABLES = ("CORNERS", "LOG_DIR", "REPORTS_DIR", "RESULTS_DIR") + tuple(
    f"{corner.upper()}_LIB_FILES" for corner in CORNERS)

# Own timing
SLACK_CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\w+)\s+(\S+)$")
# OpenSTA gives 1e30 when no path is timed, and no real path comes near
# a thousand nanoseconds on a 20 ns clock.
LARGEST_SLACK_NS = 1e3

# Make's own variables from a calling make would steer the flow's make.
MAKE_STATE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES")


class FlowError(RuntimeError):
    """A flow run, report or metric from which no figure can be given."""


# Reading reports and metrics

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"metric file {path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"metric file {path} is not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"metric file {path} holds no table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing from {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} in {path} is not a finite number")
    return value


def count(value, name, path):
    if value < 0 or value != int(value):
        raise FlowError(f"{name} in {path} is not a count")
    return int(value)


def read_count(path):
    """A report that holds one whole number, such as the final DRC count."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    words = path.read_text().split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"report {path} does not hold exactly one count")
    return int(words[0])


def read_slack(path):
    """Worst setup and hold slack in ns from the corner script's report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"slack report {path} is missing")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match.group(1) not in SLACK_CHECKS or match.group(1) in slack:
            raise FlowError(f"line {number} of {path} is not one new setup or hold slack")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"line {number} of {path} has no number") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{match.group(1)} slack in {path} is not from a timed path")
        slack[match.group(1)] = value
    missing = [check for check in SLACK_CHECKS if check not in slack]
    if missing:
        raise FlowError(f"{' and '.join(missing)} slack missing from {path}")
    return slack


def read_variables(text, names):
    """Values that the flow's print-NAME targets printed, one 'NAME: value' line each."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow did not print {', '.join(missing)}")
    return values


# Figures

def violations(log_dir, report_dir):
    route_path = Path(log_dir) / ROUTE_METRICS
    route = read_metrics(route_path)
    total = sum(count(metric(route, key, route_path), key, route_path) for key in ROUTE_VIOLATIONS)
    return total + read_count(Path(report_dir) / FINAL_DRC)


def worst_slack(slack):
    return min(slack[check] for check in SLACK_CHECKS)


def collect(log_dir, report_dir, slack_dir):
    """The three figures, and the per-corner slack behind them."""
    slack = {corner: read_slack(Path(slack_dir) / f"slack_{corner}.rpt") for corner in CORNERS}
    figures = {"violations": violations(log_dir, report_dir)}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = worst_slack(slack[corner])
    return figures, slack


def summary(log_dir, slack):
    """Lines on area, utilisation and slack, free of 'name = value'."""
    path = Path(log_dir) / FINAL_METRICS
    final = read_metrics(path)
    areas = ", ".join(f"{name} {metric(final, key, path):.0f} um2" for name, key in AREAS.items())
    lines = [f"area: {areas}, utilisation {100 * metric(final, UTILISATION, path):.1f} %"]
    for corner in CORNERS:
        lines.append(f"{corner} corner: setup {slack[corner]['setup']:.4f} ns, hold {slack[corner]['hold']:.4f} ns")
    flow_slack = ", ".join(f"{check} {metric(final, key, path):.4f} ns" for check, key in FLOW_SLACK.items())
    lines.append(f"the flow's own worst over both corners: {flow_slack}")
    return lines


def figure_lines(figures):
    return [f"violations = {figures['violations']}"] + [
        f"slack_{corner}_ns = {figures[f'slack_{corner}_ns']:.4f}" for corner in CORNERS]


# Running the flow

def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} does not name a folder")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME has no Makefile")
    return {name: value for name, value in os.environ.items() if name not in MAKE_STATE}


def run_logged(step, command, log, env, cwd, timeout):
    """Runs a command with its output in a log, so that none of it reaches the figures."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        try:
            code = process.wait(timeout)
        except subprocess.TimeoutExpired:
            # Stop make with SIGTERM, which it passes on to its running recipes.
            # SIGKILL would leave them running.
            process.terminate()
            try:
                process.wait(STOP_GRACE)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
            raise FlowError(f"{step} ran past {timeout} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{step} failed with exit {code}, see {log}")


def corner_slack(corner, variables, slack_dir, env):
    report = slack_dir / f"slack_{corner}.rpt"
    results = Path(variables["RESULTS_DIR"])
    env = dict(env, STA_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"], STA_ODB=str(results / "6_final.odb"),
               STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(SDC), STA_REPORT=str(report))
    for name in ("STA_ODB", "STA_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"the flow left no {env[name]}")
    command = ["openroad", "-no_init", "-exit", str(SLACK_SCRIPT)]
    run_logged(f"timing at the {corner} corner", command, slack_dir / f"slack_{corner}.log", env, slack_dir, STA_TIMEOUT)


def run():
    env = environment()
    flow_home = Path(env["FLOW_HOME"])

    # Fresh work folder, so that no earlier report is read
    if WORK_HOME.exists():
        shutil.rmtree(WORK_HOME)
    WORK_HOME.mkdir(parents=True)
    make = ["make", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK_HOME}", f"NUM_CORES={CORES}"]

    run_logged("the flow", make, WORK_HOME / "flow.log", env, flow_home, FLOW_TIMEOUT)
    run_logged("the flow's DRC", make + ["drc"], WORK_HOME / "drc.log", env, flow_home, FLOW_TIMEOUT)

    printed = subprocess.run(make + [f"print-{name}" for name in FLOW_VARIABLES], cwd=flow_home, env=env,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=STA_TIMEOUT)
    if printed.returncode != 0:
        raise FlowError(f"the flow's print targets failed with exit {printed.returncode}")
    variables = read_variables(printed.stdout, FLOW_VARIABLES)
    if tuple(variables["CORNERS"].split()) != CORNERS:
        raise FlowError(f"the flow's corners are {variables['CORNERS']}, not {' '.join(CORNERS)}")

    slack_dir = WORK_HOME / "slack"
    slack_dir.mkdir()
    for corner in CORNERS:
        corner_slack(corner, variables, slack_dir, env)

    figures, slack = collect(variables["LOG_DIR"], variables["REPORTS_DIR"], slack_dir)
    return figures, summary(variables["LOG_DIR"], slack)


def main():
    try:
        figures, lines = run()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: no figures, {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"flow: {line}")
    for line in figure_lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
