# ------------------------------------------------------------------
# test_ngspice_log.py   log and table checks of ngspice runs
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ngspice_log  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

CLEAN = """Circuit: loop
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
hold_error_ps = 4.2
No. of Data Rows : 2000
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_clean_log_passes(tmp_path):
    ngspice_log.check_log(write(tmp_path, "clean.log", CLEAN))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.52e-07, timestep = 1.25e-19: trouble with node \"xdut.vctrl\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(ck0)",
    "ERROR: (internal)  This can't happen",
    "Note: Transient op started",
])
def test_failed_run_is_refused(tmp_path, line):
    with pytest.raises(MeasureError):
        ngspice_log.check_log(write(tmp_path, "bad.log", CLEAN + line + "\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        ngspice_log.check_log(str(tmp_path / "none.log"))


def test_full_table_passes(tmp_path):
    rows = "time v(ck0)\n" + "".join(f"{k * 1e-9:.6e} 0.9\n" for k in range(101))
    assert ngspice_log.check_table(write(tmp_path, "t.txt", rows), 100e-9) == pytest.approx(100e-9)


def test_truncated_table_fails(tmp_path):
    rows = "time v(ck0)\n" + "".join(f"{k * 1e-9:.6e} 0.9\n" for k in range(91))
    with pytest.raises(MeasureError):
        ngspice_log.check_table(write(tmp_path, "t.txt", rows), 100e-9)


def test_empty_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        ngspice_log.check_table(write(tmp_path, "t.txt", "time v(ck0)\n"), 100e-9)
