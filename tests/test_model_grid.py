# ------------------------------------------------------------------
# test_model_grid.py   known answers for the model grid verdicts
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_grid  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

PERIOD = 5e-9


def row(time, period=PERIOD, delay=PERIOD, band=0, lock_ok=0, cal_fail=0):
    return {"time": time, "period": period, "delay": delay, "vctrl": 0.8, "band": band, "lead": 0, "lag": 0,
            "lock": lock_ok, "early": 0, "rail": 0, "lock_ok": lock_ok, "cal_fail": cal_fail}


def write_trace(path, rows, reset_rows=2):
    with open(path, "w") as handle:
        handle.write("# time_s period_s delay_s vctrl_v band lead lag lock early rail lock_ok cal_fail\n")
        for _ in range(reset_rows):
            handle.write("0.0 0.0 5e-09 0.8 x 0 0 0 0 0 x x\n")
        for entry in rows:
            handle.write(" ".join(f"{entry[name]:.6e}" for name in model_grid.TRACE_FIELDS) + "\n")


# ------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------

def test_trace_reads_unknown_logic_as_minus_one(tmp_path):
    path = tmp_path / "run.trace"
    write_trace(path, [row(k * PERIOD) for k in range(3)])
    rows = model_grid.read_trace(str(path))
    assert rows[0]["band"] == -1 and rows[0]["lock_ok"] == -1
    assert rows[-1]["time"] == pytest.approx(2 * PERIOD)


def test_a_garbled_trace_fails(tmp_path):
    path = tmp_path / "run.trace"
    write_trace(path, [row(k * PERIOD) for k in range(3)])
    with open(path, "a") as handle:
        handle.write("x 5e-9 5e-9 0.8 0 0 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError):
        model_grid.read_trace(str(path))
    with pytest.raises(MeasureError):
        model_grid.read_trace(str(tmp_path / "missing.trace"))


def test_relock_counts_from_the_step_to_the_lasting_lock():
    rows = [row(k * PERIOD, lock_ok=1 if k < 10 or k >= 40 else 0) for k in range(60)]
    assert model_grid.relock_cycles(rows, 10) == 30
    rows[-1]["lock_ok"] = 0
    assert model_grid.relock_cycles(rows, 10) == model_grid.NOT_LOCKED


def test_period_step_and_jump_rows():
    rows = [row(k * PERIOD) for k in range(20)]
    for k in range(12, 20):
        rows[k]["period"] = 1.02 * PERIOD
    assert model_grid.period_step_row(rows, PERIOD, 1.02 * PERIOD) == 12
    moments = [k * PERIOD + (0.5e-9 if k >= 7 else 0.0) for k in range(20)]
    jumped = [row(moment) for moment in moments]
    assert model_grid.jump_row(jumped, PERIOD, 0.5e-9) == 7
    with pytest.raises(MeasureError):
        model_grid.jump_row([row(k * PERIOD) for k in range(20)], PERIOD, 0.5e-9)


def fifty_megahertz(restarts, locked_early=False):
    rows = []
    for k in range(100):
        band = (k // 5) % 4 if k // 20 < restarts else 0
        rows.append(row(k * 4 * PERIOD, band=band, cal_fail=1 if k >= 18 else 0,
                        lock_ok=1 if locked_early and k == 50 else 0))
    for k in range(100, 160):
        rows.append(row(k * 4 * PERIOD, lock_ok=1 if k >= 130 else 0))
    return rows


def test_fifty_megahertz_must_keep_failing_then_lock():
    assert model_grid.failed_then_locked(fifty_megahertz(4), 100) == (True, 30)
    assert model_grid.failed_then_locked(fifty_megahertz(1), 100)[0] is False
    assert model_grid.failed_then_locked(fifty_megahertz(4, locked_early=True), 100)[0] is False


def test_corrections_from_a_trace():
    rows = [row(k * PERIOD, delay=PERIOD + (10e-12 if k >= 8 else 0.0)) for k in range(20)]
    assert model_grid.corrections_from_trace(rows, 8, 4, 3) == [pytest.approx(10e-12)] * 3
    with pytest.raises(MeasureError):
        model_grid.corrections_from_trace(rows, 8, 4, 30)


# ------------------------------------------------------------------
# Printed results
# ------------------------------------------------------------------

def test_sweep_cases_and_totals():
    text = "case 0 214 0 0 1.0126 0\ncase 1 -1 1 3 0.0000 2\nfalse_locks = 0\nlock_ok_errors = 1\n"
    cases, totals = model_grid.sweep_cases(text, 2)
    assert cases[1] == {"lock_cycles": -1, "cal_fail": 1, "band": 3, "first_ratio": 0.0, "drops": 2}
    assert totals["lock_ok_errors"] == 1


def test_missing_cases_or_totals_fail():
    with pytest.raises(MeasureError):
        model_grid.sweep_cases("case 0 214 0 0 1.0126 0\nfalse_locks = 0\nlock_ok_errors = 0\n", 2)
    with pytest.raises(MeasureError):
        model_grid.sweep_cases("case 0 214 0 0 1.0126 0\n", 1)
    with pytest.raises(MeasureError):
        model_grid.summary("lock_cycle = 12\n")


def test_sweep_periods_span_100_to_200_mhz():
    periods = model_grid.sweep_periods()
    assert 1 / periods[0] == pytest.approx(100e6)
    assert 1 / periods[-1] <= 200e6 * (1 + 1e-9)
    assert len(periods) == 139


def test_release_periods_start_where_the_fast_preset_reads_lead():
    periods = model_grid.release_periods(4.4e-9, 9e-9)
    assert periods[0] == pytest.approx(4.4e-9 / 0.8 * 1.01)
    assert periods[-1] == pytest.approx(9e-9 * 0.99)
    assert model_grid.release_periods(9e-9, 9.5e-9) == []


# ------------------------------------------------------------------
# Chosen band
# ------------------------------------------------------------------

def locked_in(band, lock_ok=1):
    return {"band": band, "lock_ok": lock_ok, "lock_cycle": 300, "cal_fail": 0, "false_locks": 0,
            "lock_ok_errors": 0}


def test_the_chosen_band_is_the_one_every_locked_run_ends_in():
    assert model_grid.chosen_band([locked_in(2), locked_in(2), locked_in(0, lock_ok=0)]) == 2
    assert model_grid.chosen_band([locked_in(1, lock_ok=0), locked_in(3)]) == 3


def test_runs_in_different_bands_fail_in_either_order():
    with pytest.raises(MeasureError):
        model_grid.chosen_band([locked_in(1), locked_in(2)])
    with pytest.raises(MeasureError):
        model_grid.chosen_band([locked_in(2), locked_in(1)])


def test_no_locked_run_fails():
    with pytest.raises(MeasureError):
        model_grid.chosen_band([locked_in(1, lock_ok=0)])
    with pytest.raises(MeasureError):
        model_grid.chosen_band([])
