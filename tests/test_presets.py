# ------------------------------------------------------------------
# test_presets.py   preset levels read from an ngspice log
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import presets  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

LOG = """Circuit: * presets.sp   cp_sb's preset levels through its own switches

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(vpre) = 6.750204e-01
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(vpre) = 1.047866e+00
"""


def test_known_levels_in_order():
    fast, slow = presets.levels(LOG, 1.8)
    assert fast == pytest.approx(0.6750, abs=1e-4)
    assert slow == pytest.approx(1.0479, abs=1e-4)


def test_swapped_levels_fail():
    swapped = LOG.replace("6.750204e-01", "X").replace("1.047866e+00", "6.750204e-01").replace("X", "1.047866e+00")
    with pytest.raises(MeasureError):
        presets.levels(swapped, 1.8)


def test_level_above_the_supply_fails():
    with pytest.raises(MeasureError):
        presets.levels(LOG.replace("1.047866e+00", "1.9e+00"), 1.8)


def test_one_level_fails():
    with pytest.raises(MeasureError):
        presets.levels(LOG.split("Doing")[0] + "v(vpre) = 6.75e-01\n", 1.8)


def test_garbled_level_fails():
    with pytest.raises(MeasureError):
        presets.levels(LOG.replace("1.047866e+00", "1.04x"), 1.8)


ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_missing_template_fails(tmp_path):
    with pytest.raises(MeasureError):
        presets.read(str(tmp_path), str(tmp_path / "run"), "none.sp", "none.sp", 1.8)


def test_missing_models_fail(tmp_path):
    # no header and no cells, so ngspice finds no cp_sb
    with pytest.raises(MeasureError):
        presets.read(ROOT, str(tmp_path / "run"), str(tmp_path / "none.sp"), str(tmp_path / "none.sp"), 1.8)
