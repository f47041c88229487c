# ------------------------------------------------------------------
# test_run_gap.py   band rule and deck of the near-lock loop run
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_gap  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

PERIOD = 10e-9
FAST_V, SLOW_V = 0.64, 0.98


def presets(ends):
    """points as the search gives them, from (fast, slow) delays in ns."""
    points = {}
    for band, (fast, slow) in enumerate(ends):
        points[(band, "fast")] = (FAST_V, fast * 1e-9)
        points[(band, "slow")] = (SLOW_V, slow * 1e-9)
    return points


def expected(fast, slow):
    share = math.log(PERIOD / (fast * 1e-9)) / math.log(slow / fast)
    return FAST_V + share * (SLOW_V - FAST_V)


def test_higher_band_taken_where_its_fast_end_leads():
    # band 1 holds T, band 2's fast end is 0.76 T, as at ss and 100 MHz
    points = presets([(4.1, 8.9), (6.0, 12.5), (7.6, 16.0), (9.8, 21.0)])
    band, vctrl = run_gap.lock_band(PERIOD, points)
    assert band == 2
    assert vctrl == pytest.approx(expected(7.6, 16.0), abs=1e-4)


def test_lowest_band_kept_where_next_fast_end_is_in_window():
    # band 1's fast end at 0.90 T, as at tt and 200 MHz
    points = presets([(3.2, 6.7), (4.5, 9.6), (5.9, 12.4), (7.4, 15.8)])
    band, vctrl = run_gap.lock_band(5e-9, points)
    assert band == 0
    share = math.log(5.0 / 3.2) / math.log(6.7 / 3.2)
    assert vctrl == pytest.approx(FAST_V + share * (SLOW_V - FAST_V), abs=1e-4)


def test_rule_edge_is_exactly_eight_tenths():
    below = presets([(4.1, 10.5), (7.99, 16.0), (9.0, 19.0), (11.0, 23.0)])
    above = presets([(4.1, 10.5), (8.01, 16.0), (9.0, 19.0), (11.0, 23.0)])
    assert run_gap.lock_band(PERIOD, below)[0] == 1
    assert run_gap.lock_band(PERIOD, above)[0] == 0


def test_top_band_has_no_higher():
    points = presets([(2.0, 3.0), (3.0, 4.5), (4.5, 7.0), (7.0, 12.0)])
    assert run_gap.lock_band(PERIOD, points)[0] == 3


def test_missing_preset_fails():
    points = presets([(4.1, 8.9), (6.0, 12.5), (7.6, 16.0), (9.8, 21.0)])
    del points[(2, "slow")]
    with pytest.raises(MeasureError):
        run_gap.lock_band(PERIOD, points)


def test_deck_carries_cap_start_and_stop():
    root = os.path.join(os.path.dirname(__file__), "..")
    text, stop = run_gap.deck(root, "h.spice", "c.spice", 1.71, PERIOD, 2, 0.801, 12.5e-12)
    assert ".param band0_on = 0" in text and ".param band1_on = 1" in text
    assert ".param vstart = 0.801" in text
    assert stop == pytest.approx(run_gap.QUIET + (run_gap.CYCLES + 1.5) * PERIOD)
    assert f"tran 1.25e-11 {stop:.6e} 0 1.25e-11" in text
    assert "$ROOT" not in text
