# ------------------------------------------------------------------
# test_spe_split.py   device order and offsets of the split study
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spe_split  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

SCHEMATIC = """* cells
.subckt pfd_dyn a b vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn2 z b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends pfd_dyn
"""

EXTRACTED = """* cells
.subckt pfd_dyn a b vdd vss
X0 vss b z vss sky130_fd_pr__nfet_01v8 ad=0.5 w=2 l=0.15
C0 z vss 1.2f
X1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X2 vdd a y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pfd_dyn
"""


# ------------------------------------------------------------------
# Device order
# ------------------------------------------------------------------

def test_drawn_devices_take_the_schematic_order():
    text = spe_split.schematic_order(EXTRACTED, SCHEMATIC, "pfd_dyn")
    names = [name for _, name, _, _ in spe_split.mosfets(text, "pfd_dyn")]
    assert names == ["x2", "x1", "x0"]
    assert "C0 z vss 1.2f" in text


def test_width_tells_twins_apart():
    swapped = SCHEMATIC.replace("w=0.5", "w=3")
    with pytest.raises(MeasureError):
        spe_split.schematic_order(EXTRACTED, swapped, "pfd_dyn")


def test_extra_drawn_device_fails():
    extra = EXTRACTED.replace(".ends", "X3 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(MeasureError):
        spe_split.schematic_order(extra, SCHEMATIC, "pfd_dyn")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        spe_split.mosfets(SCHEMATIC, "cp_sb")


def test_device_names_follow_ngspice():
    names = spe_split.device_names(SCHEMATIC, ["xpfd"])
    assert names[0] == "m.xpfd.xp1.msky130_fd_pr__pfet_01v8"
    assert len(names) == 3


# ------------------------------------------------------------------
# Offsets and headers
# ------------------------------------------------------------------

LOG = """Circuit: spe
@m.xpfd.xp1.msky130_fd_pr__pfet_01v8[delvto] = -3.763574107e-02
@m.xpfd.xn1.msky130_fd_pr__nfet_01v8[delvto] = 1.25e-03
"""


def test_offsets_read_with_sign_and_size():
    names = ["m.xpfd.xn1.msky130_fd_pr__nfet_01v8", "m.xpfd.xp1.msky130_fd_pr__pfet_01v8"]
    values = spe_split.read_offsets(LOG, names)
    assert values[names[1]] == pytest.approx(-37.63574107e-3)
    assert values[names[0]] == pytest.approx(1.25e-3)


def test_missing_offset_fails():
    with pytest.raises(MeasureError):
        spe_split.read_offsets(LOG, ["m.xpfd.xn2.msky130_fd_pr__nfet_01v8"])


def test_garbled_offset_fails():
    with pytest.raises(MeasureError):
        spe_split.read_offsets(LOG.replace("1.25e-03", "1.2.5"), ["m.xpfd.xn1.msky130_fd_pr__nfet_01v8"])


def test_nominal_header_switches_mismatch_off():
    text = spe_split.nominal_header(".option seed=3\n.param MC_MM_SWITCH=1\n")
    assert ".param MC_MM_SWITCH=0" in text and "=1" not in text
    with pytest.raises(MeasureError):
        spe_split.nominal_header(".option seed=3\n")


def test_alter_cards_only_for_held_devices():
    values = {"m.xpfd.xn1.msky130_fd_pr__nfet_01v8": 0.01, "m.xbuf16.xn1.msky130_fd_pr__nfet_01v8": -0.02}
    assert len(spe_split.alter_lines("search", values)) == 1
    cards = spe_split.alter_lines("sweep", values)
    assert "alter @m.xpfd.xn1.msky130_fd_pr__nfet_01v8[delvto] = 1.000000000e-02" in cards
    assert len(cards) == 2


def test_pump_groups_split_the_drive_from_the_sources():
    drive, sources = spe_split.GROUPS["pump_drive"], spe_split.GROUPS["pump_sources"]
    assert spe_split.in_group("m.xpump.xpdc.msky130_fd_pr__pfet_01v8", drive)
    assert not spe_split.in_group("m.xpump.xpdc1.msky130_fd_pr__pfet_01v8", drive)
    assert spe_split.in_group("m.xpump.xps07.msky130_fd_pr__pfet_01v8_lvt", sources)
    assert not spe_split.in_group("m.xpump.xpsa.msky130_fd_pr__pfet_01v8", sources)
    assert not spe_split.in_group("m.xpfd.xps07.msky130_fd_pr__pfet_01v8_lvt", sources)
