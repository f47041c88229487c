#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_spe.py   static phase error of one seed and frequency
# ------------------------------------------------------------------

import os
import sys

import front_end
import spe_figures
from loop_figures import MeasureError


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / float(os.environ["SIGNOFF_FREF_MHZ"])
    try:
        result = front_end.zero_charge(root, folder, os.environ["SIGNOFF_HEADER"],
                                       os.environ["SIGNOFF_NETLIST"], vdd, period)
        # The zero-charge skew is read over whole cycles, so leakage is in it
        gap = result["gap_bound"]
        total = spe_figures.static_error(result["zero_skew"], gap)
    except MeasureError as error:
        print(f"run_spe: {error}", file=sys.stderr)
        return 1

    print(f"band = {result['band']}")
    print(f"fine_runs = {result['fine_runs']}")
    print(f"lock_vctrl_v = {result['vctrl']:.4g}")
    print(f"line_ratio = {result['line_ratio']:.4g}")
    print(f"icp_ua = {abs(result['charge_slope']) * 1e6:.4g}")
    print(f"zero_skew_ps = {result['zero_skew'] * 1e12:.4g}")
    print(f"zero_skew_buffered_ps = {result['zero_skew_buffered'] * 1e12:.4g}")
    print(f"ripple_mv = {result['ripple'] * 1e3:.4g}")
    print(f"charge_per_volt_fc = {result['charge_per_volt'] * 1e15:.4g}")
    print(f"fe_gap_bound_ps = {gap * 1e12:.4g}")
    print(f"static_error_ps = {total * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
