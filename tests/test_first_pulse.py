# ------------------------------------------------------------------
# test_first_pulse.py   start delays of the hand-over bench
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import first_pulse  # noqa: E402

POINTS = [(0.641, 4.611e-9), (0.70, 5.2e-9), (0.80, 6.4e-9), (0.983, 7.831e-9)]


def test_short_target_below_the_sweep_starts_at_the_fast_preset():
    assert first_pulse.start_target(POINTS, 4.5e-9, 1) == pytest.approx(4.611e-9)


def test_short_target_inside_the_sweep_is_kept():
    assert first_pulse.start_target(POINTS, 4.9e-9, 1) == pytest.approx(4.9e-9)


def test_long_target_is_never_moved():
    assert first_pulse.start_target(POINTS, 4.5e-9, -1) == pytest.approx(4.5e-9)
    assert first_pulse.start_target(POINTS, 6.25e-9, -1) == pytest.approx(6.25e-9)
