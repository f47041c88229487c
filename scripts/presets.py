# ------------------------------------------------------------------
# presets.py   fast and slow preset levels of cp_sb
# ------------------------------------------------------------------

import os
import subprocess

import model_fits
import ngspice_log
from loop_figures import MeasureError


def levels(text, vdd):
    """(fast, slow) preset levels from a log of benches/presets.sp."""
    found = model_fits.printed_values(text, "v(vpre)")
    if len(found) != 2:
        raise MeasureError(f"{len(found)} preset levels printed, 2 expected")
    fast, slow = found
    if not 0 < fast < slow < vdd:
        raise MeasureError(f"preset levels {fast:.4f} and {slow:.4f} V are out of order at {vdd} V")
    return fast, slow


def read(root, folder, header, netlist, vdd):
    """Operating points of cp_sb at each preset, in volts."""
    try:
        with open(os.path.join(root, "benches", "presets.sp")) as handle:
            body = handle.read().replace("$VDD", f"{vdd:.6g}")
    except OSError as error:
        raise MeasureError(f"presets.sp: {error.strerror}")
    title, _, rest = body.partition("\n")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "presets.sp"), "w") as handle:
        handle.write("\n".join([title, f".include {header}", f".include {netlist}", rest]))
    log_path = os.path.join(folder, "presets.log")
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", "presets.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    ngspice_log.check_log(log_path)
    if code:
        raise MeasureError(f"presets: ngspice exit {code} (see {log_path})")
    with open(log_path, errors="replace") as handle:
        return levels(handle.read(), vdd)
