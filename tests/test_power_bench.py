"""The power bench's mean supply power, on supply waveforms of known power."""

import numpy as np
import pytest

from kahu import power
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

TIME = np.linspace(0, 5e-6, 501)


def write_one(path, volts, amps, start_spike=0.0):
    supply = np.full_like(TIME, volts)
    # a start-up spike before the window must not count
    current = np.where(TIME < 1e-6, amps + start_spike, amps)
    write_table(path, "time", TIME, {"v(vdd)": supply, "i(vsupplyip)": current})


def write_supply(folder, volts=1.8, amps=1.4342e-3, start_spike=0.0, nominal=(1.8, 1.3e-3), supply_max=(1.98, 1.5e-3)):
    """The row's run (top of IBIAS) and the two runs printed beside it."""
    write_one(folder / "power.txt", volts, amps, start_spike)
    write_one(folder / "power_nominal.txt", *nominal)
    write_one(folder / "power_supply_max.txt", *supply_max)
    return folder


def test_known_power(tmp_path):
    done, found = run_post("power", write_supply(tmp_path, start_spike=5e-3))
    assert figure(done, found, "power_mw") == pytest.approx(2.58156, rel=1e-5)
    assert figure(done, found, "power_nominal_mw") == pytest.approx(2.34, rel=1e-5)
    assert figure(done, found, "power_supply_max_mw") == pytest.approx(2.97, rel=1e-5)
    assert list(found) == ["power_mw", "power_nominal_mw", "power_supply_max_mw"]


@pytest.mark.parametrize("files", [("power.txt", "power_nominal.txt"), ("power.txt", "power_supply_max.txt")])
def test_each_figure_reads_its_own_run(tmp_path, files):
    """Unequal runs swapped between two files swap the two figures."""
    write_supply(tmp_path)
    first, second = (tmp_path / name for name in files)
    held = first.read_text()
    first.write_text(second.read_text())
    second.write_text(held)
    done, found = run_post("power", tmp_path)
    names = {"power.txt": "power_mw", "power_nominal.txt": "power_nominal_mw",
             "power_supply_max.txt": "power_supply_max_mw"}
    expected = {"power.txt": 2.58156, "power_nominal.txt": 2.34, "power_supply_max.txt": 2.97}
    assert figure(done, found, names[files[0]]) == pytest.approx(expected[files[1]], rel=1e-5)
    assert figure(done, found, names[files[1]]) == pytest.approx(expected[files[0]], rel=1e-5)


@pytest.mark.parametrize("name", ["power_nominal.txt", "power_supply_max.txt"])
def test_missing_side_run_prints_no_figure(tmp_path, name):
    write_supply(tmp_path)
    (tmp_path / name).unlink()
    assert refused(*run_post("power", tmp_path))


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
    write_supply(tmp_path)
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
    for name in ("power.txt", "power_nominal.txt", "power_supply_max.txt"):
        assert f"wrdata {name} v(vdd) i(vsupplyip)" in deck
    assert deck.count("tran 10n 5u") == 3
    # the row's run follows the change to the top of IBIAS
    assert deck.index("alter @ibias[dc] = $&ibias_top") < deck.index("wrdata power.txt")
    assert ".csparam ibias_top = {1.05*ibias_level}" in deck
