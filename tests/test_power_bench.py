"""The power bench's mean supply power, on supply waveforms of known power."""

import numpy as np
import pytest

from kahu import power
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 5e-6, 501)


def write_supply(folder, volts=1.8, amps=1.4342e-3, start_spike=0.0):
    supply = np.full_like(TIME, volts)
    # a start-up spike before the window must not count
    current = np.where(TIME < 1e-6, amps + start_spike, amps)
    write_table(folder / "power.txt", "time", TIME, {"v(vdd)": supply, "i(vsupplyip)": current})
    return folder


def test_known_power(tmp_path):
    done, found = run_post("power", write_supply(tmp_path, start_spike=5e-3))
    assert figure(done, found, "power_mw") == pytest.approx(2.58156, rel=1e-5)
    assert list(found) == ["power_mw"]


def test_power_follows_supply_and_current(tmp_path):
    done, found = run_post("power", write_supply(tmp_path, volts=1.62, amps=0.5e-3))
    assert figure(done, found, "power_mw") == pytest.approx(0.81, rel=1e-6)


def test_power_is_the_mean_of_the_product():
    supply = np.where(TIME < 3.5e-6, 1.6, 2.0)
    current = np.where(TIME < 3.5e-6, 1e-3, 2e-3)
    # 1.6 mW for 1.5 us, 4 mW for 1.5 us, with one 10 ns sample step
    assert power.power(TIME, supply, current) == pytest.approx(2.8e-3, rel=1e-2)


def test_current_out_of_the_ip_is_refused(tmp_path):
    done, found = run_post("power", write_supply(tmp_path, amps=-1.4342e-3))
    assert refused(done, found) and "wrong sign" in done.stderr


def test_missing_waveform_prints_no_figure(tmp_path):
    assert refused(*run_post("power", tmp_path))


def test_missing_current_prints_no_figure(tmp_path):
    write_table(tmp_path / "power.txt", "time", TIME, {"v(vdd)": np.full_like(TIME, 1.8)})
    assert refused(*run_post("power", tmp_path))


def test_garbled_waveform_prints_no_figure(tmp_path):
    write_supply(tmp_path)
    replace_line(tmp_path / "power.txt", 300, " 2.98000000e-06  1.80000000e+00 nan")
    assert refused(*run_post("power", tmp_path))


def test_short_run_is_refused():
    with pytest.raises(MeasureError, match="not inside the run"):
        power.power(TIME[:300], np.full(300, 1.8), np.full(300, 1e-3))


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "power.sp").read_text()
    assert "wrdata power.txt v(vdd) i(vsupplyip)" in deck
    assert "tran 10n 5u" in deck
