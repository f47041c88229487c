# ------------------------------------------------------------------
# test_spe_figures.py   known answers for the front-end figures
# ------------------------------------------------------------------

import math
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spe_figures  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

PERIOD = 5e-9
VDD = 1.8
STEP = 5e-12
PROBE_V = 20e-3
PROBE_OF = 1
GAP = 4e-9
SKEWS = [-30e-12, 10e-12, 50e-12]


# ------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------

def ramp(time, rises, swing, edge=60e-12, period=PERIOD):
    """A differential tap: -swing to +swing at each rise, back half a period later."""
    values = []
    for moment in time:
        level = -swing
        for rise in rises:
            up = min(max((moment - rise) / edge + 0.5, 0.0), 1.0)
            down = min(max((moment - rise - period / 2) / edge + 0.5, 0.0), 1.0)
            level += 2 * swing * (up - down)
        values.append(level)
    return values


def write_cycles(path, skews, zero, slope, stage=312.5e-12, leak=0.0, garble=None,
                 per_volt=0.0, ripple=1e-3, buffer_skew=0.0, probe=False, curve=0.0):
    """A run's table whose cycle charges follow slope * (skew - zero) at the taps.

    ck16's buffer is buffer_skew slower than ck0's, so the PFD sees the tap
    skew plus buffer_skew. With the probe, vhold steps after the last cycle
    and a probe cycle at the last skew gains per_volt * PROBE_V. curve bends
    the charge by curve * (skew - zero) * |skew - zero|.
    """
    launches = [1e-9 + cycle * PERIOD for cycle in range(len(skews))]
    skews = list(skews)
    step = None
    if probe:
        step = launches[-1] + 7 * PERIOD / 8 + GAP / 2
        launches.append(launches[-1] + PERIOD + GAP)
        skews.append(skews[PROBE_OF])
    stop = launches[-1] + 1.25 * PERIOD
    time = [index * STEP for index in range(int(stop / STEP) + 1)]
    t0 = [moment + 400e-12 for moment in launches]
    t16 = [moment + skew for moment, skew in zip(t0, skews)]
    t15 = [moment - stage for moment in t16]
    ck0 = [moment + 500e-12 for moment in t0]
    ck16 = [moment + 500e-12 + buffer_skew for moment in t16]
    charge, total = [], 0.0
    for index, moment in enumerate(time):
        if index:
            total += leak * STEP
            for cycle, (mark, skew) in enumerate(zip(ck0, skews)):
                if time[index - 1] < mark <= moment:
                    offset = skew - zero
                    total += slope * offset + curve * offset * abs(offset)
                    if probe and cycle == len(skews) - 1:
                        total += per_volt * PROBE_V
        charge.append(total)
    columns = {
        "v(t0p)": ramp(time, t0, 0.2), "v(t0n)": [0.0] * len(time),
        "v(t15p)": ramp(time, t15, 0.2), "v(t15n)": [0.0] * len(time),
        "v(t16p)": ramp(time, t16, 0.2), "v(t16n)": [0.0] * len(time),
        "ck0": [VDD / 2 + value * VDD / 0.4 for value in ramp(time, ck0, 0.2)],
        "ck16": [VDD / 2 + value * VDD / 0.4 for value in ramp(time, ck16, 0.2)],
        "qhold": charge,
        "ripple": [ripple if abs(moment - ck0[0] - 300e-12) < 50e-12 else
                   (5 * ripple if step is not None and moment > step else 0.0) for moment in time],
    }
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, moment in enumerate(time):
            row = [f"{moment:.9e}"] + [f"{columns[name][index]:.9e}" for name in names[1:]]
            if garble is not None and index == garble:
                row[3] = "nan"
            handle.write(" ".join(row) + "\n")
    return step


# ------------------------------------------------------------------
# Zero-charge skew
# ------------------------------------------------------------------

def charge_of(zero, slope, curve=0.0):
    def charge(skew):
        offset = skew - zero
        return slope * offset + curve * offset * abs(offset)
    return charge


def search(charge, coarse=(-90e-12, -30e-12, 30e-12, 90e-12), buffer_skew=0.0, runs=4, bias=0.0):
    """The search of front_end on a known charge curve, and its fine runs.

    The coarse cycles read bias more charge, as their longer time step does.
    """
    cycles = [(skew, skew + buffer_skew, charge(skew) + bias, False) for skew in coarse]
    for run in range(runs + 1):
        found = spe_figures.search_step(cycles, 0.25e-12)
        if "zero" in found:
            return found, run
        skew = found["next"]
        cycles.append((skew, skew + buffer_skew, charge(skew), True))
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("zero", [4e-12, -9e-12, 23e-12, 107e-12, -125e-12])
@pytest.mark.parametrize("slope", [-9.3e-6, 12e-6])
def test_search_finds_the_zero_of_a_line(zero, slope):
    found, runs = search(charge_of(zero, slope))
    assert found["zero"] == pytest.approx(zero, abs=0.05e-12)
    assert found["slope"] == pytest.approx(slope, rel=1e-6)
    assert 1 <= runs <= 2


@pytest.mark.parametrize("zero", [-60e-12, 0.0, 17e-12, 107e-12])
@pytest.mark.parametrize("curve", [-60.0, 60.0])
def test_search_follows_a_bent_charge(zero, curve):
    # slope 30 % steeper 60 ps from the zero, as the pump reads below 100 ps
    found, runs = search(charge_of(zero, -9.3e-6, curve))
    assert found["zero"] == pytest.approx(zero, abs=0.25e-12)
    assert runs <= 4


@pytest.mark.parametrize("bias", [-0.05e-15, 0.05e-15])
def test_search_is_not_led_by_a_coarse_error(bias):
    # 0.05 fC is 5 ps at 10 uA a second of skew, as a 40 ps cap reads;
    # only fine cycles end the search, so the zero holds its tolerance
    found, runs = search(charge_of(34e-12, -10e-6, 20.0), bias=bias)
    assert found["zero"] == pytest.approx(34e-12, abs=0.25e-12)
    assert runs <= 3


def test_one_fine_cycle_takes_the_chord_to_the_coarse_cycle_beside_it():
    # ff, 200 MHz, seed 1: the chord to the coarse cycle at 26.6 ps, of
    # the same sign, aims within 0.1 ps of the zero that the next fine
    # runs found (8.31 ps), where the chord across the zero gave 9.15 ps
    cycles = [(-84.14e-12, 0, 3.9362e-15, False), (-31.62e-12, 0, 2.0919e-15, False),
              (26.63e-12, 0, -0.7061e-15, False), (85.45e-12, 0, -3.5213e-15, False),
              (12.266e-12, 0, -0.14974e-15, True)]
    assert spe_figures.search_step(cycles, 0.25e-12)["next"] == pytest.approx(8.40e-12, abs=0.01e-12)


def test_search_accepts_charge_that_levels_off_far_from_the_zero():
    # as at tt and 200 MHz, the charge levels off and even droops a little
    # past about 50 ps of skew
    def charge(skew):
        offset = (skew - 9e-12) / 1e-12
        level = -2.8e-15 * math.tanh(offset / 40)
        return level - (0.0006e-15 * (-60 - offset) if offset < -60 else 0.0)
    found, runs = search(charge, coarse=(-86e-12, -29e-12, 29e-12, 87e-12))
    assert found["zero"] == pytest.approx(9e-12, abs=0.25e-12)
    assert runs <= 4


def test_search_rejects_fine_cycles_out_of_order():
    cycles = [(-60e-12, -60e-12, 1e-15, False), (60e-12, 60e-12, -1e-15, False),
              (0.0, 0.0, 0.05e-15, True), (10e-12, 10e-12, 0.08e-15, True)]
    with pytest.raises(MeasureError, match="does not follow"):
        spe_figures.search_step(cycles, 0.25e-12)


def test_search_reads_the_zero_at_the_taps_and_at_the_buffers():
    # ck16's buffer is 12 ps slower, so the PFD's zero lies 12 ps later
    found, _ = search(charge_of(18e-12, -10e-6), buffer_skew=12e-12)
    assert found["zero"] == pytest.approx(18e-12, abs=0.05e-12)
    assert found["zero_buffered"] == pytest.approx(30e-12, abs=0.05e-12)


def test_search_ends_only_on_a_fine_cycle():
    cycles = [(skew, skew, -10e-6 * skew, False) for skew in (-30e-12, 0.0, 30e-12)]
    found = spe_figures.search_step(cycles, 0.25e-12)
    assert "zero" not in found and found["next"] == pytest.approx(0.0, abs=1e-18)


def test_search_in_any_order():
    charge = charge_of(7e-12, 8e-6)
    cycles = [(skew, skew, charge(skew), fine) for skew, fine in
              ((-90e-12, False), (-30e-12, False), (30e-12, False), (6.9e-12, True))]
    shuffled = cycles[:]
    random.Random(3).shuffle(shuffled)
    for order in (cycles, shuffled, list(reversed(cycles))):
        assert spe_figures.search_step(order, 0.25e-12)["zero"] == pytest.approx(7e-12, abs=1e-15)


def test_search_stays_in_its_bracket():
    # two close fine cycles give a shallow slope that would step far past
    # the fine bracket from -10 to 20 ps, so the step is bisected
    cycles = [(-90e-12, -90e-12, 2e-15, False), (-12e-12, -12e-12, 0.0505e-15, True),
              (-10e-12, -10e-12, 0.05e-15, True), (20e-12, 20e-12, -0.3e-15, True)]
    assert spe_figures.search_step(cycles, 0.25e-12)["next"] == pytest.approx(5e-12)


def test_search_ignores_a_bracket_that_a_coarse_cycle_makes():
    # the coarse cycle at 30 ps reads 0.05 fC low and changes sign
    cycles = [(-30e-12, -30e-12, 0.6e-15, False), (30e-12, 30e-12, -0.01e-15, False),
              (29e-12, 29e-12, 0.05e-15, True)]
    found = spe_figures.search_step(cycles, 0.25e-12)
    assert found["next"] == pytest.approx(29e-12 + 0.05 / (0.61 / 60) * 1e-12, rel=1e-6)


def test_search_rejects_a_wrong_sense():
    cycles = [(-80e-12, -80e-12, 1e-15, False), (0.0, 0.0, 0.0, False), (80e-12, 80e-12, 1e-15, False),
              (-40e-12, -40e-12, 0.5e-15, False), (40e-12, 40e-12, -0.5e-15, False)]
    with pytest.raises(MeasureError):
        spe_figures.search_step(cycles, 0.25e-12)


@pytest.mark.parametrize("cycles", [
    [(0.0, 0.0, 1e-15, False)],
    [(0.0, 0.0, 1e-15, False), (0.0, 0.0, 0.0, False), (0.0, 0.0, -1e-15, False)],
    [(0.0, 0.0, float("nan"), False), (10e-12, 10e-12, 0.0, False), (20e-12, 20e-12, -1e-15, False)],
    [(0.0, 0.0, 1e-15, False), (10e-12, 10e-12, 1e-15, False), (20e-12, 20e-12, 1e-15, False)],
])
def test_search_needs_cycles_that_spread(cycles):
    with pytest.raises(MeasureError):
        spe_figures.search_step(cycles, 0.25e-12)


# ------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------

def preset_points(fast, slow):
    return {**{(band, "fast"): (0.675, delay) for band, delay in enumerate(fast)},
            **{(band, "slow"): (1.035, delay) for band, delay in enumerate(slow)}}


def test_lock_point_takes_the_lowest_band():
    points = preset_points([3e-9, 4e-9, 5.5e-9, 7e-9], [6e-9, 8e-9, 11e-9, 13e-9])
    band, vctrl = spe_figures.lock_point(PERIOD, points)
    assert band == 0
    share = math.log(5 / 3) / math.log(2)
    assert vctrl == pytest.approx(0.675 + share * 0.36)


def test_lock_point_moves_up_when_the_slow_end_is_short():
    points = preset_points([2e-9, 3e-9, 5.5e-9, 7e-9], [4.9e-9, 8e-9, 11e-9, 13e-9])
    assert spe_figures.lock_point(PERIOD, points)[0] == 1


def test_lock_point_takes_the_next_band_when_its_fast_end_reads_lead():
    # ss at 100 MHz: band 2's fast end at 0.76 T reads lead, so band 2
    points = preset_points([3.5e-9, 6e-9, 7.58e-9, 9.5e-9], [8e-9, 11e-9, 15e-9, 19e-9])
    band, vctrl = spe_figures.lock_point(10e-9, points)
    assert band == 2
    share = math.log(10 / 7.58) / math.log(15 / 7.58)
    assert vctrl == pytest.approx(0.675 + share * 0.36)


@pytest.mark.parametrize("fast_next", [4.52e-9, 4.01e-9])
def test_lock_point_keeps_the_band_when_the_next_fast_end_is_in_the_window(fast_next):
    # tt at 200 MHz: band 1's fast end at 0.90 T is inside the window
    points = preset_points([3.15e-9, fast_next, 6.5e-9, 8.5e-9], [6.5e-9, 9e-9, 12e-9, 15e-9])
    assert spe_figures.lock_point(PERIOD, points)[0] == 0


def test_lock_point_takes_no_band_above_the_top():
    points = preset_points([1.5e-9, 2e-9, 2.5e-9, 3e-9], [3e-9, 3.5e-9, 4e-9, 5.5e-9])
    assert spe_figures.lock_point(PERIOD, points)[0] == 3


@pytest.mark.parametrize("fast, slow", [
    ([5.2e-9, 6e-9, 7e-9, 8e-9], [8e-9, 9e-9, 11e-9, 13e-9]),
    ([2e-9, 2.5e-9, 3e-9, 3.5e-9], [3e-9, 3.5e-9, 4e-9, 4.5e-9]),
])
def test_lock_point_fails_out_of_range(fast, slow):
    with pytest.raises(MeasureError):
        spe_figures.lock_point(PERIOD, preset_points(fast, slow))


def test_lock_point_needs_every_band():
    points = preset_points([3e-9, 4e-9, 5.5e-9, 7e-9], [6e-9, 8e-9, 11e-9, 13e-9])
    del points[(0, "fast")]
    with pytest.raises(MeasureError):
        spe_figures.lock_point(PERIOD, points)


def test_refine_in_both_orders():
    def delay(vctrl):
        return 4e-9 * math.exp(3.0 * (vctrl - 0.9))
    target = 0.9 + math.log(5 / 4) / 3.0
    low, high = (0.95, delay(0.95)), (0.97, delay(0.97))
    assert spe_figures.refine(PERIOD, low, high) == pytest.approx(target, abs=1e-9)
    assert spe_figures.refine(PERIOD, high, low) == pytest.approx(target, abs=1e-9)
    with pytest.raises(MeasureError):
        spe_figures.refine(PERIOD, low, low)


def test_stage_delays_pick_the_first_whole_edge():
    starts = [1.0e-9, 6.0e-9, 11.0e-9]
    ends = [1.3e-9, 6.35e-9, 11.4e-9]
    delays = spe_figures.stage_delays(starts, ends, [0.5e-9, 5.5e-9, 10.5e-9], PERIOD)
    assert delays == pytest.approx([0.3e-9, 0.35e-9, 0.4e-9])
    with pytest.raises(MeasureError):
        spe_figures.stage_delays(starts, ends[:2], [10.5e-9], PERIOD)


# ------------------------------------------------------------------
# Sweep table
# ------------------------------------------------------------------

def test_cycles_known_answer(tmp_path):
    path = tmp_path / "coarse.txt"
    step = write_cycles(path, SKEWS, zero=18e-12, slope=-12e-6, stage=330e-12, per_volt=30e-15, ripple=2e-3,
                        probe=True)
    result = spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS), step)
    assert [cycle[0] for cycle in result["cycles"]] == pytest.approx(SKEWS, abs=0.3e-12)
    assert [cycle[2] for cycle in result["cycles"]] == pytest.approx(
        [-12e-6 * (skew - 18e-12) for skew in SKEWS], abs=1e-19)
    assert result["line_ratio"] == pytest.approx(16 * 330e-12 / PERIOD, rel=0.01)
    # the ripple after the step is left out
    assert result["ripple"] == pytest.approx(2e-3)
    # ck0 rises 900 ps after the first launch
    assert result["first_close"] == pytest.approx(1e-9 + 900e-12 + 0.75 * PERIOD, abs=2e-12)
    # 30 fC/V over 2 mV of ripple is 60 aC, 5 ps at 12 uA a second of skew
    reference = result["cycles"][PROBE_OF]
    bound, per_volt = spe_figures.gap_bound((reference[0], reference[2]), result["probe"], -12e-6, PROBE_V,
                                            result["ripple"])
    assert result["probe"][0] == pytest.approx(SKEWS[PROBE_OF], abs=0.3e-12)
    assert per_volt == pytest.approx(30e-15, rel=0.05)
    assert bound == pytest.approx(5e-12, rel=0.05)


def test_ripple_of_a_run_without_step(tmp_path):
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS[:1], zero=0.0, slope=-10e-6, ripple=0.7e-3)
    assert spe_figures.read_cycles(str(path), PERIOD, VDD, 1)["ripple"] == pytest.approx(0.7e-3)


def test_cycles_read_the_taps_apart_from_the_buffers(tmp_path):
    # ck16's buffer is 12 ps slower than ck0's: the PFD sees 12 ps more
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS, zero=18e-12, slope=-12e-6, buffer_skew=12e-12)
    cycles = spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS))["cycles"]
    assert [cycle[0] for cycle in cycles] == pytest.approx(SKEWS, abs=0.3e-12)
    assert [cycle[1] for cycle in cycles] == pytest.approx([skew + 12e-12 for skew in SKEWS], abs=0.3e-12)
    found = spe_figures.search_step([cycle + (True,) for cycle in cycles], 100e-12)
    assert found["zero"] == pytest.approx(18e-12, abs=0.3e-12)
    assert found["zero_buffered"] == pytest.approx(30e-12, abs=0.3e-12)


@pytest.mark.parametrize("per_volt", [-25e-15, 25e-15])
def test_gap_bound_is_a_magnitude(per_volt):
    # the probe sits 3 ps after its reference, which the slope accounts for
    probe = (3e-12, 0.1e-15 - 10e-6 * 3e-12 + per_volt * PROBE_V)
    bound, found = spe_figures.gap_bound((0.0, 0.1e-15), probe, -10e-6, PROBE_V, 4e-3)
    assert found == pytest.approx(per_volt)
    assert bound == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        spe_figures.gap_bound((0.0, 0.1e-15), probe, -10e-6, PROBE_V, -4e-3)


def test_cycles_count_leakage(tmp_path):
    # 2 nA over a 5 ns cycle is 10 aC, 1 ps at 10 uA a second of skew
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS, zero=0.0, slope=-10e-6, leak=2e-9)
    cycles = spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS))["cycles"]
    found = spe_figures.search_step([cycle + (True,) for cycle in cycles], 100e-12)
    assert found["zero"] == pytest.approx(1e-12, abs=0.3e-12)


def test_cycles_reject_a_garbled_table(tmp_path):
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS, zero=0.0, slope=-10e-6, garble=40)
    with pytest.raises(MeasureError):
        spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS))


def test_cycles_need_the_probe_cycle(tmp_path):
    path = tmp_path / "fine.txt"
    step = write_cycles(path, SKEWS, zero=0.0, slope=-10e-6)
    with pytest.raises(MeasureError):
        spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS), 1e-9 + 2.9 * PERIOD)
    assert step is None


def test_cycles_refuse_a_step_inside_a_read_cycle(tmp_path):
    path = tmp_path / "fine.txt"
    step = write_cycles(path, SKEWS, zero=0.0, slope=-10e-6, probe=True)
    with pytest.raises(MeasureError, match="inside"):
        spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS), step - GAP / 2 - 0.5e-9)


def test_cycles_need_every_cycle(tmp_path):
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS[:2], zero=0.0, slope=-10e-6)
    with pytest.raises(MeasureError):
        spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS))


def test_cycles_reject_a_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        spe_figures.read_cycles(str(tmp_path / "none.txt"), PERIOD, VDD, len(SKEWS))


# ------------------------------------------------------------------
# Settled loop error
# ------------------------------------------------------------------

@pytest.mark.parametrize("start, final, gain", [(-12e-12, 5.3e-12, 0.036), (40e-12, -3e-12, 0.15)])
def test_settled_error_of_a_first_order_loop(start, final, gain):
    errors = [final + (start - final) * (1 - gain) ** cycle for cycle in range(41)]
    found, fitted = spe_figures.settled(errors, 20)
    assert found == pytest.approx(final, abs=1e-15)
    assert fitted == pytest.approx(gain, rel=1e-6)


def test_settled_error_of_a_flat_loop():
    errors = [2e-12 + (0.01e-12 if cycle % 2 else 0.0) for cycle in range(41)]
    found, gain = spe_figures.settled(errors, 20)
    assert found == pytest.approx(errors[-1])
    assert gain == 0.0


def test_settled_error_needs_cycles():
    with pytest.raises(MeasureError):
        spe_figures.settled([1e-12] * 10, 20)


def test_cycles_fail_when_a_buffer_sticks(tmp_path):
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS, zero=0.0, slope=-10e-6)
    lines = open(path).read().splitlines()
    names = lines[0].split()
    column = names.index("ck16")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="ck16"):
        spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS))


# ------------------------------------------------------------------
# Static error with the loop's gap
# ------------------------------------------------------------------

@pytest.mark.parametrize("zero", [14e-12, -14e-12])
@pytest.mark.parametrize("gap", [3e-12, -3e-12])
def test_front_end_and_loop_offsets_add_with_either_sign(tmp_path, zero, gap):
    # The loop settles gap from the PFD's zero, so the taps sit zero + gap
    # from lock. The seed's figure plus the loop's magnitude bounds that,
    # and equals it plus the ripple bound where the two signs agree.
    path = tmp_path / "fine.txt"
    write_cycles(path, SKEWS, zero=zero, slope=-12e-6, buffer_skew=12e-12)
    cycles = spe_figures.read_cycles(str(path), PERIOD, VDD, len(SKEWS))["cycles"]
    found = spe_figures.search_step([cycle + (True,) for cycle in cycles], 100e-12)
    figure = spe_figures.static_error(found["zero"], 0.4e-12)
    loop_error = found["zero_buffered"] + gap
    fe_gap = abs(loop_error - found["zero_buffered"])
    held = figure + fe_gap
    assert held == pytest.approx(14.4e-12 + 3e-12, abs=0.3e-12)
    assert held >= abs(zero + gap)
    if zero * gap > 0:
        assert held == pytest.approx(abs(zero + gap) + 0.4e-12, abs=0.3e-12)
    else:
        assert held - abs(zero + gap) == pytest.approx(6.4e-12, abs=0.3e-12)


def test_static_error_needs_a_magnitude():
    assert spe_figures.static_error(-20e-12, 1e-12) == pytest.approx(21e-12)
    with pytest.raises(MeasureError):
        spe_figures.static_error(20e-12, -1e-12)


def test_a_coarse_error_of_charge_does_not_turn_the_slope():
    # tt, 100 MHz, seed 1: the coarse cycle at 6.4 ps reads less charge
    # than the fine one at 9.7 ps, so the chord between them turns over
    cycles = [(-113.89e-12, 0, 1.6868e-15, False), (-53.63e-12, 0, 1.352e-15, False),
              (6.39e-12, 0, 0.0455e-15, False), (66.17e-12, 0, -0.9252e-15, False),
              (9.719e-12, 0, 0.0697e-15, True)]
    slope = (-0.9252e-15 - 0.0455e-15) / (66.17e-12 - 6.39e-12)
    assert spe_figures.search_step(cycles, 0.25e-12)["next"] == pytest.approx(9.719e-12 - 0.0697e-15 / slope)
