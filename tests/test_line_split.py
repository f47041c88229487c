# ------------------------------------------------------------------
# test_line_split.py   devices set to nominal in each deck of bench line
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import front_end  # noqa: E402
import line_split  # noqa: E402
import run_line  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt vcdl_cell inp inn outp outn vbp vbn band0 band1 vdd vss
xm_inp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3
xm_tail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
.subckt phase_buf inp inn out vbn vdd vss
xm1 a inp t vss sky130_fd_pr__nfet_01v8 w=3 l=0.3
.ends
"""


def test_front_line_decks_hold_the_stage_16_path_alone():
    assert line_split.deck_instances("search", ("vcdl_cell",)) == [
        (name, "vcdl_cell") for name in ("xs14", "xs15", "xs16", "xs17")]
    assert [name for name, _ in line_split.deck_instances("refine", ("phase_buf",))] == ["xbuf15", "xbuf16"]


def test_cycle_decks_add_the_stage_0_path():
    names = [name for name, _ in line_split.deck_instances("fine2", ("vcdl_cell", "phase_buf"))]
    assert names == ["xs14", "xs15", "xs16", "xs17", "xs0", "xs1", "xbuf15", "xbuf16", "xbuf0"]


def test_line_deck_holds_every_stage_and_buffer():
    cells = line_split.deck_instances("line", ("vcdl_cell",))
    buffers = line_split.deck_instances("line", ("phase_buf",))
    assert len(cells) == 18 and cells[17] == ("xdut.xline.xs17", "vcdl_cell")
    assert len(buffers) == 17 and buffers[16] == ("xdut.xbuf16", "phase_buf")
    assert line_split.deck_instances("line", ()) == []


def test_device_names_follow_ngspice():
    names = line_split.device_names(NETLIST, [("xdut.xline.xs3", "vcdl_cell"), ("xbuf0", "phase_buf")])
    assert names == ["m.xdut.xline.xs3.xm_inp.msky130_fd_pr__nfet_01v8_lvt",
                     "m.xdut.xline.xs3.xm_tail.msky130_fd_pr__nfet_01v8",
                     "m.xbuf0.xm1.msky130_fd_pr__nfet_01v8"]


def test_variant_alters_only_the_chosen_cells(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    decks = {}

    def run_deck(folder, name, text, root):
        decks[name] = text

    def measure(root, folder, header, netlist_path, vdd, period):
        for name in ("search", "fine1", "line"):
            front_end.run_deck(folder, name, "* deck\n.control\ntran 1p 1n\n.endc\n", root)
        return {}

    monkeypatch.setattr(front_end, "run_deck", run_deck)
    monkeypatch.setattr(run_line, "measure", measure)
    values = {name: 0.01 for cell in ("vcdl_cell", "phase_buf")
              for name in line_split.device_names(NETLIST, line_split.deck_instances("line", (cell,))
                                                  + line_split.deck_instances("fine1", (cell,)))}
    line_split.run_variant("root", str(tmp_path), "header", str(netlist), 1.8, 5e-9, ("phase_buf",), values)
    assert front_end.run_deck is run_deck
    assert decks["search"].count("alter @") == 2
    assert decks["fine1"].count("alter @") == 3
    assert decks["line"].count("alter @") == 17
    assert "xs" not in "".join(line for line in decks["line"].splitlines() if line.startswith("alter"))
    with pytest.raises(MeasureError):
        line_split.run_variant("root", str(tmp_path), "header", str(netlist), 1.8, 5e-9, ("vcdl_cell",), {})
    assert front_end.run_deck is run_deck


def test_sample_without_vdd_fails(tmp_path, monkeypatch):
    sample = tmp_path / "sample"
    sample.mkdir()
    (sample / "header.spice").write_text("* tt\n.temp 27\n")
    (sample / "cells.spice").write_text(NETLIST)
    monkeypatch.setattr(sys, "argv", ["line_split.py", str(sample), "--out", str(tmp_path / "out")])
    with pytest.raises(MeasureError):
        line_split.main()
