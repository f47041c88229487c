# ----------------------------------------------------------------------------
# test_run_flow.py   report parsing of the routed dll_ctrl figures
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


# ============================================================================
# Slack
# ============================================================================

def timing_log(setup, hold):
    return (f"worst slack max {setup}\nworst slack min {hold}\n"
            "max_delay/setup group clk_div\n\n"
            "reg_rdata[0] (output)                  16.00    6.53    9.47 (MET)\n")


# known answer, setup and hold not swapped
def test_slack_known_answer():
    assert run_flow.worst_slack_ns(timing_log("4.3912", "0.1185")) == (4.3912, 0.1185)


def test_negative_slack_keeps_its_sign():
    assert run_flow.worst_slack_ns(timing_log("-0.2500", "0.0100")) == (-0.25, 0.01)


# worst over corners, both orders
def test_worst_corner_either_order():
    slow, fast = (4.39, 0.12), (4.81, 0.09)
    assert run_flow.worst_over_corners({"slow": slow, "fast": fast}) == (4.39, 0.09)
    assert run_flow.worst_over_corners({"fast": fast, "slow": slow}) == (4.39, 0.09)


def test_worst_corner_takes_negative():
    assert run_flow.worst_over_corners({"slow": (-1.0, 0.5), "fast": (2.0, -0.1)}) == (-1.0, -0.1)


def test_no_corner_fails():
    with pytest.raises(ValueError):
        run_flow.worst_over_corners({})


# missing or garbled logs
def test_empty_timing_log_fails():
    with pytest.raises(ValueError):
        run_flow.worst_slack_ns("")


def test_missing_hold_fails():
    with pytest.raises(ValueError):
        run_flow.worst_slack_ns("worst slack max 4.3912\n")


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        run_flow.worst_slack_ns(timing_log("INF", "0.1185"))
    with pytest.raises(ValueError):
        run_flow.worst_slack_ns(timing_log("4.39ns", "0.1185"))


def test_slack_twice_fails():
    with pytest.raises(ValueError):
        run_flow.worst_slack_ns(timing_log("4.0", "0.1") + "worst slack max 3.0\n")


# ============================================================================
# Detailed-route DRC
# ============================================================================

VIOLATION = """violation type: Metal Spacing
\tsrcs: net:VDD net:cal_fail
\tbbox = (83.1100, 54.5650) - (83.4100, 54.5900) on Layer met3
"""


def route_log(*counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n"


def test_clean_route():
    assert run_flow.drc_violations("", route_log(156, 10, 0)) == 0


def test_two_violations_counted():
    assert run_flow.drc_violations(VIOLATION + VIOLATION, route_log(156, 2)) == 2


def test_report_and_log_disagree_fails():
    with pytest.raises(ValueError):
        run_flow.drc_violations("", route_log(0, 2))
    with pytest.raises(ValueError):
        run_flow.drc_violations(VIOLATION, route_log(0))


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        run_flow.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        run_flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        run_flow.drc_violations("Metal Spacing at 83.11 54.56\n", route_log(1))
    with pytest.raises(ValueError):
        run_flow.drc_violations("\tsrcs: net:VDD net:cal_fail\n", route_log(0))


# ============================================================================
# Antennas, cells and area
# ============================================================================

def antenna_log(nets, pins):
    return (f"[INFO ANT-0002] Found {nets} net violations.\n"
            f"[INFO ANT-0001] Found {pins} pin violations.\n")


def test_antenna_known_answer():
    assert run_flow.antenna_violations(antenna_log(0, 0)) == (0, 0)
    assert run_flow.antenna_violations(antenna_log(2, 3)) == (2, 3)


def test_antenna_missing_count_fails():
    with pytest.raises(ValueError):
        run_flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(ValueError):
        run_flow.antenna_violations("")


def test_antenna_garbled_fails():
    with pytest.raises(ValueError):
        run_flow.antenna_violations("[INFO ANT-0002] Found some net violations.\n"
                                    "[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(ValueError):
        run_flow.antenna_violations("[INFO ANT-0002] Found 0 pin violations.\n"
                                    "[INFO ANT-0001] Found 0 net violations.\n")


ROUTED = "routed cells 319\nrouted cell_area_um2 3244.36\nrouted die_area_um2 10000.00\n"


def test_routed_known_answer():
    figures = run_flow.routed_figures(ROUTED)
    assert figures == {"cells": 319, "cell_area_um2": 3244.36, "die_area_um2": 10000.0}


def test_routed_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        run_flow.routed_figures(ROUTED.replace("routed cells 319\n", ""))
    with pytest.raises(ValueError):
        run_flow.routed_figures(ROUTED.replace("319", "many"))
    with pytest.raises(ValueError):
        run_flow.routed_figures(ROUTED.replace("319", "0"))


# ============================================================================
# Power
# ============================================================================

HEADER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.000000e-04 2.000000e-05 1.000000e-09 1.200010e-04  80.0%
Combinational        2.000000e-05 1.000000e-05 0.000000e+00 3.000000e-05  20.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
"""


def report(total_row):
    return HEADER + total_row + "\n                            80.0%        20.0%         0.0%\n"


# known answer
def test_total_in_watts():
    text = report("Total                1.200000e-04 3.000000e-05 1.000000e-09 1.500010e-04 100.0%")
    assert run_flow.total_power_w(text) == pytest.approx(1.50001e-4, rel=1e-6)


def test_total_column_not_internal():
    text = report("Total                3.000000e-05 1.200000e-04 0.000000e+00 1.500000e-04 100.0%")
    assert run_flow.total_power_w(text) == pytest.approx(1.5e-4, rel=1e-6)


# missing or garbled reports
def test_empty_report_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w("")


def test_missing_total_row_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w(HEADER)


def test_truncated_total_row_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w(report("Total                1.200000e-04 3.000000e-05"))


def test_non_numeric_total_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w(report("Total                1.2e-04 3.0e-05 1.0e-09 nan-ish 100.0%"))


def test_nan_total_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w(report("Total                1.2e-04 3.0e-05 1.0e-09 nan 100.0%"))


def test_inconsistent_total_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w(report("Total                1.200000e-04 3.000000e-05 0.000000e+00 3.000000e-04 100.0%"))


def test_zero_total_fails():
    with pytest.raises(ValueError):
        run_flow.total_power_w(report("Total                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00 100.0%"))


def test_two_total_rows_fail():
    row = "Total                1.200000e-04 3.000000e-05 0.000000e+00 1.500000e-04 100.0%"
    with pytest.raises(ValueError):
        run_flow.total_power_w(report(row) + row + "\n")
