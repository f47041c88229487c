# ------------------------------------------------------------------
# test_buffer_split.py   stages, decks and figures of the buffer split
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import buffer_split  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

RULE = "* " + "-" * 66

CELL = f"""* cells
.subckt phase_buf inp inn out vbn vdd vss

{RULE}
* Input pair
{RULE}

xt   s   vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5   $ tail
xm1  a   inp s   vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
xm2  b   inn s   vss sky130_fd_pr__nfet_01v8 w=3 l=0.3

{RULE}
* Output drivers
{RULE}

xn   out a   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp   out a   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15

{RULE}
* Wire estimates
{RULE}

cw_a a   vss 1f
.ends phase_buf
"""

DECK = """* bench
.param MC_MM_SWITCH=1
.include cells.spice
xbufa t2p t2n out_a vbn vdd_a 0 phase_buf
xbufb t2p t2n out_b vbn vdd_b 0 phase_buf
.end
"""

LOG = """Circuit: bench
a_r1                =  1.000000e-08 targ=  1.000000e-08
b_r1                =  9.990000e-09
a_f1                =  1.200000e-08
b_f1                =  1.200300e-08
"""


# ------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------

def test_devices_group_by_section_title():
    ports, groups = buffer_split.stages(CELL)
    assert ports == ["inp", "inn", "out", "vbn", "vdd", "vss"]
    assert [title for title, _ in groups] == ["Input pair", "Output drivers"]
    assert [line.split()[0] for line in groups[0][1]] == ["xt", "xm1", "xm2"]
    assert "$" not in groups[0][1][0]


def test_a_cell_without_titles_fails():
    bare = CELL.replace("* Input pair", "* input").replace("* Output drivers", "* output")
    bare = bare.replace(RULE + "\n", "")
    with pytest.raises(MeasureError):
        buffer_split.stages(bare)


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError):
        buffer_split.stages(CELL.replace("phase_buf", "other_buf"))


def test_split_cell_scopes_mismatch_by_stage():
    text, names = buffer_split.split_cells(CELL)
    assert names == ["Input pair", "Output drivers"]
    assert ".subckt phase_buf_stage1 s vbn vss a inp b inn mismatch_factor=1" in text
    assert "xstage2 out a vss vdd phase_buf_stage2 mismatch_factor={m2}" in text
    assert ".subckt phase_buf_split inp inn out vbn vdd vss m1=1 m2=1" in text
    assert "cw_a a   vss 1f" in text


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def test_variant_keeps_buffer_b_free_of_mismatch():
    deck = buffer_split.variant_deck(DECK, "phase_buf", [0, 1])
    assert "xbufa t2p t2n out_a vbn vdd_a 0 phase_buf_split m1=0 m2=1" in deck
    assert "xbufb t2p t2n out_b vbn vdd_b 0 phase_buf_split m1=0 m2=0" in deck


def test_a_deck_without_both_buffers_fails():
    with pytest.raises(MeasureError):
        buffer_split.variant_deck(DECK.replace("xbufb", "xbufc"), "phase_buf", [1, 1])


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_edge_skews_keep_sign_and_scale():
    rise, fall = buffer_split.edge_skews(buffer_split.read_measures(LOG))
    assert rise == pytest.approx(10.0, abs=1e-6)
    assert fall == pytest.approx(-3.0, abs=1e-6)


def test_a_missing_or_garbled_measure_fails():
    with pytest.raises(MeasureError):
        buffer_split.read_measures(LOG.replace("b_f1", "b_x1"))
    with pytest.raises(MeasureError):
        buffer_split.read_measures(LOG.replace("9.990000e-09", "failed"))


def test_rms_over_seeds():
    table = buffer_split.summary({"whole": [(3.0, -4.0), (-3.0, 4.0)], "pair": [(0.0, 6.0), (0.0, -6.0)]})
    assert table["whole"] == pytest.approx((3.0, 4.0))
    assert table["pair"] == pytest.approx((0.0, 6.0))
    assert math.isclose(buffer_split.rms([1.0, 7.0]), 5.0)


def test_unequal_seed_counts_and_no_seed_fail():
    with pytest.raises(MeasureError):
        buffer_split.summary({"whole": [(1.0, 1.0)], "pair": [(1.0, 1.0), (2.0, 2.0)]})
    with pytest.raises(MeasureError):
        buffer_split.rms([])


def test_worse_edge_in_both_orders():
    assert buffer_split.worse_edge(2.0, -5.0) == 5.0
    assert buffer_split.worse_edge(-5.0, 2.0) == 5.0
