"""The linearity bench's straight-line fit, on steps of known residual."""

import re

import numpy as np
import pytest

from kahu import pulse
from kahu.measure import MeasureError
from tables import ROOT, figure, refused, replace_line, run_post, write_table

CHARGES = [10, 20, 30, 40, 50, 60]
TIME = np.linspace(0, 4.5e-6, 4501)

# For six evenly spaced charges a bump d on the first or last step leaves a
# residual of d*(1 - 1/6 - 2.5**2/17.5) = 0.476190*d there, and one of 0.819048*d
# on the third or fourth.
END_SHARE = 1 - 1 / 6 - 2.5 ** 2 / 17.5
INNER_SHARE = 1 - 1 / 6 - 0.5 ** 2 / 17.5


def steps(bumps=None, gain=5e12, offset=0.0):
    heights = [offset + gain * charge * 1e-15 for charge in CHARGES]
    for charge, bump in (bumps or {}).items():
        heights[CHARGES.index(charge)] += bump
    return heights


def write_runs(folder, heights, skip=None):
    for charge, height in zip(CHARGES, heights):
        if charge == skip:
            continue
        # step at 3 us, peak at 3.4 us, slow decay after it
        value = np.interp(TIME, [0, 3e-6, 3.4e-6, 4.5e-6], [0.3, 0.3, 0.3 + height, 0.3 + height - 5e-3])
        write_table(folder / f"linearity_{charge}fc.txt", "time", TIME, {"v(out)": value})
    return folder


def test_straight_steps_read_zero():
    assert pulse.nonlinearity_pct(CHARGES, steps(offset=2e-3)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bumps, expected", [
    # largest residual on the last step, which is also the scale
    ({60: 3e-3}, END_SHARE * 3e-3 / 0.303 * 100),
    # the same bump on the first step, scaled by an unbumped 60 fC step
    ({10: 3e-3}, END_SHARE * 3e-3 / 0.300 * 100),
    # a negative residual inside the range
    ({30: -3e-3}, INNER_SHARE * 3e-3 / 0.300 * 100),
    ({40: 1.5e-3}, INNER_SHARE * 1.5e-3 / 0.300 * 100),
])
def test_known_residual(bumps, expected):
    assert pulse.nonlinearity_pct(CHARGES, steps(bumps)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("bumps, worst", [({10: 2e-3, 60: -1e-3}, 20), ({10: -1e-3, 60: 2e-3}, 50)])
def test_largest_of_unequal_residuals_in_either_order(bumps, worst):
    # residuals d - H*d, with the hat matrix of six evenly spaced charges
    centred = np.arange(6) - 2.5
    hat = 1 / 6 + np.outer(centred, centred) / 17.5
    bump = np.array([bumps.get(charge, 0.0) for charge in CHARGES])
    residual = bump - hat @ bump
    heights = steps(bumps)
    assert np.argmax(np.abs(residual)) == CHARGES.index(worst)
    expected = np.max(np.abs(residual)) / heights[-1] * 100
    assert pulse.nonlinearity_pct(CHARGES, heights) == pytest.approx(expected, rel=1e-6)


def test_six_runs_through_the_post_script(tmp_path):
    done, found = run_post("linearity", write_runs(tmp_path, steps({60: 3e-3})))
    assert figure(done, found, "nonlinearity_pct") == pytest.approx(END_SHARE * 3e-3 / 0.303 * 100, rel=1e-5)
    assert list(found) == ["nonlinearity_pct"]
    assert done.stdout.count("charge ") == 6


def test_missing_run_prints_no_figure(tmp_path):
    done, found = run_post("linearity", write_runs(tmp_path, steps(), skip=40))
    assert refused(done, found) and "linearity_40fc.txt does not exist" in done.stderr


def test_garbled_run_prints_no_figure(tmp_path):
    write_runs(tmp_path, steps())
    replace_line(tmp_path / "linearity_20fc.txt", 3200, " 3.19800000e-06 nan")
    assert refused(*run_post("linearity", tmp_path))


def test_flat_run_prints_no_figure(tmp_path):
    heights = steps()
    heights[0] = 0.0
    done, found = run_post("linearity", write_runs(tmp_path, heights))
    assert refused(done, found) and "too little to read" in done.stderr


def test_fit_needs_distinct_charges():
    with pytest.raises(MeasureError):
        pulse.nonlinearity_pct([10, 10, 10], [0.05, 0.05, 0.05])


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "linearity.sp").read_text()
    assert re.search(r"^foreach charge " + " ".join(map(str, CHARGES)) + "$", deck, re.M)
    assert re.search(r"^ *wrdata linearity_\{\$charge\}fc\.txt v\(out\)$", deck, re.M)
    assert re.search(r"^ISENSOR in vref pulse\(0 3u 3u ", deck, re.M)
    assert tuple(CHARGES) == pulse.LINEARITY_CHARGES
