"""The inject bench's worst-of-codes error, on waveforms with known steps per code."""

import re

import numpy as np
import pytest

from kahu import inject
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 366e-6, 73201)
UNIT_STEP = 42.5e-3


def waveform(errors, sensed=None, time=TIME):
    """Each code's plate step, then its sensor step seven periods later, each held 3 us and returned."""
    sensed = sensed or [inject.unit_step(code) for code in inject.CODES]
    joins, values = [0.0], [0.0]
    events = []
    for code, error, step in zip(inject.CODES, errors, sensed):
        edge = inject.FIRST_EDGE + (code - 1) * inject.PERIOD
        events += [(edge, step * (1 + error / 100)), (edge + inject.SENSOR_DELAY, step)]
    for start, height in sorted(events):
        joins += [start, start + 10e-9, start + 3e-6, start + 3.01e-6]
        values += [0.0, height, height, 0.0]
    return 0.3 + np.interp(time, joins, values)


def write_run(folder, errors, **options):
    write_table(folder / "inject.txt", "time", options.get("time", TIME), {"v(out)": waveform(errors, **options)})
    return folder


@pytest.mark.parametrize("errors, worst", [
    # largest first and positive, then largest last and negative
    ([0.3, -0.1, 0.05, 0.0, 0.1, -0.2, 0.15], 0.3),
    ([0.1, -0.2, 0.05, 0.0, 0.1, 0.3, -0.45], 0.45),
    ([0.0, 0.0, 0.0, 2.5, 0.0, 0.0, 0.0], 2.5),
])
def test_worst_code(tmp_path, errors, worst):
    done, found = run_post("inject", write_run(tmp_path, errors))
    assert figure(done, found, "error_pct") == pytest.approx(worst, rel=1e-4)
    assert list(found) == ["error_pct", "step_error_pct"]
    for code, error in zip(inject.CODES, errors):
        logged = float(re.search(rf"^code {code}: .* sensor step .* error (\S+) %$", done.stdout, re.M)[1])
        assert logged == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("deviations, worst", [
    # largest first and positive, then largest last and negative
    ([0.8, -0.3, 0.1, 0.0, 0.2, -0.5, 0.4], 0.8),
    ([0.2, -0.4, 0.1, 0.0, 0.3, 0.5, -1.2], 1.2),
])
def test_step_against_the_unit_count(tmp_path, deviations, worst):
    # sensor steps equal to the plate steps, so only the unit count tells them apart
    sensed = [inject.unit_step(code) * (1 + deviation / 100) for code, deviation in zip(inject.CODES, deviations)]
    done, found = run_post("inject", write_run(tmp_path, [0.0] * 7, sensed=sensed))
    assert figure(done, found, "step_error_pct") == pytest.approx(worst, rel=1e-4)
    assert figure(done, found, "error_pct") == pytest.approx(0, abs=1e-6)
    for code, deviation in zip(inject.CODES, deviations):
        logged = float(re.search(rf"^code {code}: .* by units, step error (\S+) %$", done.stdout, re.M)[1])
        assert logged == pytest.approx(deviation, abs=1e-4)


def test_unit_step_is_a_twentieth_of_vtest_a_code():
    assert [inject.unit_step(code) for code in inject.CODES] == pytest.approx(
        [code * 0.85 / 20 for code in inject.CODES], rel=1e-12)


def test_sensor_error_leaves_the_step_error():
    # plate steps exact by units, sensor pulses 2 % short at every code
    sensed = [inject.unit_step(code) * 0.98 for code in inject.CODES]
    reads = inject.read_codes(TIME, waveform([100 * (1 / 0.98 - 1)] * 7, sensed=sensed))
    assert inject.worst_step_error_pct(reads) == pytest.approx(0, abs=1e-6)
    assert inject.worst_error_pct(reads) == pytest.approx(100 * (1 / 0.98 - 1), rel=1e-6)


def test_no_code_gives_no_step_error():
    with pytest.raises(MeasureError, match="no code was read"):
        inject.worst_step_error_pct([])


def test_each_code_is_read_against_its_own_charge():
    # sensor steps that do not grow with the code, as a single reference would not
    sensed = [UNIT_STEP * code * (1 - 0.03 / code) for code in inject.CODES]
    reads = inject.read_codes(TIME, waveform([0.2] * 7, sensed=sensed))
    assert [read.sensed for read in reads] == pytest.approx(sensed, rel=1e-9)
    assert inject.worst_error_pct(reads) == pytest.approx(0.2, rel=1e-4)


def test_missing_sensor_pulse_is_refused():
    sensed = [code * UNIT_STEP for code in inject.CODES]
    sensed[3] = 0.0
    with pytest.raises(MeasureError, match="code 4: the sensor step of 0 mV is too small"):
        inject.read_codes(TIME, waveform([0.0] * 7, sensed=sensed))


def test_run_that_ends_before_the_last_read_prints_no_figure(tmp_path):
    short = TIME[TIME <= 360e-6]
    done, found = run_post("inject", write_run(tmp_path, [0.0] * 7, time=short))
    assert refused(done, found) and "not inside the run" in done.stderr


def test_missing_waveform_prints_no_figure(tmp_path):
    assert refused(*run_post("inject", tmp_path))


def test_garbled_waveform_prints_no_figure(tmp_path):
    write_run(tmp_path, [0.0] * 7)
    replace_line(tmp_path / "inject.txt", 30000, " 1.49950000e-04 -nan")
    assert refused(*run_post("inject", tmp_path))


def test_deck_schedule_matches_the_reads():
    deck = (ROOT / "benches" / "inject.sp").read_text()
    assert re.search(r"^\.param tfirst = 40u$", deck, re.M)
    assert re.search(r"^\.param period = 25u$", deck, re.M)
    assert re.search(r"^xsensor1 in vref sensor_charge q=\{1\*qunit\} start=\{edge1 \+ 7\*period\}", deck, re.M)
    assert "wrdata inject.txt v(out)" in deck
    assert (inject.FIRST_EDGE, inject.PERIOD, inject.SENSOR_DELAY) == (40e-6, 25e-6, 175e-6)


def test_unit_count_matches_the_bench_and_the_cell():
    # TRIM = 4: the drive nodes carry each pin's inverse, so only bit 2's drive sits at 0
    deck = (ROOT / "benches" / "inject.sp").read_text()
    drives = dict(re.findall(r"^Vdrivetrim(\d) drive_trim\d 0 (\S+)$", deck, re.M))
    assert sum(1 << int(bit) for bit, level in drives.items() if level == "0") == inject.TRIM == 4
    assert {bit for bit, level in drives.items() if level != "0"} == {"0", "1"}
    environment = (ROOT / "benches" / "kahu_env.spice").read_text()
    assert re.search(r"^\.param vtest_level = (\S+)$", environment, re.M)[1] == "0.85" and inject.VTEST == 0.85
    cell = (ROOT / "circuits" / "kahu_cf.spice").read_text()
    assert len(re.findall(r"^X\w+ IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09$", cell, re.M)) == inject.MAIN_UNITS
