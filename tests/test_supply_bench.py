"""The supply bench's largest VDD-to-OUT gain over 10 kHz to 1 MHz."""

import numpy as np
import pytest

from kahu import supply
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table


def sweep(low=10e3, high=1e6, per_decade=20):
    decades = np.log10(high / low)
    return low * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def transfer(freq, bumps, width=0.3):
    """Bumps {frequency: height} on a floor of 0.01 V/V, with a turning phase."""
    magnitude = np.full_like(freq, 0.01)
    for at, peak in bumps.items():
        magnitude += (peak - 0.01) * np.exp(-(np.log10(freq / at) / width) ** 2)
    return magnitude * np.exp(-1j * np.arctan(freq / 100e3))


def test_known_peak(tmp_path):
    freq = sweep()
    write_table(tmp_path / "supply.txt", "frequency", freq, {"v(out)": transfer(freq, {100e3: 0.047})})
    done, found = run_post("supply", tmp_path)
    assert figure(done, found, "rejection_vv") == pytest.approx(0.047, rel=1e-6)
    assert "at 100000 Hz" in done.stdout
    assert list(found) == ["rejection_vv"]


@pytest.mark.parametrize("bumps, worst", [
    ({10e3: 0.09, 1e6: 0.06}, (0.09, 10e3)),
    ({10e3: 0.06, 1e6: 0.09}, (0.09, 1e6)),
])
def test_largest_of_unequal_peaks_in_either_order(bumps, worst):
    freq = sweep()
    assert supply.largest_gain(freq, transfer(freq, bumps)) == pytest.approx(worst, rel=1e-6)


def test_gain_outside_the_band_does_not_count():
    freq = sweep(1e3, 10e6)
    wide = transfer(freq, {10 ** 5.3: 0.05}) + transfer(freq, {10 ** 6.5: 0.5}, width=0.1) - transfer(freq, {})
    assert supply.largest_gain(freq, wide) == pytest.approx((0.05, 10 ** 5.3), rel=1e-6)


@pytest.mark.parametrize("freq, message", [
    (sweep(20e3, 1e6), "does not cover"),
    (sweep(10e3, 500e3), "does not cover"),
    (sweep(per_decade=10), "fewer than 41"),
])
def test_sweep_that_misses_the_band_is_refused(freq, message):
    with pytest.raises(MeasureError, match=message):
        supply.largest_gain(freq, transfer(freq, {100e3: 0.05}))


def test_missing_transfer_prints_no_figure(tmp_path):
    assert refused(*run_post("supply", tmp_path))


def test_real_transfer_prints_no_figure(tmp_path):
    freq = sweep()
    write_table(tmp_path / "supply.txt", "frequency", freq, {"v(out)": np.abs(transfer(freq, {1e5: 0.05}))})
    assert refused(*run_post("supply", tmp_path))


def test_garbled_transfer_prints_no_figure(tmp_path):
    freq = sweep()
    write_table(tmp_path / "supply.txt", "frequency", freq, {"v(out)": transfer(freq, {1e5: 0.05})})
    replace_line(tmp_path / "supply.txt", 21, " 1.00000000e+05 nan nan")
    assert refused(*run_post("supply", tmp_path))


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "supply.sp").read_text()
    assert "ac dec 20 10k 1meg" in deck
    assert "wrdata supply.txt v(out)" in deck
