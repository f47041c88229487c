# ------------------------------------------------------------------
# test_run_logs.py   log and table checks of the bench scripts
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import first_pulse  # noqa: E402
import run_locked  # noqa: E402
import run_rj  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
CLEAN = "Initial Transient Solution\nNo. of Data Rows : 11\n"


def abort_log():
    with open(os.path.join(CASES, "ngspice_abort.log")) as handle:
        return handle.read()


def write_table(path, names, stop, rows=11):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index in range(rows):
            handle.write(" ".join([f"{stop * index / (rows - 1):.8e}"] + ["0.9"] * len(names)) + "\n")


def fake_call(monkeypatch, module, log_text):
    """ngspice that writes log_text and exits 0."""
    def call(argv, cwd, stdout, stderr, **_):
        stdout.write(log_text)
        return 0
    monkeypatch.setattr(module.subprocess, "call", call)


# ------------------------------------------------------------------
# first_pulse.py
# ------------------------------------------------------------------

def test_first_pulse_refuses_the_real_abort(monkeypatch, tmp_path):
    fake_call(monkeypatch, first_pulse, abort_log())
    with pytest.raises(MeasureError):
        first_pulse.run(str(tmp_path), "d0p90", "* deck\n.end\n")


def test_first_pulse_accepts_a_clean_log(monkeypatch, tmp_path):
    fake_call(monkeypatch, first_pulse, CLEAN)
    assert first_pulse.run(str(tmp_path), "d0p90", "* deck\n.end\n") == str(tmp_path / "d0p90")


def test_first_pulse_reads_a_whole_table(tmp_path):
    write_table(tmp_path / "pulse.txt", ["ck0", "ck16"], 19.5e-9)
    columns, time_name = first_pulse.read_run(str(tmp_path), "pulse.txt", 19.5e-9)
    assert columns[time_name][-1] == pytest.approx(19.5e-9)


def test_first_pulse_refuses_a_truncated_table(tmp_path):
    write_table(tmp_path / "hold.txt", ["ck0", "ck16", "vctrl"], 60e-9)
    with pytest.raises(MeasureError, match="before its stop time"):
        first_pulse.read_run(str(tmp_path), "hold.txt", 77e-9)


# ------------------------------------------------------------------
# run_locked.py
# ------------------------------------------------------------------

@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_locked_refuses_the_real_abort(monkeypatch, tmp_path):
    fake_call(monkeypatch, run_locked, abort_log())
    with pytest.raises(MeasureError):
        run_locked.run_ngspice(str(tmp_path), "held.sp")


def test_locked_refuses_a_truncated_held_table(monkeypatch, tmp_path, signoff_env):
    def run_ngspice(folder, deck_name):
        write_table(os.path.join(folder, "held.txt"), ["ck0", "ck16", "vctrl"], 40e-9)
    monkeypatch.setattr(run_locked, "run_ngspice", run_ngspice)
    with pytest.raises(MeasureError, match="before its stop time"):
        run_locked.held_points(ROOT, str(tmp_path), 1.8, run_locked.SWEEP[:3])


def test_locked_refuses_a_truncated_loop_table(monkeypatch, tmp_path, signoff_env):
    def run_ngspice(folder, deck_name):
        write_table(os.path.join(folder, "locked.txt"), ["refsrc", "ph0"], 100e-9)
    monkeypatch.setattr(run_locked, "run_ngspice", run_ngspice)
    with pytest.raises(MeasureError, match="before its stop time"):
        run_locked.locked_run(ROOT, str(tmp_path), 1.8, 0, 0.9, 0.0, 120e-9, 120e-9, 50e-12)
    columns = run_locked.locked_run(ROOT, str(tmp_path), 1.8, 0, 0.9, 0.0, 100e-9, 100e-9, 50e-12)
    assert columns["time"][-1] == pytest.approx(100e-9)


# ------------------------------------------------------------------
# run_rj.py
# ------------------------------------------------------------------

def test_rj_refuses_the_real_abort(monkeypatch, tmp_path):
    fake_call(monkeypatch, run_rj, abort_log())
    with pytest.raises(MeasureError):
        run_rj.run_ngspice(str(tmp_path), "kicks.sp")


def test_rj_returns_a_clean_log(monkeypatch, tmp_path):
    fake_call(monkeypatch, run_rj, CLEAN + "Using SPARSE 1.3 as Direct Linear Solver\n")
    assert "SPARSE" in run_rj.run_ngspice(str(tmp_path), "noise.sp")


def test_rj_refuses_a_truncated_table(tmp_path):
    write_table(tmp_path / "kicks.txt", ["refsrc"], 80e-9)
    with pytest.raises(MeasureError, match="before its stop time"):
        run_rj.read_run(str(tmp_path), "kicks.txt", 90e-9)
    assert run_rj.read_run(str(tmp_path), "kicks.txt", 80e-9)["time"][-1] == pytest.approx(80e-9)
