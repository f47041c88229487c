# ------------------------------------------------------------------
# ngspice_log.py   checks of every ngspice log and table
# ------------------------------------------------------------------

import os
import re
import subprocess

from loop_figures import MeasureError

# ngspice goes on after a failed transient inside .control and writes a
# partial table, and after a failed operating point it falls back to a
# transient one whose end need not be a DC solution. Both are refused.
MARKS = (
    ("error", re.compile(r"\berror\b", re.IGNORECASE)),
    ("aborted", re.compile(r"simulation\(s\) aborted", re.IGNORECASE)),
    ("timestep too small", re.compile(r"timestep too small", re.IGNORECASE)),
    ("transient failed", re.compile(r"transient solution failed", re.IGNORECASE)),
    ("transient operating point", re.compile(r"transient op started", re.IGNORECASE)),
)


def trouble(text):
    """The first line of a log that shows a failed run, or None."""
    for line in text.splitlines():
        for name, pattern in MARKS:
            if pattern.search(line):
                return f"{name}: {line.strip()[:120]}"
    return None


def check_log(path):
    """Raise MeasureError for a log that is missing or shows a failed run."""
    if not os.path.exists(path):
        raise MeasureError(f"no ngspice log {path}")
    with open(path, errors="replace") as handle:
        found = trouble(handle.read())
    if found:
        raise MeasureError(f"{os.path.basename(path)}: {found}")


def check_table(path, stop, slack=1e-12):
    """Raise MeasureError unless the table's first column reaches stop."""
    if not os.path.exists(path):
        raise MeasureError(f"no table {path}")
    last = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                last = float(fields[0])
            except ValueError:
                continue
    if last is None:
        raise MeasureError(f"{os.path.basename(path)}: no rows")
    if last < stop - slack:
        raise MeasureError(f"{os.path.basename(path)}: ends at {last:.4e} s before its stop time {stop:.4e} s")
    return last


def run(folder, deck):
    """Run one deck in batch mode and check its exit code and log."""
    log_path = os.path.join(folder, os.path.splitext(deck)[0] + ".log")
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    check_log(log_path)
    if code:
        raise MeasureError(f"{deck}: ngspice exit {code}")
    return log_path
