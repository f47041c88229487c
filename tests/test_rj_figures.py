# ------------------------------------------------------------------
# test_rj_figures.py   known answers for the kick timing of bench rj
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rj_figures  # noqa: E402

PERIOD = 5e-9
VDD = 1.8
STEP = 5e-12
RISE = 40e-12


def level_at(moment, rising_edges, falling_edges):
    """A clock with linear 40 ps edges, low before its first rising edge."""
    events = sorted([(edge, 1) for edge in rising_edges] + [(edge, 0) for edge in falling_edges])
    value = 0.0
    for edge, high in events:
        share = min(max((moment - edge) / RISE + 0.5, 0.0), 1.0)
        if moment >= edge - RISE / 2:
            value = share * VDD if high else (1.0 - share) * VDD
    return value


def path_columns(cycles, ck3_shift):
    """Waveforms of the path with fixed leads, and ck3 edges moved by ck3_shift[cycle]."""
    leads = {"bufx": 150e-12, "buf": 300e-12, "t3": 600e-12, "t2": 900e-12, "t1": 1200e-12,
             "ref": 1800e-12, "rxa": 1850e-12}
    stop = cycles * PERIOD + PERIOD
    time = [k * STEP for k in range(int(stop / STEP))]
    references = [1e-9 + cycle * PERIOD for cycle in range(cycles)]
    edges = [reference + 2e-9 for reference in references]
    columns = {"time": time}

    def clock(lead, shift_each=False):
        rising = [edge - lead + (ck3_shift[cycle] if shift_each else 0.0) for cycle, edge in enumerate(edges)]
        falling = [edge + PERIOD / 2 for edge in rising]
        return [level_at(moment, rising, falling) for moment in time]

    columns["refsrc"] = clock(2e-9)
    columns["ck3"] = clock(0.0, shift_each=True)
    columns["bufx"] = clock(leads["bufx"])
    for name, plus, minus in (("buf", "bufa", "bufb"), ("t3", "t3p", "t3n"), ("t2", "t2p", "t2n"),
                              ("t1", "t1p", "t1n"), ("ref", "refp", "refn")):
        columns[plus] = clock(leads[name])
        columns[minus] = [VDD - value for value in columns[plus]]
    columns["rxa"] = clock(leads["rxa"])
    return columns, references


def test_cycle_timing_reads_leads_and_stage_delay():
    columns, references = path_columns(3, [0.0, 0.0, 0.0])
    timing = rj_figures.cycle_timing(columns, VDD, references[1], references[2])
    assert timing["offset"] == pytest.approx(2e-9, abs=0.05e-12)
    assert timing["leads"]["buffer_x"] == pytest.approx(150e-12, abs=0.05e-12)
    assert timing["leads"]["stage"] == pytest.approx(900e-12, abs=0.05e-12)
    assert timing["leads"]["rx_a"] == pytest.approx(1850e-12, abs=0.05e-12)
    assert timing["stage"] == pytest.approx(300e-12, abs=0.05e-12)


def test_late_edge_gives_positive_sensitivity_and_early_negative():
    shifts = [0.0, 3e-12, 0.0, -2e-12, 0.0]
    columns, references = path_columns(5, shifts)
    schedule = [None, ("stage", references[1] + 1.1e-9, 0.2e-15), None,
                ("stage", references[3] + 1.1e-9, 0.2e-15), None]
    results, spread = rj_figures.kick_sensitivity(columns, VDD, schedule, references, PERIOD)
    assert [name for name, _, _, _ in results] == ["stage", "stage"]
    assert results[0][3] == pytest.approx(3e-12 / 0.2e-15, rel=1e-3)
    assert results[1][3] == pytest.approx(-2e-12 / 0.2e-15, rel=1e-3)
    # kick time against the stage crossing, 900 ps before ck3
    assert results[0][1] == pytest.approx(1.1e-9 - (2e-9 - 900e-12), abs=0.05e-12)
    assert spread == pytest.approx(0.0, abs=0.05e-12)


def test_drift_of_the_quiet_cycles_drops_out():
    drift = [cycle * 1e-12 + (cycle * 0.2e-12) ** 2 / 1e-12 for cycle in range(7)]
    shifts = list(drift)
    shifts[3] += 2e-12
    columns, references = path_columns(7, shifts)
    schedule = [None, None, None, ("buffer_x", references[3] + 1.9e-9, 0.1e-15), None, None, None]
    results, _ = rj_figures.kick_sensitivity(columns, VDD, schedule, references, PERIOD)
    assert results[0][3] == pytest.approx(2e-12 / 0.1e-15, rel=2e-3)


def test_kicks_without_a_leading_quiet_cycle_fail():
    columns, references = path_columns(3, [0.0, 0.0, 0.0])
    schedule = [("stage", references[0] + 1e-9, 0.2e-15), None, None]
    with pytest.raises(rj_figures.MeasureError):
        rj_figures.kick_sensitivity(columns, VDD, schedule, references, PERIOD)


def test_missing_signal_fails():
    columns, references = path_columns(3, [0.0, 0.0, 0.0])
    del columns["bufx"]
    with pytest.raises(rj_figures.MeasureError):
        rj_figures.cycle_timing(columns, VDD, references[1], references[2])


def test_line_gain_of_an_exponential_delay():
    held = [(0.4, 3e-9 * math.exp(2.0 * 0.4)), (0.5, 3e-9 * math.exp(2.0 * 0.5)), (0.6, 3e-9 * math.exp(2.0 * 0.6))]
    assert rj_figures.line_gain(held, 0.5) == pytest.approx(2.0 * 3e-9 * math.exp(1.0), rel=1e-9)


def test_quadratic_through_unequal_points_in_either_order():
    points = [(0.0, 1.0), (1.0, 2.0), (3.0, 10.0)]
    value, slope = rj_figures.quadratic_at(points, 2.0)
    assert (value, slope) == pytest.approx((5.0, 4.0), rel=1e-12)
    assert rj_figures.quadratic_at(points[::-1], 2.0) == pytest.approx((5.0, 4.0), rel=1e-12)
