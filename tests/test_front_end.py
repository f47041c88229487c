# ------------------------------------------------------------------
# test_front_end.py   cycle sources and checked runs of the front end
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import front_end  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

PERIOD = 5e-9
VDD = 1.8
CASES = os.path.join(os.path.dirname(__file__), "cases")


def rises(points, vdd=VDD):
    """Times at which a clock source leaves zero for vdd."""
    return [start for (start, low), (_, high) in zip(points, points[1:]) if low == 0.0 and high == vdd]


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------

def test_cycles_without_probe_hold_vctrl():
    sources, stop, step = front_end.sweep_sources(PERIOD, VDD, 1, 0.8, [-40e-12, 0.0, 40e-12])
    skewed = rises(sources["vrefb"])
    assert [moment - front_end.QUIET - cycle * PERIOD for cycle, moment in enumerate(skewed)] == pytest.approx(
        [-40e-12, 0.0, 40e-12], abs=1e-15)
    assert rises(sources["vrefa"]) == pytest.approx(
        [front_end.QUIET + cycle * PERIOD + PERIOD / 8 for cycle in range(3)])
    assert stop == pytest.approx(front_end.QUIET + 3.25 * PERIOD)
    assert step is None
    long_stop = front_end.sweep_sources(4 * PERIOD, VDD, 1, 0.8, [0.0])[1]
    assert long_stop == pytest.approx(front_end.QUIET + 3.5 * PERIOD + front_end.EXIT)
    short_stop = front_end.sweep_sources(4 * PERIOD, VDD, 1, 0.8, [0.0], exit=1.5e-9)[1]
    assert short_stop == pytest.approx(front_end.QUIET + 3.5 * PERIOD + 1.5e-9)
    assert {value for _, value in sources["vhold"]} == {0.8}
    assert sources["vband0"] == [(0.0, VDD)] and sources["vband1"] == [(0.0, 0.0)]


def test_probe_steps_vhold_between_the_cycles():
    sources, stop, step = front_end.sweep_sources(PERIOD, VDD, 2, 0.9, [-20e-12, 7e-12, 30e-12], probe_of=1)
    launches = rises(sources["vrefa"])
    assert len(launches) == 4
    skews = [moment - launch + PERIOD / 8 for moment, launch in zip(rises(sources["vrefb"]), launches)]
    assert skews == pytest.approx([-20e-12, 7e-12, 30e-12, 7e-12], abs=1e-15)
    assert step == pytest.approx(front_end.QUIET + 2 * PERIOD + 7 * PERIOD / 8 + front_end.EXIT)
    gap = launches[3] - launches[2] - PERIOD
    assert gap == pytest.approx(front_end.EXIT + front_end.PROBE_SETTLE)
    assert stop == pytest.approx(launches[3] - PERIOD / 8 + 1.25 * PERIOD)
    levels = [value for _, value in sources["vhold"]]
    assert levels[0] == pytest.approx(0.9) and levels[-1] == pytest.approx(0.92)
    assert min(moment for moment, value in sources["vhold"] if value > 0.91) == pytest.approx(step + 100e-12)


# ------------------------------------------------------------------
# Checked runs
# ------------------------------------------------------------------

DECK = """* title
.control
tran 5p 2.0e-08 0 1.0e-11
wrdata fine1.txt v(t0p)
.endc
.end
"""


def test_tables_name_each_table_and_its_stop():
    text = DECK.replace(".endc", "tran 5p 3e-08 0 4e-11\nwrdata coarse.txt v(t0p)\n.endc")
    assert front_end.tables(text) == [("fine1.txt", 2e-8), ("coarse.txt", 3e-8)]
    assert front_end.tables("* op only\n.control\nop\n.endc\n") == []
    with pytest.raises(MeasureError):
        front_end.tables("* title\n.control\nwrdata early.txt v(a)\ntran 5p 1e-8\n.endc\n")


def fake_ngspice(monkeypatch, log_text, table_stop, code=0):
    """ngspice that writes the given log and a table ending at table_stop."""
    def call(argv, cwd, stdout, stderr, env):
        stdout.write(log_text)
        with open(os.path.join(cwd, "fine1.txt"), "w") as handle:
            handle.write("time v(t0p)\n")
            for index in range(101):
                handle.write(f"{table_stop * index / 100:.8e} 0.9\n")
        return code
    monkeypatch.setattr(front_end.subprocess, "call", call)


def test_clean_run_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "No. of Data Rows : 101\n", 2e-8)
    assert front_end.run_deck(str(tmp_path), "fine1", DECK, "root") == str(tmp_path / "fine1.txt")


def test_real_abort_fails(monkeypatch, tmp_path):
    with open(os.path.join(CASES, "ngspice_abort.log")) as handle:
        fake_ngspice(monkeypatch, handle.read(), 2e-8)
    with pytest.raises(MeasureError):
        front_end.run_deck(str(tmp_path), "fine1", DECK, "root")


def test_abort_line_alone_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "tran simulation(s) aborted\n", 2e-8)
    with pytest.raises(MeasureError, match="aborted"):
        front_end.run_deck(str(tmp_path), "fine1", DECK, "root")


def test_truncated_table_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "No. of Data Rows : 101\n", 1.8e-8)
    with pytest.raises(MeasureError, match="before its stop time"):
        front_end.run_deck(str(tmp_path), "fine1", DECK, "root")


def test_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "No. of Data Rows : 101\n", 2e-8, code=1)
    with pytest.raises(MeasureError):
        front_end.run_deck(str(tmp_path), "fine1", DECK, "root")


def test_real_abort_deck_fails(tmp_path):
    with open(os.path.join(CASES, "ngspice_abort.sp")) as handle:
        text = handle.read().replace("ngspice_abort.txt", "abort.txt")
    with pytest.raises(MeasureError):
        front_end.run_deck(str(tmp_path), "abort", text, str(tmp_path))
