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


# ------------------------------------------------------------------
# Gap runs inside bench loop
# ------------------------------------------------------------------

import threading  # noqa: E402

import run_loop  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

START = {"start_delay_ns": 4.2, "start_error_ps": 800.0, "hold_error_ps": 6.0, "cycle_jump_ps": 0.05,
         "final_error_ps": -2.0, "cycles": 63, "lock_asserted": 1, "duty_min_pct": 51.0, "duty_max_pct": 52.0}


def gap_result(fe_gap):
    near = {"band": 1, "vctrl": 0.9, "zero_skew": 2e-12, "zero_skew_buffered": -3e-12}
    return {"near": near, "fallback": 0, "errors": [1e-12, 0.5e-12], "final": fe_gap - 3e-12, "gain": 0.1,
            "fe_gap": fe_gap}


def run_bench(monkeypatch, tmp_path, gaps, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27c")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "c.spice")
    held = []

    def run_deck(work, name, text, table, stop, seed=True, slots=None):
        assert isinstance(slots, type(threading.BoundedSemaphore(1)))
        held.append(work)
        return 0

    def measure(root, folder, corner, vdd, period, header, netlist, slots=None):
        # the 100 MHz run holds its slot throughout, the 200 MHz run takes one for its loop run
        assert (slots is None) == (round(1e-6 / period) == 100)
        result = gaps[round(1e-6 / period)]
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(run_loop, "run_deck", run_deck)
    monkeypatch.setattr(run_loop.run_gap, "measure", measure)
    monkeypatch.setattr(run_loop.loop_figures, "start_figures", lambda path, vdd: dict(START))
    code = run_loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, printed, held


@pytest.mark.parametrize("gap100, gap200", [(3.1e-12, 1.2e-12), (0.6e-12, 1.9e-12)])
def test_loop_prints_the_worse_gap_and_the_200_mhz_gap(monkeypatch, tmp_path, capsys, gap100, gap200):
    code, printed, held = run_bench(monkeypatch, tmp_path, {100: gap_result(gap100), 200: gap_result(gap200)},
                                    capsys)
    assert code == 0 and len(held) == 2
    assert float(printed["fe_gap_ps"]) == pytest.approx(max(gap100, gap200) * 1e12, rel=1e-3)
    assert float(printed["fe_gap_200_ps"]) == pytest.approx(gap200 * 1e12, rel=1e-3)
    assert float(printed["gap100_fe_gap_ps"]) == pytest.approx(gap100 * 1e12, rel=1e-3)
    assert printed["gap200_band"] == "1"


def test_a_failed_gap_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    code, printed, _ = run_bench(monkeypatch, tmp_path, {100: MeasureError("no table"), 200: gap_result(1e-12)},
                                 capsys)
    assert code == 1
    assert "fe_gap_ps" not in printed


def test_run_deck_holds_a_slot_for_its_runs(monkeypatch, tmp_path):
    slots = threading.BoundedSemaphore(1)
    seen = []

    def ngspice(work, name):
        seen.append(slots.acquire(blocking=False))
        with open(os.path.join(work, "loop.txt"), "w") as handle:
            handle.write("time v\n0 0\n1e-08 0\n")
        open(os.path.join(work, f"{name}.log"), "w").close()
        return 0

    monkeypatch.setattr(run_loop, "ngspice", ngspice)
    run_loop.run_deck(str(tmp_path), "loop", "* deck\n.control\n.endc\n", "loop.txt", 1e-8, seed=False, slots=slots)
    assert seen == [False]
    assert slots.acquire(blocking=False)
