# ------------------------------------------------------------------
# test_bands_figures.py   known answers for the bands bench figures
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bands_figures  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
CYCLES = 3
STEP = 50e-12
ORDER = [(band, "fast") for band in range(4)] + [(band, "slow") for band in range(4)]


def level(moment, start, width):
    rise = (moment - start) / 60e-12
    fall = (moment - start - width) / 60e-12
    return VDD * (min(max(rise + 0.5, 0.0), 1.0) - min(max(fall + 0.5, 0.0), 1.0))


def write_table(path, delay, order=ORDER, period=PERIOD, drift=None, swallow=()):
    """CYCLES edges of ck0 from 2 ns into each setting's slot, then a
    quiet gap. ck16 is each pulse delayed by its setting's delay, plus
    drift(k) for the slot's k-th edge; settings in swallow lose their
    first edge."""
    slot = (CYCLES + 2) * period
    total = len(order) * slot
    launches = []
    for number, setting in enumerate(order):
        for cycle in range(CYCLES):
            start = number * slot + 2e-9 + cycle * period
            extra = drift(cycle) if drift else 0.0
            lost = cycle == 0 and setting in swallow
            launches.append((start, delay[setting] + extra, lost))
    rows = []
    moment = 0.0
    while moment < total:
        band, preset = order[int(moment // slot)]
        ck0 = max(level(moment, start, period / 2) for start, _, _ in launches)
        ck16 = max(0.0, max(level(moment, start + d, period / 2) for start, d, lost in launches if not lost))
        rows.append([moment, ck0, ck16, VDD * (band & 1), VDD * (band >> 1),
                     VDD if preset == "fast" else 0.0, VDD if preset == "slow" else 0.0])
        moment += STEP
    with open(path, "w") as handle:
        handle.write("time v(ck0) v(ck16) v(band0) v(band1) v(preset_fast) v(preset_slow)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


DELAY = {(0, "fast"): 3.2e-9, (0, "slow"): 6.5e-9, (1, "fast"): 4.5e-9, (1, "slow"): 9.0e-9,
         (2, "fast"): 6.0e-9, (2, "slow"): 12.4e-9, (3, "fast"): 7.3e-9, (3, "slow"): 14.9e-9}


def measure(*paths):
    return bands_figures.all_delays([bands_figures.read_table(str(path)) for path in paths], VDD)


def test_known_delays_and_figures(tmp_path):
    found = measure(write_table(tmp_path / "b.txt", DELAY))
    for key, value in DELAY.items():
        assert found[key] == pytest.approx(value, abs=5e-12)
    figures = bands_figures.figures(found)
    assert figures["fastest_ns"] == pytest.approx(3.2, abs=0.01)
    assert figures["slowest_ns"] == pytest.approx(14.9, abs=0.01)
    # overlaps: 30.8 %, 33.3 %, 41.1 %
    assert figures["overlap_min_pct"] == pytest.approx(100 * (6.5 - 4.5) / 6.5, abs=0.2)
    assert figures["fast_end_max_ns"] == pytest.approx(7.3, abs=0.01)


def test_two_runs_at_two_periods(tmp_path):
    fast = [(band, "fast") for band in range(4)]
    slow = [(band, "slow") for band in range(4)]
    found = measure(write_table(tmp_path / "f.txt", DELAY, fast, 5e-9),
                    write_table(tmp_path / "s.txt", DELAY, slow, 10e-9))
    for key, value in DELAY.items():
        assert found[key] == pytest.approx(value, abs=5e-12)


def test_one_run_alone_fails(tmp_path):
    fast = [(band, "fast") for band in range(4)]
    with pytest.raises(MeasureError):
        measure(write_table(tmp_path / "f.txt", DELAY, fast, 5e-9))


def test_setting_order_does_not_matter(tmp_path):
    shuffled = list(reversed(ORDER))
    found = measure(write_table(tmp_path / "b.txt", DELAY, shuffled))
    assert found[(2, "slow")] == pytest.approx(12.4e-9, abs=5e-12)
    assert found[(1, "fast")] == pytest.approx(4.5e-9, abs=5e-12)


def test_worst_overlap_in_both_orders():
    first = dict(DELAY)
    first[(1, "fast")] = 6.3e-9      # 3.1 % between bands 0 and 1
    second = dict(DELAY)
    second[(3, "fast")] = 12.0e-9    # 3.2 % between bands 2 and 3
    assert bands_figures.figures(first)["overlap_min_pct"] == pytest.approx(100 * 0.2 / 6.5, abs=0.01)
    assert bands_figures.figures(second)["overlap_min_pct"] == pytest.approx(100 * 0.4 / 12.4, abs=0.01)


def test_gap_gives_negative_overlap():
    gap = dict(DELAY)
    gap[(2, "fast")] = 9.9e-9
    assert bands_figures.figures(gap)["overlap_min_pct"] == pytest.approx(-10.0, abs=0.05)


def test_missing_setting_fails(tmp_path):
    path = write_table(tmp_path / "b.txt", DELAY, ORDER[:-1] + [ORDER[-2]])
    with pytest.raises(MeasureError):
        measure(path)


def test_lost_edges_fail(tmp_path):
    path = write_table(tmp_path / "b.txt", DELAY)
    header, *lines = path.read_text().splitlines()
    rows = [line.split() for line in lines]
    for row in rows:
        if 100e-9 < float(row[0]) < 200e-9:
            row[2] = "0.0"
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_swallowed_first_edge_keeps_the_pairing(tmp_path):
    found = measure(write_table(tmp_path / "b.txt", DELAY, swallow={(3, "slow"), (0, "fast")}))
    assert found[(3, "slow")] == pytest.approx(14.9e-9, abs=5e-12)
    assert found[(0, "fast")] == pytest.approx(3.2e-9, abs=5e-12)


def test_moving_delay_fails(tmp_path):
    # the last two edges 3 % apart
    path = write_table(tmp_path / "b.txt", DELAY, drift=lambda cycle: 0.03 * 3.2e-9 * cycle)
    with pytest.raises(MeasureError):
        measure(path)


def test_settled_drift_passes(tmp_path):
    # a first edge 5 % slow, the later ones equal
    found = measure(write_table(tmp_path / "b.txt", DELAY, drift=lambda cycle: 0.16e-9 if cycle == 0 else 0.0))
    assert found[(2, "fast")] == pytest.approx(6.0e-9, abs=5e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "none.txt")
