# ------------------------------------------------------------------
# test_railed_figures.py   known answers for the railed_pfd figures
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import railed_figures  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

VDD = 1.8
STEP = 0.1e-9


def rail(highs, stop=225e-9):
    """Rail sampled every 0.1 ns, high inside each (start, end) pair."""
    time, values = [], []
    count = int(round(stop / STEP))
    for index in range(count + 1):
        moment = index * STEP
        on = any(begin <= moment < end for begin, end in highs)
        time.append(moment)
        values.append(VDD if on else 0.0)
    return time, values


def write(path, fast, slow):
    """A table of the bench's length."""
    time, rail_fast = rail(fast, railed_figures.STOP_TIME)
    _, rail_slow = rail(slow, railed_figures.STOP_TIME)
    with open(path, "w") as handle:
        handle.write("time rail_fast rail_slow\n")
        for row in zip(time, rail_fast, rail_slow):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_held_rail():
    time, values = rail([(20e-9, 300e-9)])
    share, longest = railed_figures.rail_figures(time, values, VDD / 2, 125e-9)
    assert share == pytest.approx(1.0, abs=1e-3)
    assert longest == pytest.approx(0.0, abs=1e-12)


def test_flicker_known_answer():
    # high 30 ns, low 10 ns, from a rise at the window start: share 0.8
    highs = [(start * 1e-9, (start + 30) * 1e-9) for start in range(45, 225, 40)]
    time, values = rail(highs)
    share, longest = railed_figures.rail_figures(time, values, VDD / 2, 125e-9)
    assert share == pytest.approx(0.8, abs=0.01)
    assert longest == pytest.approx(10e-9, abs=0.2e-9)


def test_gap_at_either_end():
    # a 60 ns gap at the window's start, then 60 ns at its end
    time, values = rail([(20e-9, 65e-9), (125e-9, 165e-9)])
    _, longest = railed_figures.rail_figures(time, values, VDD / 2, 65e-9)
    assert longest == pytest.approx(60e-9, abs=0.2e-9)
    time, values = rail([(20e-9, 140e-9), (150e-9, 165e-9)])
    _, longest = railed_figures.rail_figures(time, values, VDD / 2, 125e-9)
    assert longest == pytest.approx(60e-9, abs=0.2e-9)


def test_rail_that_never_rose_fails():
    time, values = rail([])
    with pytest.raises(MeasureError):
        railed_figures.rail_figures(time, values, VDD / 2, 125e-9)
    time, values = rail([(150e-9, 300e-9)])
    with pytest.raises(MeasureError):
        railed_figures.rail_figures(time, values, VDD / 2, 125e-9)


def test_worst_side_in_both_orders(tmp_path, monkeypatch, capsys):
    held = [(20e-9, 400e-9)]
    gapped = [(20e-9, 250e-9), (300e-9, 400e-9)]
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for fast, slow in ((held, gapped), (gapped, held)):
        write(tmp_path / "railed_pfd.txt", fast, slow)
        assert railed_figures.main(["railed_figures.py"]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["rail_low_max_ns"]) == pytest.approx(50.0, abs=0.3)


def test_missing_and_garbled_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert railed_figures.main(["railed_figures.py"]) == 1
    (tmp_path / "railed_pfd.txt").write_text("time rail_fast rail_slow\n0 0 x\n1e-9 0 0\n2e-9 0 0\n")
    assert railed_figures.main(["railed_figures.py"]) == 1
    (tmp_path / "railed_pfd.txt").write_text("time rail_fast\n0 0\n1e-9 0\n2e-9 1.8\n")
    assert railed_figures.main(["railed_figures.py"]) == 1


def test_truncated_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "railed_pfd.txt", [(20e-9, 300e-9)], [(20e-9, 300e-9)])
    lines = (tmp_path / "railed_pfd.txt").read_text().splitlines()
    (tmp_path / "railed_pfd.txt").write_text("\n".join(lines[:1700]) + "\n")
    assert railed_figures.main(["railed_figures.py"]) == 1
