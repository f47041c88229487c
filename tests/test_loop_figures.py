# ------------------------------------------------------------------
# test_loop_figures.py   known answers for the loop bench figures
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_figures  # noqa: E402

PERIOD = 5e-9
VDD = 1.8
STEP = 10e-12


def square(time, delay, high_share=0.5):
    """A clock of PERIOD delayed by delay(cycle), with finite 40 ps edges."""
    values = []
    for moment in time:
        cycle = int((moment + 4 * PERIOD) // PERIOD) - 4
        best = 0.0
        for candidate in (cycle - 1, cycle, cycle + 1, cycle + 2):
            start = candidate * PERIOD + delay(candidate)
            rise = (moment - start) / 40e-12
            fall = (moment - start - high_share * PERIOD) / 40e-12
            level = min(max(rise + 0.5, 0.0), 1.0) - min(max(fall + 0.5, 0.0), 1.0)
            best = max(best, level)
        values.append(best * VDD)
    return values


def write_table(path, cycles, line_delay, lock_from=0, duty=0.5, ph_duty=None, release=2.5):
    time = [index * STEP for index in range(int(cycles * PERIOD / STEP))]
    quiet = 2
    columns = {
        "ck0": square(time, lambda cycle: 0.0 if cycle >= quiet else 1e3),
        "ck16": square(time, lambda cycle: line_delay(cycle) if cycle >= quiet else 1e3),
        "lock": [VDD if moment > lock_from * PERIOD else 0.0 for moment in time],
        "preset": [VDD if moment < release * PERIOD else 0.0 for moment in time],
    }
    for phase in range(16):
        share = ph_duty[phase] if ph_duty else duty
        columns[f"ph{phase}"] = square(time, lambda cycle, p=phase: p * PERIOD / 16, share)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{value:.6e}" for value in [moment] + [columns[n][index] for n in names]) + "\n")
    return path


def settling(start_ps, final_ps, gain=0.2):
    return lambda cycle: PERIOD + 1e-12 * (final_ps + (start_ps - final_ps) * (1 - gain) ** max(cycle - 2, 0))


def test_known_start_and_hold(tmp_path):
    path = write_table(tmp_path / "a.txt", 40, settling(-800, 12), lock_from=8)
    figures = loop_figures.start_figures(str(path), VDD)
    assert figures["start_error_ps"] == pytest.approx(800, abs=2)
    assert figures["hold_error_ps"] == pytest.approx(12.3, abs=1.5)
    assert figures["final_error_ps"] == pytest.approx(12, abs=1.5)
    assert figures["lock_asserted"] == 1


def test_start_edge_is_the_last_under_preset(tmp_path):
    def line(cycle):
        return PERIOD + 1e-12 * (-900 + 40 * min(cycle - 2, 4))
    path = write_table(tmp_path / "a.txt", 30, line, release=5.5)
    figures = loop_figures.start_figures(str(path), VDD)
    assert figures["start_error_ps"] == pytest.approx(780, abs=2)
    assert figures["start_delay_ns"] == pytest.approx(4.22, abs=0.002)


def test_gain_known_answer(tmp_path):
    for gain in (0.2, 0.1):
        path = write_table(tmp_path / f"g{gain}.txt", 60, settling(-900, 5, gain), lock_from=3.2)
        assert loop_figures.start_figures(str(path), VDD)["gain_per_cycle"] == pytest.approx(gain, abs=0.01)


def test_gain_ignores_one_odd_cycle():
    errors = [1e-12 * (5 + 900 * 0.85 ** index) for index in range(60)]
    errors[3] = errors[2] * 0.3
    assert loop_figures.loop_gain(errors, 0) == pytest.approx(0.15, abs=0.005)


def test_gain_needs_driven_cycles():
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.loop_gain([-30e-12, 5e-12] + [5e-12] * 30, 0)


def test_preset_missing_or_twice_fails(tmp_path):
    path = write_table(tmp_path / "a.txt", 30, settling(-300, 5))
    text = path.read_text()
    path.write_text(text.replace("v(preset)", "v(other)", 1))
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.start_figures(str(path), VDD)
    path = write_table(tmp_path / "b.txt", 30, settling(-300, 5), release=40)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.start_figures(str(path), VDD)


def test_sign_of_error_follows_edges(tmp_path):
    late = loop_figures.start_figures(str(write_table(tmp_path / "late.txt", 30, settling(300, 25))), VDD)
    early = loop_figures.start_figures(str(write_table(tmp_path / "early.txt", 30, settling(-300, -25))), VDD)
    assert late["final_error_ps"] == pytest.approx(25, abs=1.5)
    assert early["final_error_ps"] == pytest.approx(-25, abs=1.5)


def test_lock_dropped_in_hold_window(tmp_path):
    path = write_table(tmp_path / "a.txt", 40, settling(-600, 5), lock_from=30)
    assert loop_figures.start_figures(str(path), VDD)["lock_asserted"] == 0


def test_duty_known_answer(tmp_path):
    shares = [0.5] * 16
    shares[3] = 0.46
    shares[11] = 0.55
    path = write_table(tmp_path / "a.txt", 30, settling(0, 0), ph_duty=shares)
    figures = loop_figures.start_figures(str(path), VDD)
    assert figures["duty_min_pct"] == pytest.approx(46, abs=0.3)
    assert figures["duty_max_pct"] == pytest.approx(55, abs=0.3)


def test_worst_in_both_orders():
    low = {"start_error_ps": 600, "hold_error_ps": 4, "cycle_jump_ps": 0.5, "lock_asserted": 1,
           "duty_min_pct": 49, "duty_max_pct": 51}
    high = {"start_error_ps": 900, "hold_error_ps": 20, "cycle_jump_ps": 3, "lock_asserted": 0,
            "duty_min_pct": 47, "duty_max_pct": 52}
    for order in ([low, high], [high, low]):
        figures = loop_figures.worst(order)
        assert figures["start_error_ps"] == 600
        assert figures["hold_error_ps"] == 20
        assert figures["cycle_jump_ps"] == 3
        assert figures["lock_asserted"] == 0
        assert figures["duty_min_pct"] == 47
        assert figures["duty_max_pct"] == 52


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.start_figures(str(tmp_path / "none.txt"), VDD)


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "a.txt", 30, settling(0, 0))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.start_figures(str(path), VDD)


def test_missing_signal_fails(tmp_path):
    path = write_table(tmp_path / "a.txt", 30, settling(0, 0))
    path.write_text(path.read_text().replace("v(lock)", "v(other)", 1))
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.start_figures(str(path), VDD)


def test_short_run_fails(tmp_path):
    path = write_table(tmp_path / "a.txt", 12, settling(0, 0))
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.start_figures(str(path), VDD)


def test_cycle_jump_known_answer():
    errors = [1e-12 * value for value in [50, 30] + [3, -4, 2, 5] * 5]
    assert loop_figures.cycle_jump(errors) == pytest.approx(7e-12)
    doubled = [2 * error for error in errors]
    assert loop_figures.cycle_jump(doubled) == pytest.approx(14e-12)


def test_cycle_jump_reads_the_hold_window_only():
    errors = [0.0, 40e-12] + [1e-12] * loop_figures.HOLD_CYCLES
    assert loop_figures.cycle_jump(errors) == pytest.approx(0.0)


def test_cycle_jump_short_fails():
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.cycle_jump([1e-12] * (loop_figures.HOLD_CYCLES - 1))


def test_cycle_jump_from_table(tmp_path):
    def swinging(cycle):
        return PERIOD + 1e-12 * (5 + (8 if cycle % 2 else -8) * (cycle > 10))
    path = write_table(tmp_path / "a.txt", 40, swinging)
    assert loop_figures.start_figures(str(path), VDD)["cycle_jump_ps"] == pytest.approx(16, abs=1)
    flat = write_table(tmp_path / "b.txt", 40, settling(-300, 5, gain=0.5))
    assert loop_figures.start_figures(str(flat), VDD)["cycle_jump_ps"] < 0.5


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------

import run_loop  # noqa: E402


def test_deck_carries_band_and_preset(tmp_path):
    text, stop = run_loop.deck(os.path.join(os.path.dirname(__file__), ".."), "h.spice", "c.spice", 2, "slow", 100, 40,
                               12.5e-12)
    assert ".param band0_on    = 0" in text and ".param band1_on    = 1" in text
    assert ".param fast_on     = 0" in text and ".param slow_on     = 1" in text
    assert ".param period      = 10n" in text
    assert f"tran 12.5p {2 + (run_loop.HOLD_CYCLES + 41) * 10:g}n 0 12.5p" in text
    assert stop == pytest.approx((2 + (run_loop.HOLD_CYCLES + 41) * 10) * 1e-9)
    assert text.index(".include h.spice") < text.index("dll_core.sp")
    assert "$ROOT" not in text and "$STEP" not in text


def test_every_corner_has_a_step_cap():
    for corner, _ in run_loop.STARTS:
        assert 0 < run_loop.STEP_CAPS[corner] <= 50e-12


ABORT = """Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 2.1234e-07, timestep = 1.25e-19: trouble with node "xdut.vctrl"
tran simulation(s) aborted
No. of Data Rows : 4100
"""


def table(path, stop, step=1e-9):
    rows = "time v(ck0)\n" + "".join(f"{k * step:.6e} 0.9\n" for k in range(int(round(stop / step)) + 1))
    path.write_text(rows)


def test_clean_run_passes(tmp_path):
    (tmp_path / "loop.log").write_text("Initial Transient Solution\nNo. of Data Rows : 101\n")
    table(tmp_path / "loop.txt", 100e-9)
    run_loop.check_run(str(tmp_path), "loop", "loop.txt", 100e-9)


def test_aborted_run_is_refused(tmp_path):
    (tmp_path / "loop.log").write_text(ABORT)
    table(tmp_path / "loop.txt", 100e-9)
    with pytest.raises(loop_figures.MeasureError):
        run_loop.check_run(str(tmp_path), "loop", "loop.txt", 100e-9)


def test_truncated_table_is_refused(tmp_path):
    (tmp_path / "loop.log").write_text("Initial Transient Solution\nNo. of Data Rows : 91\n")
    table(tmp_path / "loop.txt", 90e-9)
    with pytest.raises(loop_figures.MeasureError):
        run_loop.check_run(str(tmp_path), "loop", "loop.txt", 100e-9)


def test_fallback_run_is_refused(tmp_path):
    (tmp_path / "loop.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                       "Note: Transient op finished successfully\n")
    table(tmp_path / "loop.txt", 100e-9)
    with pytest.raises(loop_figures.MeasureError):
        run_loop.check_run(str(tmp_path), "loop", "loop.txt", 100e-9)


def test_seed_counts_fallback_and_refuses_abort(tmp_path):
    log = tmp_path / "seed.log"
    log.write_text("Warning: source stepping failed\nnote: transient OP started\n")
    assert run_loop.seed_trouble(str(log)) == 1
    log.write_text("Initial Transient Solution\n")
    assert run_loop.seed_trouble(str(log)) == 0
    log.write_text(ABORT)
    with pytest.raises(loop_figures.MeasureError):
        run_loop.seed_trouble(str(log))
    with pytest.raises(loop_figures.MeasureError):
        run_loop.seed_trouble(str(tmp_path / "none.log"))


def test_seed_values_read_and_checked(tmp_path):
    values = tmp_path / "seed.txt"
    lines = [f".ic v(xdut.n{index}) = {0.01 * index:g}" for index in range(run_loop.SEED_NODES)]
    values.write_text("* Intermediate Transient Solution\n.ic v(release) = 1\n" + "\n".join(lines) + "\n")
    assert run_loop.start_lines(str(values)) == lines
    values.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(loop_figures.MeasureError):
        run_loop.start_lines(str(values))
    values.write_text("\n".join(lines[:-1] + [".ic v(xdut.n99) = nan1"]) + "\n")
    with pytest.raises(loop_figures.MeasureError):
        run_loop.start_lines(str(values))
    with pytest.raises(loop_figures.MeasureError):
        run_loop.start_lines(str(tmp_path / "none.txt"))


def test_seed_and_started_decks():
    text = "title\nx1 a b c\n.control\ntran 1p 1n\n.endc\n.end\n"
    seed = run_loop.seed_deck(text, "loop")
    assert "tran" not in seed and "\nop\n" in seed and "wrnodev loop_seed.txt" in seed
    started = run_loop.started(text, "loop")
    assert started.index(".include loop_start.inc") < started.index(".control")
    assert "tran 1p 1n" in started


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run_loop.main() != 0
