"""The leak bench's baseline shift and gain change, on two runs of known base and step."""

import re

import numpy as np
import pytest

from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 4.5e-6, 4501)


def run(base, height):
    return np.interp(TIME, [0, 3e-6, 3.4e-6, 4.5e-6], [base, base, base + height, base + height - 5e-3])


def write_runs(folder, clean=(0.3, 0.15), leaky=(0.3109, 0.1497), skip=None):
    for name, (base, height) in (("leak_none.txt", clean), ("leak_300pa.txt", leaky)):
        if name != skip:
            write_table(folder / name, "time", TIME, {"v(out)": run(base, height)})
    return folder


def test_known_shift_and_change(tmp_path):
    done, found = run_post("leak", write_runs(tmp_path))
    assert figure(done, found, "baseline_shift_mv") == pytest.approx(10.9, rel=1e-5)
    assert figure(done, found, "gain_change_pct") == pytest.approx(0.2, rel=1e-4)
    assert list(found) == ["baseline_shift_mv", "gain_change_pct"]


@pytest.mark.parametrize("leaky, shift, change", [
    ((0.3109, 0.1503), 10.9, 0.2),
    ((0.2921, 0.1470), -7.9, 2.0),
    ((0.3000, 0.1530), 0.0, 2.0),
])
def test_change_is_absolute_and_shift_keeps_its_sign(tmp_path, leaky, shift, change):
    done, found = run_post("leak", write_runs(tmp_path, leaky=leaky))
    assert figure(done, found, "baseline_shift_mv") == pytest.approx(shift, abs=1e-6)
    assert figure(done, found, "gain_change_pct") == pytest.approx(change, rel=1e-4)


@pytest.mark.parametrize("missing", ["leak_none.txt", "leak_300pa.txt"])
def test_missing_run_prints_no_figure(tmp_path, missing):
    done, found = run_post("leak", write_runs(tmp_path, skip=missing))
    assert refused(done, found) and f"{missing} does not exist" in done.stderr


def test_garbled_run_prints_no_figure(tmp_path):
    write_runs(tmp_path)
    replace_line(tmp_path / "leak_300pa.txt", 2900, " 2.89800000e-06 nan")
    assert refused(*run_post("leak", tmp_path))


def test_run_without_a_pulse_prints_no_figure(tmp_path):
    done, found = run_post("leak", write_runs(tmp_path, leaky=(0.31, 0.0)))
    assert refused(done, found) and "too little to read" in done.stderr


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "leak.sp").read_text()
    assert re.search(r"^ISENSOR in vref pulse\(0 3u 3u ", deck, re.M)
    clean, leaky = deck.index("wrdata leak_none.txt v(out)"), deck.index("wrdata leak_300pa.txt v(out)")
    assert clean < deck.index("alter ileak dc = 300p") < leaky
