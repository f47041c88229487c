"""Tests of scripts/implant_enclosure.py, run by the layout scripts'
interpreter (PYTHON_EXE), which has klayout.db."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "implant_enclosure.py")
PY = os.environ.get("PYTHON_EXE") or "python3"

# writes a one-cell GDS: argv[1] path, then layer:datatype:x0:y0:x1:y1 in um
WRITER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for spec in sys.argv[2:]:
    layer, datatype, *box = spec.split(":")
    x0, y0, x1, y1 = (round(float(v) * 1000) for v in box)
    top.shapes(layout.layer(int(layer), int(datatype))).insert(db.Box(x0, y0, x1, y1))
layout.write(sys.argv[1])
"""

TAP, DIFF, NSDM, PSDM = "65:44", "65:20", "93:44", "94:20"


def gds(tmp_path, name, *boxes):
    path = str(tmp_path / name)
    specs = [f"{layer}:{x0}:{y0}:{x1}:{y1}" for layer, x0, y0, x1, y1 in boxes]
    subprocess.run([PY, "-c", WRITER, path, *specs], check=True)
    return path


def check(*paths):
    run = subprocess.run([PY, SCRIPT, *paths], capture_output=True, text=True)
    return run.returncode, run.stdout


def found(out, rule):
    """[(x, y), ...] printed for one rule."""
    line = re.search(rf"^case {re.escape(rule)}: (.*)$", out, re.M).group(1)
    if line == "none":
        return []
    return [(float(x), float(y)) for x, y in re.findall(r"\(([-\d.e]+), ([-\d.e]+)\)", line)]


# an n tap (0, 0)-(2, 0.41) and a p diffusion (0, 2)-(2, 2.5), each in
# its implant; each implant's margins are given left, bottom, right, top
def block(tmp_path, n_margin=(0.125,) * 4, p_margin=(0.125,) * 4):
    nl, nb, nr, nt = n_margin
    pl, pb, pr, pt = p_margin
    return gds(tmp_path, "case.gds",
               (TAP, 0, 0, 2, 0.41), (NSDM, -nl, -nb, 2 + nr, 0.41 + nt),
               (DIFF, 0, 2, 2, 2.5), (PSDM, -pl, 2 - pb, 2 + pr, 2.5 + pt))


def test_enclosed_by_the_rule_passes(tmp_path):
    code, out = check(block(tmp_path))
    assert code == 0
    assert found(out, "nsd.5a") == [] and found(out, "psd.5a") == []


def test_short_right_end_of_nsdm_is_found_at_that_edge(tmp_path):
    code, out = check(block(tmp_path, n_margin=(0.125, 0.125, 0.12, 0.125)))
    assert code == 1
    (x, y), = found(out, "nsd.5a")
    assert x == pytest.approx(2.06, abs=0.002)
    assert y == pytest.approx(0.205, abs=0.02)
    assert found(out, "psd.5a") == []


def test_short_psdm_is_psd_not_nsd(tmp_path):
    code, out = check(block(tmp_path, p_margin=(0.06, 0.125, 0.125, 0.125)))
    assert code == 1
    (x, y), = found(out, "psd.5a")
    assert x == pytest.approx(-0.03, abs=0.002)
    assert y == pytest.approx(2.25, abs=0.02)
    assert found(out, "nsd.5a") == []


def test_every_miss_is_counted(tmp_path):
    code, out = check(block(tmp_path, n_margin=(0.1, 0.125, 0.1, 0.125),
                            p_margin=(0.125, 0.05, 0.125, 0.125)))
    assert code == 1
    assert sorted(x for x, _ in found(out, "nsd.5a")) == pytest.approx([-0.05, 2.05], abs=0.002)
    assert len(found(out, "psd.5a")) == 1
    assert re.search(r"^case nsd\.5a: 2 at", out, re.M)


def test_missing_file_fails(tmp_path):
    assert check(str(tmp_path / "absent.gds"))[0] == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    assert check(str(path))[0] == 2


def test_file_without_diffusion_fails(tmp_path):
    path = gds(tmp_path, "empty.gds", (NSDM, 0, 0, 1, 1), (PSDM, 2, 0, 3, 1))
    assert check(path)[0] == 2


def test_file_without_an_implant_fails(tmp_path):
    path = gds(tmp_path, "bare.gds", (TAP, 0, 0, 2, 0.41), (NSDM, -0.125, -0.125, 2.125, 0.535))
    assert check(path)[0] == 2


def test_no_file_given_fails():
    assert check()[0] == 2


def test_interpreter_has_klayout():
    # the check can't run without it, and that must fail, not skip
    run = subprocess.run([PY, "-c", "import klayout.db"], capture_output=True)
    assert run.returncode == 0, f"{PY} has no klayout.db"
