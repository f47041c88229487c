# ------------------------------------------------------------------
# test_run_locked.py   held sweep plan of the ripple and power benches
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_locked  # noqa: E402

VDD = 1.8


def fake_runs(monkeypatch, delays):
    """Replace the held deck by a table of delays a (band, share), and log each run's slots."""
    runs = []

    def held_points(root, folder, vdd, sweep):
        runs.append([(band, share) for band, share, _ in sweep])
        return [(band, share * vdd, delays[(band, share)]) for band, share, _ in sweep]

    monkeypatch.setattr(run_locked, "held_points", held_points)
    return runs


def delay_table(band0, band1):
    shares = [share for band, share, _ in run_locked.SWEEP if band == 0]
    table = {(0, share): delay for share, delay in zip(shares, band0)}
    table.update({(1, share): delay for share, delay in zip(shares, band1)})
    return table


def test_band_zero_alone_when_it_brackets(monkeypatch, capsys):
    runs = fake_runs(monkeypatch, delay_table((3.1e-9, 4.2e-9, 6.2e-9), (4.4e-9, 5.9e-9, 8.6e-9)))
    band, vstart = run_locked.held_sweep("root", "folder", VDD)
    assert band == 0
    assert len(runs) == 1 and {band for band, _ in runs[0]} == {0}
    assert run_locked.SLOW_HELD * VDD > vstart > (run_locked.FAST_PRESET + run_locked.SLOW_HELD) / 2 * VDD
    assert "held_b1" not in capsys.readouterr().out


def test_whole_sweep_when_band_zero_is_short(monkeypatch):
    runs = fake_runs(monkeypatch, delay_table((2.1e-9, 2.9e-9, 4.1e-9), (3.0e-9, 4.0e-9, 5.6e-9)))
    band, vstart = run_locked.held_sweep("root", "folder", VDD)
    assert band == 1
    assert len(runs) == 2 and [slot[:2] for slot in run_locked.SWEEP] == runs[1]


def test_band_zero_slots_lead_the_whole_sweep():
    band0 = [slot for slot in run_locked.SWEEP if slot[0] == 0]
    assert run_locked.SWEEP[:len(band0)] == band0


def test_band_one_taken_from_the_whole_sweep_when_band_zero_is_long(monkeypatch):
    runs = fake_runs(monkeypatch, delay_table((5.3e-9, 7.0e-9, 9.9e-9), (4.4e-9, 5.9e-9, 8.6e-9)))
    band, vstart = run_locked.held_sweep("root", "folder", VDD)
    assert band == 1
    assert len(runs) == 2 and {band for band, _ in runs[0]} == {0}
    assert run_locked.FAST_PRESET * VDD < vstart < (run_locked.FAST_PRESET + run_locked.SLOW_HELD) / 2 * VDD


def test_no_band_brackets_fails(monkeypatch):
    fake_runs(monkeypatch, delay_table((2.1e-9, 2.9e-9, 4.1e-9), (2.2e-9, 3.0e-9, 4.2e-9)))
    with pytest.raises(run_locked.figures.MeasureError):
        run_locked.held_sweep("root", "folder", VDD)


# ------------------------------------------------------------------
# Band that calibration takes, power bench
# ------------------------------------------------------------------

def test_power_keeps_band_zero_when_band_one_reads_inside_the_window(monkeypatch, capsys):
    runs = fake_runs(monkeypatch, delay_table((3.1e-9, 4.2e-9, 6.2e-9), (4.5e-9, 5.9e-9, 8.6e-9)))
    band, _ = run_locked.held_sweep("root", "folder", VDD, above=True)
    assert band == 0
    assert len(runs) == 1 and runs[0][-1] == (1, run_locked.FAST_PRESET)
    assert "logic_band = 0" in capsys.readouterr().out


def test_power_takes_band_one_when_its_fast_end_reads_lead(monkeypatch, capsys):
    runs = fake_runs(monkeypatch, delay_table((3.1e-9, 4.2e-9, 6.2e-9), (3.8e-9, 5.2e-9, 8.6e-9)))
    band, vstart = run_locked.held_sweep("root", "folder", VDD, above=True)
    assert band == 1
    assert len(runs) == 2 and [slot[:2] for slot in run_locked.SWEEP] == runs[1]
    assert run_locked.FAST_PRESET * VDD < vstart < (run_locked.FAST_PRESET + run_locked.SLOW_HELD) / 2 * VDD
    assert "logic_band = 1" in capsys.readouterr().out


def test_band_rule_threshold_is_eight_tenths_of_the_period():
    below = [(0, 0.7, 3.0e-9), (0, 0.8, 4.0e-9), (0, 0.9, 6.0e-9),
             (1, 0.7, 3.9e-9), (1, 0.8, 5.5e-9), (1, 0.9, 8.0e-9)]
    above = [(band, vctrl, 4.1e-9 if (band, vctrl) == (1, 0.7) else delay) for band, vctrl, delay in below]
    assert run_locked.logic_band(below, 5e-9) == 1
    assert run_locked.logic_band(above, 5e-9) == 0


def test_band_rule_without_the_reads_it_needs_fails():
    band_zero = [(0, 0.7, 3.0e-9), (0, 0.8, 4.0e-9), (0, 0.9, 6.0e-9)]
    with pytest.raises(run_locked.figures.MeasureError):
        run_locked.logic_band(band_zero, 5e-9)
    with pytest.raises(run_locked.figures.MeasureError):
        run_locked.logic_band(band_zero + [(1, 0.7, 3.5e-9)], 5e-9)
    with pytest.raises(run_locked.figures.MeasureError):
        run_locked.logic_band(band_zero + [(1, 0.7, 3.5e-9), (1, 0.8, 4.0e-9), (1, 0.9, 4.5e-9)], 5e-9)
    with pytest.raises(run_locked.figures.MeasureError):
        run_locked.logic_band([(0, 0.7, 6.0e-9), (0, 0.8, 7.0e-9), (0, 0.9, 8.0e-9)], 5e-9)
