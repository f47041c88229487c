# ------------------------------------------------------------------
# test_run_gap.py   deck of the near-lock loop run
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_gap  # noqa: E402

PERIOD = 10e-9


def test_deck_carries_cap_start_and_stop():
    root = os.path.join(os.path.dirname(__file__), "..")
    text, stop = run_gap.deck(root, "h.spice", "c.spice", 1.71, PERIOD, 2, 0.801, 12.5e-12)
    assert ".param band0_on = 0" in text and ".param band1_on = 1" in text
    assert ".param vstart = 0.801" in text
    assert stop == pytest.approx(run_gap.QUIET + (run_gap.CYCLES + 1.5) * PERIOD)
    assert f"tran 1.25e-11 {stop:.6e} 0 1.25e-11" in text
    assert "$ROOT" not in text


def test_band_3_runs_the_shorter_count():
    root = os.path.join(os.path.dirname(__file__), "..")
    _, short = run_gap.deck(root, "h.spice", "c.spice", 1.8, PERIOD, 3, 0.8, 12.5e-12)
    _, long = run_gap.deck(root, "h.spice", "c.spice", 1.8, PERIOD, 1, 0.8, 12.5e-12)
    assert short == pytest.approx(run_gap.QUIET + (run_gap.CYCLES_ALL_LOADS_ON + 1.5) * PERIOD)
    assert long == pytest.approx(run_gap.QUIET + (run_gap.CYCLES + 1.5) * PERIOD)
    assert run_gap.CYCLES_ALL_LOADS_ON < run_gap.CYCLES
