"""Tests of the saturation-margin measurement behind the headroom bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kahu import headroom  # noqa: E402

CASES = ROOT / "tests" / "cases" / "headroom"
PROBE_BLOCKS = ("probe_block",)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def probe_devices():
    texts = [(CASES / "netlist.spice").read_text(), (CASES / "probe.spice").read_text()]
    definitions, top = headroom.read_spice(texts)
    return headroom.find_devices(definitions, top, PROBE_BLOCKS)


def canned(tmp_path, **edits):
    """Copies of the canned tables as {state: path}, each optionally passed through an edit of its lines."""
    paths = {}
    for state in headroom.STATES:
        lines = (CASES / f"{state}.txt").read_text().splitlines()
        if state in edits:
            lines = edits[state](lines)
        path = tmp_path / f"{state}.txt"
        path.write_text("\n".join(lines) + ("\n" if lines else ""))
        paths[state] = path
    return paths


def canned_states(devices):
    idle, idle_out = headroom.idle_state(headroom.read_table(CASES / "idle.txt"), devices)
    peak = headroom.peak_state(headroom.read_table(CASES / "peak.txt"), devices, idle_out)[0]
    leak = headroom.peak_state(headroom.read_table(CASES / "leak.txt"), devices, idle_out)[0]
    reset = headroom.idle_state(headroom.read_table(CASES / "reset.txt"), devices, "reset")[0]
    return {"idle": idle, "peak": peak, "leak": leak, "reset": reset}


def reading(margin_mv, current=1e-5):
    return headroom.Reading(vds=0.5, vdsat=0.5 - margin_mv * 1e-3, current=current)


def device(path, drain="d", gate="g", source="s"):
    return headroom.Device(path, "sky130_fd_pr__nfet_01v8", f"{path}.{drain}", f"{path}.{gate}", f"{path}.{source}")


# Known answer from canned tables

def test_canned_tables_give_the_load_at_the_peak_with_leakage(tmp_path):
    worst, lines = headroom.judge(probe_devices(), canned(tmp_path), trim_code=5)
    assert worst.margin_mv == pytest.approx(70.0, abs=1e-6)
    assert (worst.device.path, worst.state) == ("xprobe.xload", "leak")
    assert lines[-1].startswith("worst device xprobe.xload at the 60 fC peak at the trimmed code with 300 pA")
    assert "with 300 pA of leakage at trim code 5, OUT peaks at 0.9500 V, 350.0 mV above idle, at 1.600 us" in lines
    assert "with RST high, OUT sits at 0.6020 V" in lines


@pytest.mark.parametrize("path, margins", [
    ("xprobe.xsink", {"idle": 250, "peak": 90, "leak": 140, "reset": 200}),
    ("xprobe.xload", {"idle": 120, "peak": 310, "leak": 70, "reset": 100}),
])
def test_margin_is_vds_less_vdsat_in_magnitude(path, margins):
    states = canned_states(probe_devices())
    assert {state: readings[path].margin * 1e3 for state, readings in states.items()} == pytest.approx(margins, abs=1e-6)


def test_peaks_are_taken_after_the_pulse():
    devices = probe_devices()
    idle, idle_out = headroom.idle_state(headroom.read_table(CASES / "idle.txt"), devices)
    _, time, step, top = headroom.peak_state(headroom.read_table(CASES / "peak.txt"), devices, idle_out)
    assert (time, step, top) == pytest.approx((1.5e-6, 0.3, 0.9))
    _, time, step, top = headroom.peak_state(headroom.read_table(CASES / "leak.txt"), devices, idle_out)
    assert (time, step, top) == pytest.approx((1.6e-6, 0.35, 0.95))


@pytest.mark.parametrize("state, expected", [
    ("idle", ("xprobe.xload", 120)),
    ("peak", ("xprobe.xsink", 90)),
    ("leak", ("xprobe.xload", 70)),
    ("reset", ("xprobe.xload", 100)),
])
def test_least_margin_of_each_state_is_logged(tmp_path, state, expected):
    _, lines = headroom.judge(probe_devices(), canned(tmp_path))
    line = next(line for line in lines if line.startswith("least margin ") and headroom.PLACES[state] + "," in line)
    assert line.startswith(f"least margin {expected[0]} {headroom.PLACES[state]},")
    assert line.endswith(f"margin {expected[1]:.1f} mV")


def test_summary_lists_every_device_in_every_state(tmp_path):
    headroom.judge(probe_devices(), canned(tmp_path), tmp_path / "summary.csv")
    rows = (tmp_path / "summary.csv").read_text().splitlines()
    assert len(rows) == 1 + 4 * 4
    assert "xprobe.xcap,sky130_fd_pr__nfet_01v8,idle,0,0.05,0,-50.00,drain and source on one net" in rows
    assert "xprobe.xload,sky130_fd_pr__pfet_01v8_lvt,leak,-0.26,0.19,-6e-05,70.00," in rows
    assert "xprobe.xsink,sky130_fd_pr__nfet_01v8,reset,0.35,0.15,5e-05,200.00," in rows


# Worst device and state

FIRST, SECOND = device("xfirst"), device("xsecond")


def states_of(margins):
    """Readings of every state from {path: (idle, peak, leak, reset) margins in mV}."""
    return {state: {path: reading(values[index]) for path, values in margins.items()}
            for index, state in enumerate(headroom.STATES)}


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["first_listed", "second_listed"])
@pytest.mark.parametrize("margins, expected", [
    ({"xfirst": (60, 80, 90, 95), "xsecond": (70, 90, 85, 99)}, ("xfirst", "idle")),
    ({"xfirst": (80, 60, 90, 95), "xsecond": (70, 90, 85, 99)}, ("xfirst", "peak")),
    ({"xfirst": (80, 90, 95, 95), "xsecond": (70, 65, 85, 99)}, ("xsecond", "peak")),
    ({"xfirst": (80, 90, 95, 95), "xsecond": (-20, 70, 85, 99)}, ("xsecond", "idle")),
    ({"xfirst": (80, 90, 55, 95), "xsecond": (70, 65, 60, 99)}, ("xfirst", "leak")),
    ({"xfirst": (80, 90, 60, 95), "xsecond": (70, 65, 55, 99)}, ("xsecond", "leak")),
    ({"xfirst": (80, 90, 95, 40), "xsecond": (70, 65, 85, 45)}, ("xfirst", "reset")),
    ({"xfirst": (80, 90, 95, 45), "xsecond": (70, 65, 85, 40)}, ("xsecond", "reset")),
    ({"xfirst": (80, 90, 52, 51), "xsecond": (70, 65, 85, 99)}, ("xfirst", "reset")),
    ({"xfirst": (80, 90, 51, 52), "xsecond": (70, 65, 85, 99)}, ("xfirst", "leak")),
])
def test_worst_is_the_least_margin_over_devices_and_states(order, margins, expected):
    worst, counted, skipped = headroom.worst_of(list(order), states_of(margins))
    assert (worst.device.path, worst.state) == expected
    assert worst.margin_mv == pytest.approx(min(min(values) for values in margins.values()), abs=1e-9)
    assert len(counted) == 2 and not skipped


def test_device_off_in_normal_operation_is_not_judged_with_rst_high():
    sense = device("xsense")
    margins = {"xfirst": (80, 90, 85, 95), "xsense": (100, 100, 100, -40)}
    states = states_of(margins)
    for state in ("idle", "peak"):
        states[state]["xsense"] = reading(100, current=0.2e-9)
    worst, counted, skipped = headroom.worst_of([FIRST, sense], states)
    assert (worst.device.path, worst.state) == ("xfirst", "idle")
    assert skipped == [(sense, "under 1 nA idle and at the peak")]


# Which devices count

def test_capacitor_and_device_without_current_are_left_out(tmp_path):
    devices = probe_devices()
    _, counted, skipped = headroom.worst_of(devices, canned_states(devices))
    assert [item.path for item in counted] == ["xprobe.xsink", "xprobe.xload"]
    assert {item.path: reason for item, reason in skipped} == {
        "xprobe.xcap": "drain and source on one net",
        "xprobe.xoff": "under 1 nA idle and at the peak",
    }


@pytest.mark.parametrize("terminals, idle_current, peak_current, reason", [
    (("d", "g", "d"), 1e-5, 1e-5, "drain and source on one net"),
    (("d", "s", "s"), 1e-5, 1e-5, "gate on source"),
    (("d", "g", "s"), 0.4e-9, 0.6e-9, "under 1 nA idle and at the peak"),
    (("d", "g", "s"), -0.4e-9, -2e-9, None),
    (("d", "g", "s"), 10e-9, 10e-9, None),
    (("d", "d", "s"), 1e-5, 1e-5, None),
])
def test_rule_for_leaving_out(terminals, idle_current, peak_current, reason):
    candidate = device("xm", *terminals)
    assert headroom.left_out(candidate, reading(100, idle_current), reading(100, peak_current)) == reason


def test_triode_device_of_the_bias_is_left_out_by_name():
    top = device("xdut.xbias.xpct", "d", "g", "s")
    assert headroom.left_out(top, reading(-10, 1e-5), reading(-10, 1e-5)) == headroom.TRIODE_BY_DESIGN[top.path]
    other = device("xdut.xbias.xpcc", "d", "g", "s")
    assert headroom.left_out(other, reading(-10, 1e-5), reading(-10, 1e-5)) is None


def test_everything_left_out_is_refused():
    capacitor = device("xcap", "d", "g", "d")
    with pytest.raises(headroom.HeadroomError, match="no device is left"):
        headroom.worst_of([capacitor], {"idle": {"xcap": reading(100)}, "peak": {"xcap": reading(100)}})


# Devices found by structure

def test_extracted_cells_are_found_with_flattened_nets():
    text = (CASES / "extracted.spice").read_text()
    definitions, top = headroom.read_spice([text, "XDUT vdd 0 in out vbp kahu_stage2\nXOTHER vdd 0 probe_other\n"])
    devices = headroom.find_devices(definitions, top, ("kahu_stage2",))
    found = {item.path: (item.kind, item.drain, item.gate, item.source) for item in devices}
    assert found == {
        "xdut.x12": ("sky130_fd_pr__pfet_01v8", "xdut.a_n120_40#", "vbp", "vdd"),
        "xdut.x13": ("sky130_fd_pr__nfet_01v8_lvt", "out", "in", "0"),
        "xdut.x14": ("sky130_fd_pr__nfet_01v8", "0", "0", "0"),
        "xdut.x2.x0": ("sky130_fd_pr__nfet_01v8", "xdut.a_n120_40#", "xdut.a_n120_40#", "0"),
        "xdut.x2.x1": ("sky130_fd_pr__nfet_01v8", "out", "xdut.a_n120_40#", "0"),
        "xdut.x4.x0": ("sky130_fd_pr__pfet_01v8", "vdd", "vdd", "vdd"),
    }
    assert devices[0].vector("vdsat") == "@m.xdut.x12.msky130_fd_pr__pfet_01v8[vdsat]"


def test_first_definition_of_a_cell_wins():
    first = ".subckt probe_block A\nX1 A A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    second = ".subckt probe_block A\nX9 A A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\nXPROBE n probe_block\n"
    definitions, top = headroom.read_spice([first, second])
    assert [item.path for item in headroom.find_devices(definitions, top, PROBE_BLOCKS)] == ["xprobe.x1"]


def test_unknown_mos_kind_in_a_block_is_refused():
    text = ".subckt probe_block A\nX1 A A 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n.ends\nXPROBE n probe_block\n"
    definitions, top = headroom.read_spice([text])
    with pytest.raises(headroom.HeadroomError, match="pfet_01v8_hvt"):
        headroom.find_devices(definitions, top, PROBE_BLOCKS)


def test_kit_logic_gates_in_a_block_are_passed_over():
    gate = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"
    block = ".subckt probe_block A\nX1 A A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nXINV A 0 0 v v B sky130_fd_sc_hd__inv_1\n.ends\nXPROBE n probe_block\n"
    definitions, top = headroom.read_spice([gate, block])
    assert [item.path for item in headroom.find_devices(definitions, top, PROBE_BLOCKS)] == ["xprobe.x1"]


def test_circuits_give_devices_in_the_four_blocks_only():
    texts = [path.read_text() for path in sorted((ROOT / "circuits").glob("kahu_*.spice"))]
    texts += [(ROOT / "benches" / "kahu_dut.spice").read_text()]
    definitions, top = headroom.read_spice(texts)
    paths = [item.path for item in headroom.find_devices(definitions, top)]
    blocks = {".".join(path.split(".")[:2]) for path in paths}
    assert blocks == {"xdut.xbias", "xdut.xstage1", "xdut.xstage2", "xdut.xfollow"}


# Deck

def test_pins_are_driven_as_in_the_pulse_bench():
    pulse = (ROOT / "benches" / "pulse.sp").read_text()
    assert ".include $ROOT/benches/kahu_pins.spice" in pulse
    text = headroom.deck_text("/run/header.spice", "/run/cells.spice", probe_devices())
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[-1].endswith("benches/kahu_pins.spice")
    assert "VDRIVE" not in headroom.stimulus()


def test_netlist_is_included_before_the_circuits():
    text = headroom.deck_text("/run/header.spice", "/run/cells.spice", probe_devices())
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert includes[2].endswith("circuits/kahu_csa.spice")
    assert "set num_threads=1" in text


# ngspice on the probe

def probe_deck(folder, devices):
    deck = folder / headroom.DECK
    includes = "".join(f".include {CASES / name}\n" for name in ("fake_kit.spice", "netlist.spice", "probe.spice"))
    deck.write_text("* headroom probe\n" + includes + headroom.control_text(devices))
    return deck


def test_probe_run_reads_the_forced_drain_voltages(tmp_path):
    devices = probe_devices()
    deck = probe_deck(tmp_path, devices)
    log = headroom.simulate(deck)
    idle, idle_out = headroom.idle_state(headroom.read_table(tmp_path / headroom.IDLE_TABLE), devices)
    peak, time, step, _ = headroom.peak_state(headroom.read_table(tmp_path / headroom.PEAK_TABLE), devices, idle_out)
    assert time == pytest.approx(1.4e-6, rel=1e-6)
    assert step == pytest.approx(0.4, abs=1e-6)
    assert idle["xprobe.xsink"].vds == pytest.approx(0.6, abs=1e-6)
    assert peak["xprobe.xsink"].vds == pytest.approx(1.0, abs=1e-6)
    assert abs(idle["xprobe.xload"].vds) == pytest.approx(1.2, abs=1e-6)
    assert abs(peak["xprobe.xload"].vds) == pytest.approx(0.8, abs=1e-6)

    # OUT rises by 0.4 V in the calibration too, which reads as 75 fF and the top code
    assert headroom.TRIM_CODE.findall(log) == ["7"]
    leak = headroom.peak_state(headroom.read_table(tmp_path / headroom.LEAK_TABLE), devices, idle_out)[0]
    reset = headroom.idle_state(headroom.read_table(tmp_path / headroom.RESET_TABLE), devices, "reset")[0]
    assert leak["xprobe.xsink"].vds == pytest.approx(1.0, abs=1e-6)
    assert reset["xprobe.xsink"].vds == pytest.approx(0.6, abs=1e-6)

    states = {"idle": idle, "peak": peak, "leak": leak, "reset": reset}
    worst, counted, skipped = headroom.worst_of(devices, states)
    margins = [state[item.path].margin for state in states.values() for item in counted]
    assert worst.reading.margin == min(margins)
    assert {item.path for item, _ in skipped} == {"xprobe.xcap", "xprobe.xoff"}


def test_probe_without_a_calibration_step_fails_the_run(tmp_path):
    deck = probe_deck(tmp_path, probe_devices())
    flat = tmp_path / "probe.spice"
    flat.write_text((CASES / "probe.spice").read_text().replace("1.4u 1.0 3u 0.9", "1.4u 0.62 3u 0.61"))
    deck.write_text(deck.read_text().replace(str(CASES / "probe.spice"), str(flat)))
    with pytest.raises(headroom.HeadroomError, match="ngspice failed"):
        headroom.simulate(deck)
    assert "the calibration pulse did not arrive" in (tmp_path / headroom.LOG).read_text()
    assert not (tmp_path / headroom.LEAK_TABLE).exists()


def test_device_absent_from_the_circuit_fails_the_run(tmp_path):
    ghost = headroom.Device("xprobe.xghost", "sky130_fd_pr__nfet_01v8", "out", "in", "0")
    deck = probe_deck(tmp_path, probe_devices() + [ghost])
    with pytest.raises(headroom.HeadroomError, match="ngspice failed"):
        headroom.simulate(deck)


def test_broken_circuit_fails_the_run(tmp_path):
    deck = probe_deck(tmp_path, probe_devices())
    deck.write_text(deck.read_text().replace(f".include {CASES / 'fake_kit.spice'}\n", ""))
    with pytest.raises(headroom.HeadroomError, match="ngspice failed"):
        headroom.simulate(deck)
    assert not (tmp_path / headroom.IDLE_TABLE).exists()


# Missing and garbled tables

def replace_field(row, column, value):
    def edit(lines):
        index = row % len(lines)
        fields = lines[index].split()
        fields[column] = value
        return lines[:index] + [" ".join(fields)] + lines[index + 1:]
    return edit


def small_pulse(lines):
    """OUT no more than 50 mV above idle after the pulse."""
    for index in range(3, len(lines)):
        lines = replace_field(index, 1, "0.65" if index == 5 else "0.62")(lines)
    return lines


def drop_device_columns(name):
    def edit(lines):
        keep = [index for index, field in enumerate(lines[0].split()) if name not in field]
        return [" ".join(line.split()[index] for index in keep) for line in lines]
    return edit


@pytest.mark.parametrize("state, edit, message", [
    ("idle", lambda lines: [], "is empty"),
    ("idle", lambda lines: lines[:1], "has no values"),
    ("idle", lambda lines: lines[1:], "vector names"),
    ("idle", replace_field(1, 4, "1.2.3"), "line 2 is not numeric"),
    ("peak", replace_field(5, 2, "nan"), "line 6 is not numeric"),
    ("peak", lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0]] + lines[4:], "line 4 has 13 values for 14 names"),
    ("peak", drop_device_columns("xload"), "no column @m.xprobe.xload"),
    ("idle", drop_device_columns("xsink"), "no column @m.xprobe.xsink"),
    ("idle", replace_field(1, 1, "0.7"), "OUT sits 100.0 mV from VREF idle"),
    ("idle", lambda lines: lines + lines[1:], "not the one of an operating point"),
    ("peak", lambda lines: lines[:-1], "stopped at 2.000 us"),
    ("peak", replace_field(-1, 1, "1.1"), "still rising"),
    ("peak", small_pulse, "rose by only 50.0 mV"),
    ("leak", lambda lines: lines[:-2], "stopped at 1.600 us"),
    ("leak", replace_field(-1, 1, "1.1"), "still rising"),
    ("leak", small_pulse, "rose by only 50.0 mV"),
    ("leak", drop_device_columns("xsink"), "no column @m.xprobe.xsink"),
    ("leak", replace_field(4, 5, "inf"), "line 5 is not numeric"),
    ("reset", replace_field(1, 1, "0.5"), "OUT sits -100.0 mV from VREF with RST high"),
    ("reset", lambda lines: lines + lines[1:], "not the one of an operating point"),
    ("reset", drop_device_columns("xload"), "no column @m.xprobe.xload"),
    ("reset", lambda lines: lines[:1], "has no values"),
])
def test_garbled_tables_are_refused(tmp_path, state, edit, message):
    with pytest.raises(headroom.HeadroomError, match=re.escape(message)):
        headroom.judge(probe_devices(), canned(tmp_path, **{state: edit}))


@pytest.mark.parametrize("state", headroom.STATES)
def test_missing_table_is_refused(tmp_path, state):
    paths = canned(tmp_path)
    paths[state].unlink()
    with pytest.raises(headroom.HeadroomError, match="does not exist"):
        headroom.judge(probe_devices(), paths)
    del paths[state]
    with pytest.raises(headroom.HeadroomError, match=f"no table for {state}"):
        headroom.judge(probe_devices(), paths)


# Command

def run_command(folder, netlist_text):
    environment = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environment.pop(name, None)
    if folder is not None:
        netlist = folder / "cells.spice"
        netlist.write_text(netlist_text)
        (folder / "header.spice").write_text("* header\n")
        environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, "-m", "kahu.headroom"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def empty_block(block):
    """The block's ports as in circuits/, with a resistor and no MOS inside."""
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    ports = re.search(rf"^\.subckt {block} (.*)$", text, re.MULTILINE)[1].split()
    return f".subckt {block} {' '.join(ports)}\nR1 {ports[0]} {ports[1]} 1k\n.ends {block}\n"


EMPTY_BLOCKS = "".join(empty_block(block) for block in headroom.BLOCKS)


@pytest.mark.parametrize("netlist_text, message", [
    (EMPTY_BLOCKS, "no MOS device found"),
    (EMPTY_BLOCKS.split(".subckt kahu_stage2")[0], "does not define kahu_stage2, kahu_follower"),
])
def test_command_without_devices_fails(tmp_path, netlist_text, message):
    done = run_command(tmp_path, netlist_text)
    assert done.returncode != 0
    assert message in done.stderr
    assert [match for match in map(FIGURE.match, (done.stdout + done.stderr).splitlines()) if match] == []


def test_command_outside_signoff_fails():
    done = run_command(None, "")
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_command_prints_one_figure_and_names_the_worst(tmp_path, monkeypatch, capsys):
    paths = canned(tmp_path)
    monkeypatch.setattr(headroom, "measure", lambda *arguments: headroom.judge(probe_devices(), paths, trim_code=4))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert headroom.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [match.groups() for match in map(FIGURE.match, lines) if match]
    assert figures == [("margin_mv", "70.00")]
    assert ("headroom: worst device xprobe.xload at the 60 fC peak at the trimmed code with 300 pA of leakage, "
            "vds -0.2600 V, vdsat 0.1900 V, margin 70.0 mV") in lines
    assert all("=" not in line for line in lines if not line.startswith("margin_mv"))
