# ------------------------------------------------------------------
# test_line_figures.py   known answers for the tap step figures
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import line_figures  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

PERIOD = 5e-9
IDEAL = PERIOD / 16
VDD = 1.8
LIMIT_PCT = 10.0


def line_edges(stages, buffers, cycles=6, start=2e-9):
    """Edges of ck0 and ph0 to ph15 for a line of given stage and buffer delays.

    stages[k] is the delay of stage k + 1 (taps 1 to 16) and buffers[k]
    that of the buffer on tap k (0 to 16). ph0 is buffered tap 16.
    """
    edges = {"ck0": [start + cycle * PERIOD + buffers[0] for cycle in range(cycles)]}
    for phase in range(1, 17):
        delay = sum(stages[:phase]) + buffers[phase]
        name = "ph0" if phase == 16 else f"ph{phase}"
        edges[name] = [start + cycle * PERIOD + delay for cycle in range(cycles)]
    return edges


def held(stages, buffers, cycles=(2, 3)):
    return line_figures.held_steps(line_edges(stages, buffers), list(cycles))


def test_even_line_has_even_steps():
    steps, error = held([IDEAL] * 16, [100e-12] * 17)
    assert steps == pytest.approx([IDEAL] * 16, abs=1e-16)
    assert error == pytest.approx(0.0, abs=1e-16)
    assert line_figures.step_error_pct(steps, PERIOD)[0] == pytest.approx(0.0, abs=1e-9)


def test_wrap_carries_the_static_error():
    # a line 15 ps long puts -15 ps on the wrap step and +15 ps on the error
    stages = [IDEAL] * 16
    stages[15] += 20e-12
    stages[1] -= 5e-12
    steps, error = held(stages, [100e-12] * 17)
    assert error == pytest.approx(15e-12)
    assert steps[0] == pytest.approx(IDEAL - 15e-12)
    assert steps[1] == pytest.approx(IDEAL - 5e-12)
    assert steps[15] == pytest.approx(IDEAL + 20e-12)
    worst, index = line_figures.step_error_pct(steps, PERIOD)
    assert (worst, index) == (pytest.approx(6.4), 15)


def test_buffer_offset_moves_two_steps():
    buffers = [100e-12] * 17
    buffers[5] += 15e-12
    steps, _ = held([IDEAL] * 16, buffers)
    assert steps[4] == pytest.approx(IDEAL + 15e-12)
    assert steps[5] == pytest.approx(IDEAL - 15e-12)
    assert sum(steps) == pytest.approx(PERIOD)


def test_worst_step_in_both_orders():
    steps = [IDEAL] * 16
    steps[3], steps[11] = IDEAL + 12e-12, IDEAL - 25e-12
    assert line_figures.step_error_pct(steps, PERIOD) == (pytest.approx(8.0), 11)
    steps[3], steps[11] = IDEAL - 25e-12, IDEAL + 12e-12
    assert line_figures.step_error_pct(steps, PERIOD) == (pytest.approx(8.0), 3)


def scaled(share, extra=0.0):
    """Held setting of a line whose stages are share of T/16, stage 1 longer by extra."""
    stages = [IDEAL * share] * 16
    stages[0] += extra
    return held(stages, [100e-12] * 17)


def test_settle_between_two_held_settings():
    first, second = scaled(0.99), scaled(1.02)
    steps = line_figures.settle_steps(first, second, 0.0)
    assert steps == pytest.approx([IDEAL] * 16, abs=1e-15)
    assert line_figures.settle_steps(second, first, 0.0) == pytest.approx(steps, abs=1e-15)


def test_static_error_of_30_ps_fails_the_row():
    # stage 1 runs 4 ps short, as a mismatch seed may have it
    first, second = scaled(0.99, -4e-12), scaled(1.02, -4e-12)
    settled = line_figures.settle_steps(first, second, 0.0)
    assert line_figures.step_error_pct(settled, PERIOD)[0] < LIMIT_PCT
    late = line_figures.settle_steps(first, second, 30e-12)
    worst, index = line_figures.step_error_pct(late, PERIOD)
    assert index == 0
    assert worst > LIMIT_PCT


def test_settle_rejects_far_or_equal_settings():
    first = scaled(0.99)
    with pytest.raises(MeasureError):
        line_figures.settle_steps(first, first, 0.0)
    with pytest.raises(MeasureError):
        line_figures.settle_steps(first, scaled(0.995), 1e-9)


def test_missing_edges_fail():
    edges = line_edges([IDEAL] * 16, [100e-12] * 17, cycles=3)
    with pytest.raises(MeasureError):
        line_figures.cycle_steps(edges, 3)
    with pytest.raises(MeasureError):
        line_figures.cycle_steps(edges, 0)
    del edges["ph7"][1:]
    with pytest.raises(MeasureError):
        line_figures.cycle_steps(edges, 2)
    with pytest.raises(MeasureError):
        line_figures.held_steps(edges, [])


def test_step_count_is_checked():
    with pytest.raises(MeasureError):
        line_figures.step_error_pct([IDEAL] * 15, PERIOD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "line.txt"
    names = ["time", "ck0"] + [f"ph{phase}" for phase in range(16)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        handle.write(" ".join(["0"] * len(names)) + "\n")
        handle.write(" ".join(["1e-12"] + ["x"] * (len(names) - 1)) + "\n")
        handle.write(" ".join(["2e-12"] + ["0"] * (len(names) - 1)) + "\n")
    with pytest.raises(MeasureError):
        line_figures.line_table(str(path), VDD, [(2, 3)])
    with pytest.raises(MeasureError):
        line_figures.line_table(str(tmp_path / "none.txt"), VDD, [(2, 3)])


# ------------------------------------------------------------------
# Loop gap and the buffered error
# ------------------------------------------------------------------

def test_gap_is_added_with_the_worse_sign_in_both_directions():
    # a short stage 1 makes a late error worse, a long one an early one
    for extra, sign in ((-4e-12, 1), (4e-12, -1)):
        first, second = scaled(0.99, extra), scaled(1.02, extra)
        steps, worst, index, shift = line_figures.gap_steps(first, second, 0.0, 2e-12, PERIOD)
        assert shift == pytest.approx(sign * 2e-12)
        assert index == 0
        # stage 1 leaves the wrap, which is T less 15 stages of (T + error - extra) / 16
        assert steps[0] == pytest.approx(IDEAL - 15 / 16 * (sign * 2e-12 - extra), abs=1e-15)
        assert worst == pytest.approx(15 / 16 * abs(sign * 2e-12 - extra) / IDEAL * 100, rel=1e-6)
        assert worst > line_figures.step_error_pct(line_figures.settle_steps(first, second, 0.0), PERIOD)[0]


def test_gap_must_be_a_magnitude():
    first, second = scaled(0.99), scaled(1.02)
    with pytest.raises(MeasureError):
        line_figures.gap_steps(first, second, 0.0, -2e-12, PERIOD)
    with pytest.raises(MeasureError):
        line_figures.gap_steps(first, second, 0.0, float("nan"), PERIOD)


def test_loop_settles_at_the_buffered_zero():
    # ph0's buffer is 12 ps slower than ck0's, so the PFD's zero lies 12 ps
    # after the taps' zero, and the wrap step is short by the buffered zero
    buffers = [100e-12] * 17
    buffers[16] += 12e-12
    settings = []
    for share in (0.99, 1.02):
        settings.append(held([IDEAL * share] * 16, buffers))
    front = {"zero_skew": 5e-12, "zero_skew_buffered": 17e-12}
    steps = line_figures.settle_steps(settings[0], settings[1], line_figures.settled_error(front))
    # 16 stages of T/16 + 5/16 ps give 17 ps with the buffer's 12 ps, and
    # the wrap is T less 15 stages and the buffer; the taps' zero would
    # give T/16 - 5.44 ps
    assert steps[0] == pytest.approx(IDEAL - 16.6875e-12, abs=0.05e-12)
    assert steps[15] == pytest.approx(IDEAL + 5e-12 / 16 + 12e-12, abs=0.05e-12)
