# ------------------------------------------------------------------
# test_model_bench.py   model parameters of bench agree
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_fits  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

PERIOD = 5e-9
LEVELS = [0.6 + 0.05 * k for k in range(9)]


def line(lock_at):
    return [(v, PERIOD + 10e-9 * (v - lock_at)) for v in LEVELS]


def fits(lines):
    pump = [(v, 20e-6, 20e-6) for v in LEVELS]
    return {
        "vdd": 1.8, "c_loop": 1.5e-12, "preset_fast": 0.7, "preset_slow": 0.9,
        "rail_fast": 0.65, "rail_slow": 0.95, "pfd_reset": 160e-12, "ref_delay": 1e-9,
        "line": lines, "pump": {band: pump for band in range(4)}, "clamp": [(v, 0.0) for v in LEVELS],
        "charge": {band: [(0.6, 2.0), (1.0, 2.0)] for band in lines},
    }


def test_band_with_most_room_is_chosen_in_either_order():
    assert model_bench.agree_band(fits({0: line(0.86), 1: line(0.8)}), PERIOD)[0] == 1
    assert model_bench.agree_band(fits({0: line(0.8), 1: line(0.74)}), PERIOD)[0] == 0


def test_chosen_line_stands_in_for_bands_not_fitted():
    text = model_bench.agree_parameters(fits({0: line(0.95), 1: line(0.8)}), PERIOD)
    assert text.startswith("# line of band 1 stands in for bands 2 3, not fitted\n"
                           "# charge of band 1 stands in for bands 2 3, not fitted\n")
    read = model_fits.read_parameters(text)
    assert sorted(read["line"]) == [0, 1, 2, 3]
    assert read["line"][2] == pytest.approx(read["line"][1])
    assert read["line"][3] == pytest.approx(read["line"][1])
    assert read["line"][0] != pytest.approx(read["line"][1])


def test_all_bands_fitted_need_no_stand_in():
    lines = {band: line(0.95 - 0.05 * band) for band in range(4)}
    assert not model_bench.agree_parameters(fits(lines), PERIOD).startswith("# line of band")


def test_no_band_between_the_presets_fails():
    with pytest.raises(MeasureError):
        model_bench.agree_parameters(fits({0: line(0.95), 1: line(0.65)}), PERIOD)


# ------------------------------------------------------------------
# Fits made once
# ------------------------------------------------------------------

ROOT = os.path.join(os.path.dirname(__file__), "..")


@pytest.fixture
def fake_runs(monkeypatch):
    """Replace ngspice and the fit readers, and log the folders of each
    batch of runs. A band's line is 3 ns a band slower at every level."""
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    runs = []
    short = set()

    def run_all(jobs, processes=2):
        runs.append([os.path.basename(folder) for folder, _ in jobs])
        for folder, _ in jobs:
            open(os.path.join(folder, "run.log"), "w").close()

    def plateau_delays(path, vdd, timed):
        band = int(os.path.basename(os.path.dirname(path))[len("fit_line_b"):])
        if band in short:
            short.discard(band)
            raise model_fits.PlateauShort(f"band {band} short")
        return [3e-9 * (band + 1) + 0.5e-9 * k for k in range(len(timed))]

    printed = {"v(vpre)": [0.675, 1.035], "c_loop": [1.47e-12]}
    monkeypatch.setattr(model_bench, "run_all", run_all)
    monkeypatch.setattr(model_bench.ngspice_log, "check_table", lambda path, stop: stop)
    monkeypatch.setattr(model_fits, "printed_values", lambda text, name: printed[name])
    monkeypatch.setattr(model_fits, "read_ramps", lambda *args: {band: None for band in range(4)})
    monkeypatch.setattr(model_fits, "ramp_curves", lambda sweep: ([20e-6] * 46, [21e-6] * 46, [0.0] * 46))
    monkeypatch.setattr(model_fits, "ramp_rails", lambda *args: (0.63, 1.08))
    monkeypatch.setattr(model_fits, "pfd_overlap", lambda *args: (160e-12, 204e-12))
    monkeypatch.setattr(model_fits, "plateau_delays", plateau_delays)
    monkeypatch.setattr(model_fits, "reference_delay", lambda *args: 1.05e-9)
    monkeypatch.setattr(model_fits, "charge_gain", lambda path, windows, vdd: 41e-6)
    return runs, short, printed


def read(path):
    with open(path) as handle:
        return handle.read()


def test_added_band_reuses_the_block_fits(fake_runs, tmp_path):
    runs, _, _ = fake_runs
    fits = model_bench.run_fits(ROOT, str(tmp_path), 1.8, bands=(0, 1))
    assert runs == [["fit_pump", "fit_pfd"], ["fit_line_b0", "fit_line_b1", "fit_charge_b0_l0", "fit_charge_b0_l1",
                    "fit_charge_b1_l0", "fit_charge_b1_l1"]]
    assert fits["charge"][1][0][1] == pytest.approx(2.0)
    band0 = list(fits["line"][0])
    model_bench.add_lines(ROOT, str(tmp_path), fits, (2,))
    assert runs[2:] == [["fit_line_b2"]]
    assert sorted(fits["line"]) == [0, 1, 2]
    assert fits["line"][0] == band0
    assert fits["line"][2][0][1] == pytest.approx(9e-9)
    assert fits["ref_delay"] == pytest.approx(1.05e-9)


def test_added_band_writes_the_deck_of_a_fresh_fit(fake_runs, tmp_path):
    fits = model_bench.run_fits(ROOT, str(tmp_path / "once"), 1.8, bands=(0, 1))
    model_bench.add_lines(ROOT, str(tmp_path / "once"), fits, (2,))
    fresh = model_bench.run_fits(ROOT, str(tmp_path / "fresh"), 1.8, bands=(0, 2))
    added = read(tmp_path / "once" / "fit_line_b2" / "line.sp")
    assert added == read(tmp_path / "fresh" / "fit_line_b2" / "line.sp")
    assert added != read(tmp_path / "once" / "fit_line_b1" / "line.sp")
    assert fits["line"][2] == fresh["line"][2]


def test_agree_fits_runs_the_block_fits_once(fake_runs, monkeypatch, tmp_path):
    runs, _, _ = fake_runs
    monkeypatch.setattr(model_bench.model_agree, "higher_band_may_win", lambda lines, *args: max(lines) < 2)
    fits = model_bench.agree_fits(ROOT, str(tmp_path), 1.8, PERIOD)
    assert runs == [["fit_pump", "fit_pfd"], ["fit_line_b0", "fit_line_b1"], ["fit_line_b2"],
                    ["fit_charge_b0_l0", "fit_charge_b0_l1"]]
    assert sorted(fits["charge"]) == [0]
    assert sorted(fits["line"]) == [0, 1, 2]


def test_short_plateau_runs_that_band_again_alone(fake_runs, tmp_path):
    runs, short, _ = fake_runs
    fits = model_bench.run_fits(ROOT, str(tmp_path), 1.8, bands=(0, 1))
    first = read(tmp_path / "fit_line_b1" / "line.sp")
    short.add(2)
    model_bench.add_lines(ROOT, str(tmp_path), fits, (2,))
    assert runs[2:] == [["fit_line_b2"], ["fit_line_b2"]]
    assert sorted(fits["line"]) == [0, 1, 2]
    assert read(tmp_path / "fit_line_b1" / "line.sp") == first


def test_band_short_at_every_margin_fails(fake_runs, monkeypatch, tmp_path):
    fits = model_bench.run_fits(ROOT, str(tmp_path), 1.8, bands=(0, 1))

    def always_short(path, vdd, timed):
        raise model_fits.PlateauShort("band 2 short")

    monkeypatch.setattr(model_fits, "plateau_delays", always_short)
    with pytest.raises(MeasureError):
        model_bench.add_lines(ROOT, str(tmp_path), fits, (2,))
    assert 2 not in fits["line"]


def test_one_preset_printed_fails(fake_runs, tmp_path):
    _, _, printed = fake_runs
    printed["v(vpre)"] = [0.675]
    with pytest.raises(MeasureError):
        model_bench.run_fits(ROOT, str(tmp_path), 1.8, bands=(0, 1))


# ------------------------------------------------------------------
# Logs and tables
# ------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases")


class Finished:
    """A Popen that has already written its log."""

    def __init__(self, argv, cwd, stdout, stderr, text=None):
        with open(os.path.join(CASES, "ngspice_abort.log")) as handle:
            stdout.write(handle.read() if os.path.basename(cwd) == "abort" else "No. of Data Rows : 10\n")

    def wait(self, timeout=None):
        return 0


def test_aborted_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.subprocess, "Popen", Finished)
    for name in ("clean", "abort"):
        (tmp_path / name).mkdir()
    model_bench.run_all([(str(tmp_path / "clean"), "run.sp")])
    with pytest.raises(MeasureError, match="abort"):
        model_bench.run_all([(str(tmp_path / "clean"), "run.sp"), (str(tmp_path / "abort"), "run.sp")])


def test_truncated_pump_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def run_all(jobs, processes=2):
        for folder, name in jobs:
            table = "pump.txt" if name == "pump.sp" else "pfd.txt"
            stop = 1e-6 if name == "pump.sp" else model_bench.PFD_STOP
            with open(os.path.join(folder, table), "w") as handle:
                handle.write("time a b\n" + "".join(f"{stop * k / 10:.6e} 0 0\n" for k in range(11)))

    monkeypatch.setattr(model_bench, "run_all", run_all)
    with pytest.raises(MeasureError, match="before its stop time"):
        model_bench.block_fits(ROOT, str(tmp_path), 1.8)


class Running:
    """A run that writes a fallback line and goes on until it is killed."""

    def __init__(self, argv, cwd, stdout, stderr, text=None):
        stdout.write("Warning: source stepping failed\nNote: Transient op started\n")
        stdout.flush()
        self.killed = False

    def wait(self, timeout=None):
        if self.killed:
            return -9
        raise subprocess.TimeoutExpired("ngspice", timeout)

    def kill(self):
        self.killed = True


def test_fallback_stops_the_run_early(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.subprocess, "Popen", Running)
    (tmp_path / "loop").mkdir()
    with pytest.raises(MeasureError, match="transient operating point"):
        model_bench.run_all([(str(tmp_path / "loop"), "run.sp")])


def test_short_plateau_retries_the_line_without_the_charges(fake_runs, tmp_path):
    runs, short, _ = fake_runs
    short.add(1)
    fits = model_bench.run_fits(ROOT, str(tmp_path), 1.8, bands=(0, 1))
    assert runs[1] == ["fit_line_b0", "fit_line_b1", "fit_charge_b0_l0", "fit_charge_b0_l1",
                       "fit_charge_b1_l0", "fit_charge_b1_l1"]
    assert runs[2:] == [["fit_line_b1"]]
    assert sorted(fits["line"]) == [0, 1] and sorted(fits["charge"]) == [0, 1]
