"""The inject bench's worst-of-codes error, on waveforms with known steps per code."""

import re

import numpy as np
import pytest

from kahu import inject
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 366e-6, 73201)
UNIT_STEP = 8.5e-3


def waveform(errors, sensed=None, time=TIME):
    """Each code's plate step, then its sensor step seven periods later, each held 3 us and returned."""
    sensed = sensed or [code * UNIT_STEP for code in inject.CODES]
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
    assert list(found) == ["error_pct"]
    for code, error in zip(inject.CODES, errors):
        logged = float(re.search(rf"^code {code}: .* error (\S+) %$", done.stdout, re.M)[1])
        assert logged == pytest.approx(error, abs=1e-4)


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
