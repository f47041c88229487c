# ------------------------------------------------------------------
# test_model_fits.py   known answers for the model's block fits
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_fits  # noqa: E402
from loop_figures import MeasureError  # noqa: E402

VDD = 1.8
STEP = 10e-12


def edge_table(path, launches, delays, extra=None):
    """ck0 pulses at launches and ck16 pulses delays later, 1 ns wide."""
    stop = max(launch + delay for launch, delay in zip(launches, delays)) + 3e-9
    time = [k * STEP for k in range(int(stop / STEP))]

    def pulses(starts):
        return [VDD if any(0 <= t - start < 1e-9 for start in starts) else 0.0 for t in time]

    ck0 = pulses(launches)
    ck16 = pulses([launch + delay for launch, delay in zip(launches, delays)])
    with open(path, "w") as handle:
        handle.write("time ck0 ck16\n")
        for row in zip(time, ck0, ck16):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        if extra:
            handle.write(extra)


# ------------------------------------------------------------------
# Line plateaus
# ------------------------------------------------------------------

def test_plateau_delays_time_the_edge_after_each_step(tmp_path):
    path = tmp_path / "line.txt"
    launches = [2e-9, 12e-9, 22e-9, 32e-9]
    delays = [4e-9, 4.5e-9, 5e-9, 7e-9]
    edge_table(path, launches, delays)
    timed = [(10e-9, 20e-9), (30e-9, 45e-9)]
    found = model_fits.plateau_delays(str(path), VDD, timed)
    assert found == [pytest.approx(4.5e-9, abs=15e-12), pytest.approx(7e-9, abs=15e-12)]


def test_a_short_plateau_fails(tmp_path):
    path = tmp_path / "line.txt"
    edge_table(path, [2e-9, 12e-9], [4e-9, 6e-9])
    with pytest.raises(model_fits.PlateauShort):
        model_fits.plateau_delays(str(path), VDD, [(10e-9, 15e-9)])


def test_a_falling_delay_fails(tmp_path):
    path = tmp_path / "line.txt"
    edge_table(path, [2e-9, 12e-9], [6e-9, 4e-9])
    with pytest.raises(MeasureError):
        model_fits.plateau_delays(str(path), VDD, [(1e-9, 10e-9), (10e-9, 30e-9)])


def test_a_garbled_line_table_fails(tmp_path):
    path = tmp_path / "line.txt"
    edge_table(path, [2e-9, 12e-9], [4e-9, 6e-9], extra="3.0e-8 1.8\n")
    with pytest.raises(MeasureError):
        model_fits.plateau_delays(str(path), VDD, [(1e-9, 10e-9)])
    with pytest.raises(MeasureError):
        model_fits.plateau_delays(str(tmp_path / "missing.txt"), VDD, [(1e-9, 10e-9)])


# ------------------------------------------------------------------
# Pump and rail
# ------------------------------------------------------------------

VCTRL = [0.3 + 0.01 * k for k in range(100)]


def sweep(current, rail=None):
    return VCTRL, [current(v) for v in VCTRL], [rail(v) if rail else 0.0 for v in VCTRL]


def test_rail_thresholds_on_both_sides():
    rail = sweep(lambda v: 0.0, lambda v: VDD if v < 0.63 or v > 1.08 else 0.0)
    fast, slow = model_fits.rail_thresholds(rail[0], rail[2], VDD, 0.675, 1.035)
    assert fast == pytest.approx(0.63, abs=0.011)
    assert slow == pytest.approx(1.08, abs=0.011)


def test_rail_between_the_presets_fails():
    rail = sweep(lambda v: 0.0, lambda v: VDD if 0.8 < v < 0.85 else 0.0)
    with pytest.raises(MeasureError):
        model_fits.rail_thresholds(rail[0], rail[2], VDD, 0.675, 1.035)


# ------------------------------------------------------------------
# PFD overlap
# ------------------------------------------------------------------

def test_pfd_overlap_and_skew(tmp_path):
    path = tmp_path / "pfd.txt"
    time = [k * 5e-12 for k in range(int(16e-9 / 5e-12))]

    def pulses(spans):
        return [VDD if any(a <= t < b for a, b in spans) else 0.0 for t in time]

    up = pulses([(2e-9, 2.15e-9), (7e-9, 7.15e-9), (12e-9, 12.35e-9)])
    dn = pulses([(2e-9, 2.16e-9), (7e-9, 7.16e-9), (12.2e-9, 12.35e-9)])
    with open(path, "w") as handle:
        handle.write("time up dn\n")
        for row in zip(time, up, dn):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    overlap, skew = model_fits.pfd_overlap(str(path), VDD, 11e-9)
    assert overlap == pytest.approx(150e-12, abs=6e-12)
    assert skew == pytest.approx(200e-12, abs=6e-12)


# ------------------------------------------------------------------
# Loop gain and bandwidth
# ------------------------------------------------------------------

LINE = [(0.6 + 0.1 * k, 4e-9 + 2e-9 * k) for k in range(8)]   # K_D = 20 ns/V
PUMP = [(0.5 + 0.1 * k, 12e-6, 8e-6) for k in range(10)]        # held 10 uA
RATIO = [(0.6, 2.0), (1.0, 1.0)]                                 # 1.75 at 0.7 V


def test_loop_gain_from_slope_charge_and_capacitance():
    gain = model_fits.loop_gain(LINE, PUMP, RATIO, 1.5e-12, 7e-9)
    assert gain == pytest.approx(1.625 * 10e-6 * 20e-9 / 1.5e-12)


def test_charge_ratios_are_over_the_held_mean():
    rows = model_fits.charge_ratios([(0.6, 20e-6), (0.9, 15e-6)], PUMP)
    assert rows == [(0.6, pytest.approx(2.0)), (0.9, pytest.approx(1.5))]
    with pytest.raises(MeasureError):
        model_fits.charge_ratios([(0.6, 20e-6)], [(0.5, 0.0, 0.0), (1.0, 0.0, 0.0)])


def test_lock_level_interpolates_and_refuses_outside():
    assert model_fits.lock_level(LINE, 7e-9) == pytest.approx(0.75)
    assert model_fits.lock_level(LINE, 30e-9) is None


def test_bandwidth_is_g_over_two_pi():
    assert model_fits.bandwidth_pct(2 * math.pi * 0.02) == pytest.approx(2.0)


def test_gain_table_keeps_only_covered_periods():
    table = model_fits.gain_table({0: LINE}, {0: PUMP}, {0: RATIO}, 1.5e-12, [5e-9, 10e-9, 20e-9])
    assert [period for period, _ in table[0]] == [5e-9, 10e-9]


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

def fits():
    return {
        "vdd": VDD, "c_loop": 1.47e-12, "preset_fast": 0.675, "preset_slow": 1.035,
        "rail_fast": 0.63, "rail_slow": 1.08, "pfd_reset": 160e-12, "ref_delay": 0.0,
        "line": {band: [(v, d * (1 + band)) for v, d in LINE] for band in range(4)},
        "pump": {band: PUMP for band in range(4)},
        "charge": {band: RATIO for band in range(4)},
        "clamp": [(0.5, 1e-9), (1.2, -1e-9)],
    }


def test_parameter_file_reads_back():
    text = model_fits.parameter_text(fits())
    back = model_fits.read_parameters(text)
    assert back["c_loop"] == pytest.approx(1.47e-12)
    assert back["line"][3][2] == pytest.approx((LINE[2][0], LINE[2][1] * 4))
    assert back["pump"][1][0] == pytest.approx(PUMP[0])
    assert back["charge"][2] == [pytest.approx(row) for row in RATIO]


def test_a_garbled_parameter_file_fails():
    text = model_fits.parameter_text(fits())
    with pytest.raises(MeasureError):
        model_fits.read_parameters(text.replace("c_loop       ", "c_loop x"))
    with pytest.raises(MeasureError):
        model_fits.read_parameters("\n".join(line for line in text.splitlines() if not line.startswith("line  3")))
    with pytest.raises(MeasureError):
        model_fits.read_parameters(text + "pump 2 0.7\n")
    with pytest.raises(MeasureError):
        model_fits.read_parameters("\n".join(line for line in text.splitlines() if not line.startswith("charge 1")))
    with pytest.raises(MeasureError):
        model_fits.read_parameters(text.replace("charge 2 1 1", "charge 2 1 -1"))


def test_printed_values_read_ngspice_prints():
    log = "noise\nc_loop = 1.4742450e-12\nv(vpre) = 6.75e-01\nv(vpre) = 1.035e+00\n"
    assert model_fits.printed_values(log, "v(vpre)") == [0.675, 1.035]
    with pytest.raises(MeasureError):
        model_fits.printed_values("c_loop = abc\n", "c_loop")


def test_gain_table_keeps_lock_levels_between_the_presets():
    table = model_fits.gain_table({0: LINE}, {0: PUMP}, {0: RATIO}, 1.5e-12, [5e-9, 7e-9, 15e-9], (0.7, 1.0))
    assert [period for period, _ in table[0]] == [7e-9]


def test_delayed_gain_is_the_slow_root():
    for gain in (0.08, 0.128):
        decay = 1 - model_fits.delayed_gain(gain)
        assert decay * decay - decay + gain == pytest.approx(0, abs=1e-12)
        assert decay > 0.5
    with pytest.raises(MeasureError):
        model_fits.delayed_gain(0.3)


def test_gain_check_is_the_worst_case_in_either_order():
    near = model_fits.delayed_gain(0.08)    # settled decay equal to the slow root's
    root = model_fits.delayed_gain(0.128)
    off = (near, 0.08), (root * 1.1, 0.128)
    for pairs in (off, off[::-1]):
        assert model_fits.gain_check_pct(pairs) == pytest.approx(10.0, rel=1e-9)
    # a settled decay half the expected one reads 50 %, not 100 or 25
    assert model_fits.gain_check_pct([(root / 2, 0.128)]) == pytest.approx(50.0)


def test_gain_check_refuses_a_ringing_gain_or_no_case():
    with pytest.raises(MeasureError):
        model_fits.gain_check_pct([(0.2, 0.128), (0.4, 0.307)])
    with pytest.raises(MeasureError):
        model_fits.gain_check_pct([])


# ------------------------------------------------------------------
# Pump ramps
# ------------------------------------------------------------------

def ramp_table(path, low, high, ramp_time, hold, capacitance=50e-15, ringing=0.0):
    """A pump of 20 uA up and 10 uA dn, rail outside 0.64 to 1.08 V, and
    the ramp's own C dv/dt on top, with a current of +ringing and
    -ringing on alternate samples, as the trapezoidal rule leaves on a
    stiff node."""
    waves, sweeps, stop = model_fits.ramps(low, high, VDD, ramp_time, hold)

    def at(text, moment):
        values = [float(field) for field in text.split()]
        return model_fits.interpolate(list(zip(values[0::2], values[1::2])), moment)

    step = 1e-9
    with open(path, "w") as handle:
        handle.write("time ictl rail\n")
        for k in range(int(stop / step) + 1):
            moment = k * step
            vctrl = at(waves["vctrl"], moment)
            slope = (at(waves["vctrl"], moment + 1e-12) - vctrl) / 1e-12
            current = (-20e-6 * (at(waves["up"], moment) > 0.9) + 10e-6 * (at(waves["dn"], moment) > 0.9)
                       + 2e-9 + capacitance * slope + ringing * (-1) ** k)
            rail = VDD if vctrl < 0.64 or vctrl > 1.08 else 0.0
            handle.write(f"{moment:.6e} {current:.6e} {rail:.6e}\n")
    return sweeps


def test_ramps_give_pump_currents_without_the_ramp_current(tmp_path):
    path = tmp_path / "pump.txt"
    levels = [0.5 + 0.05 * k for k in range(12)]
    sweeps = ramp_table(path, 0.45, 1.1 + 0.05, 100e-9, 10e-9)
    found = model_fits.read_ramps(str(path), sweeps, 0.45, 1.15, 100e-9, levels)
    i_up, i_dn, idle = model_fits.ramp_curves(found[2])
    assert i_up == [pytest.approx(20e-6, rel=1e-3)] * len(levels)
    assert i_dn == [pytest.approx(10e-6, rel=1e-3)] * len(levels)
    assert idle == [pytest.approx(2e-9, abs=1e-10)] * len(levels)
    fast, slow = model_fits.ramp_rails(found[0], VDD, 0.675, 1.035)
    assert fast == pytest.approx(0.64, abs=0.01)
    assert slow == pytest.approx(1.08, abs=0.01)


def test_ringing_from_one_step_to_the_next_is_not_read_as_current(tmp_path):
    path = tmp_path / "pump.txt"
    levels = [0.5 + 0.0123 * k for k in range(50)]
    sweeps = ramp_table(path, 0.45, 1.15, 100e-9, 10e-9, ringing=400e-9)
    found = model_fits.read_ramps(str(path), sweeps, 0.45, 1.15, 100e-9, levels)
    i_up, i_dn, idle = model_fits.ramp_curves(found[2])
    assert i_up == [pytest.approx(20e-6, rel=1e-3)] * len(levels)
    assert i_dn == [pytest.approx(10e-6, rel=1e-3)] * len(levels)
    assert idle == [pytest.approx(2e-9, abs=1e-10)] * len(levels)


def test_swapped_pump_ramps_fail(tmp_path):
    path = tmp_path / "pump.txt"
    levels = [0.6, 0.8, 1.0]
    sweeps = ramp_table(path, 0.45, 1.15, 100e-9, 10e-9)
    found = model_fits.read_ramps(str(path), sweeps, 0.45, 1.15, 100e-9, levels)
    swapped = {("idle", 1): found[1][("idle", 1)], ("idle", -1): found[1][("idle", -1)],
               ("up", -1): found[1][("dn", 1)], ("dn", 1): found[1][("up", -1)]}
    with pytest.raises(MeasureError):
        model_fits.ramp_curves(swapped)


def test_a_short_pump_table_fails(tmp_path):
    path = tmp_path / "pump.txt"
    _, sweeps, _ = model_fits.ramps(0.45, 1.15, VDD, 100e-9, 10e-9)
    with open(path, "w") as handle:
        handle.write("time ictl rail\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(MeasureError):
        model_fits.read_ramps(str(path), sweeps, 0.45, 1.15, 100e-9, [0.6])


def test_reference_delay_pairs_the_edge_after_launch(tmp_path):
    path = tmp_path / "line.txt"
    time = [k * STEP for k in range(int(30e-9 / STEP))]
    ref = [VDD if (t % 10e-9) >= 2e-9 and (t % 10e-9) < 7e-9 else 0.0 for t in time]
    ck0 = [VDD if ((t - 0.6e-9) % 10e-9) >= 2e-9 and ((t - 0.6e-9) % 10e-9) < 7e-9 and t > 0.6e-9 else 0.0
           for t in time]
    with open(path, "w") as handle:
        handle.write("time ck0 ref\n")
        for row in zip(time, ck0, ref):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    assert model_fits.reference_delay(str(path), VDD, 11e-9) == pytest.approx(0.6e-9, abs=15e-12)
    with pytest.raises(MeasureError):
        model_fits.reference_delay(str(path), VDD, 29e-9)


def test_slope_at_a_breakpoint_is_the_mean_of_its_segments():
    line = [(0.6, 4e-9), (0.7, 5e-9), (0.8, 7e-9), (0.9, 10e-9)]   # 10, 20, 30 ns/V
    assert model_fits.slope(line, 0.7) == pytest.approx(15e-9)
    assert model_fits.slope(line, 0.75) == pytest.approx(20e-9)
    assert model_fits.slope(line, 0.62) == pytest.approx(10e-9)
    with pytest.raises(MeasureError):
        model_fits.slope(line, 0.95)


def test_an_edge_still_in_the_line_at_the_stop_asks_for_longer_plateaus(tmp_path):
    path = tmp_path / "line.txt"
    edge_table(path, [2e-9, 12e-9, 22e-9], [4e-9, 6e-9, 9e-9])
    with open(path) as handle:
        rows = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(row for row in rows if row.startswith("time") or float(row.split()[0]) < 30e-9) + "\n")
    with pytest.raises(model_fits.PlateauShort):
        model_fits.plateau_delays(str(path), VDD, [(10e-9, 20e-9), (20e-9, 40e-9)])


def test_a_level_with_no_launch_edge_fails(tmp_path):
    path = tmp_path / "line.txt"
    edge_table(path, [2e-9, 12e-9], [4e-9, 6e-9])
    with pytest.raises(model_fits.MeasureError):
        model_fits.plateau_delays(str(path), VDD, [(10e-9, 20e-9), (30e-9, 40e-9)])


# ------------------------------------------------------------------
# Charge per unit of skew
# ------------------------------------------------------------------

def charge_table(path, gain, offset=0.0, skew_error=0.0):
    """A table of charge.txt from the charge pattern, where each pulse
    pair moves -gain * skew + offset into vctrl as a 100 ps square pulse
    after ck0's rise."""
    waves, windows, stop = model_fits.charge_pattern(VDD, 5e-9, 80e-12)
    step = 5e-12
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    current = [0.0] * len(time)
    ref = [0.0] * len(time)
    fb = [0.0] * len(time)

    def ramp(moment, edge):
        """80 ps rise centred on edge, high for 2 ns."""
        if not edge - 40e-12 < moment < edge + 2e-9:
            return 0.0
        return VDD * min(1.0, (moment - edge + 40e-12) / 80e-12)

    for skew, start, end in windows:
        rise = start + model_fits.CHARGE_BEFORE
        charge = -gain * skew + offset
        for k, moment in enumerate(time):
            if rise <= moment < rise + 100e-12:
                current[k] = charge / 100e-12
            ref[k] = max(ref[k], ramp(moment, rise))
            fb[k] = max(fb[k], ramp(moment, rise + skew + skew_error))
    with open(path, "w") as handle:
        handle.write("time ictl ck0 ck16\n")
        for row in zip(time, current, ref, fb):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return windows


def test_charge_pattern_holds_each_skew_once():
    waves, windows, stop = model_fits.charge_pattern(VDD, 5e-9, 80e-12)
    assert sorted(skew for skew, _, _ in windows) == sorted(model_fits.CHARGE_SKEWS)
    assert all(b[1] >= a[2] - 1e-15 for a, b in zip(windows, windows[1:]))
    assert windows[0][1] >= model_fits.CHARGE_SETTLE * 5e-9 - 1e-15
    assert windows[-1][2] <= stop + 1e-15


def test_charge_gain_known_answer(tmp_path):
    for gain in (30e-6, 60e-6):
        path = tmp_path / f"charge_{gain * 1e6:.0f}.txt"
        windows = charge_table(path, gain, offset=-0.2e-15)
        assert model_fits.charge_gain(str(path), windows, VDD) == pytest.approx(gain, rel=0.03)


def test_charge_gain_of_a_late_fb_raising_vctrl_fails(tmp_path):
    path = tmp_path / "charge.txt"
    windows = charge_table(path, -30e-6)
    with pytest.raises(MeasureError):
        model_fits.charge_gain(str(path), windows, VDD)


def test_charge_gain_with_skew_off_its_set_value_fails(tmp_path):
    path = tmp_path / "charge.txt"
    windows = charge_table(path, 30e-6, skew_error=8e-12)
    with pytest.raises(MeasureError):
        model_fits.charge_gain(str(path), windows, VDD)


def test_charge_gain_of_a_missing_table_fails(tmp_path):
    waves, windows, stop = model_fits.charge_pattern(VDD, 5e-9, 80e-12)
    with pytest.raises(MeasureError):
        model_fits.charge_gain(str(tmp_path / "none.txt"), windows, VDD)
    (tmp_path / "short.txt").write_text("time ictl ck0 ck16\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(MeasureError):
        model_fits.charge_gain(str(tmp_path / "short.txt"), windows, VDD)
