# ------------------------------------------------------------------
# test_node_caps.py   twin node capacitances of the pump drivers
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import node_caps  # noqa: E402

EXTRACTED = """* cp_sb, extracted by Magic
.subckt cp_sb up dn vdd vss
X0 vdd up ui vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
Cw0 ui vss 2.0f
Cw1 up_t ui 0.5f
Cw2 di vss 2.2e-15
Cw3 dn_t di 0.5f
C4 vss up_t 1.5f
.ends cp_sb
"""

PAIRS = [("ui", "di"), ("up_t", "dn_t")]


# ------------------------------------------------------------------
# Sums per net
# ------------------------------------------------------------------

def test_known_sums():
    caps = node_caps.net_caps(EXTRACTED)
    assert caps["ui"] == pytest.approx(2.5e-15)
    assert caps["di"] == pytest.approx(2.7e-15)
    assert caps["up_t"] == pytest.approx(2.0e-15)
    assert caps["dn_t"] == pytest.approx(0.5e-15)


def test_either_node_order_counts():
    forward = node_caps.net_caps("C1 up_t vss 1.5f\n")
    backward = node_caps.net_caps("C1 vss up_t 1.5f\n")
    assert forward["up_t"] == backward["up_t"] == pytest.approx(1.5e-15)


# ------------------------------------------------------------------
# Twin comparison
# ------------------------------------------------------------------

def test_twin_within_and_outside_tolerance():
    rows, within = node_caps.compare(node_caps.net_caps(EXTRACTED), PAIRS[:1], 0.10)
    assert within
    assert rows[0][4] == pytest.approx(0.2 / 2.7)
    rows, within = node_caps.compare(node_caps.net_caps(EXTRACTED), PAIRS, 0.10)
    assert not within
    assert rows[1][4] == pytest.approx(0.75)


def test_missing_twin_fails():
    with pytest.raises(node_caps.NetlistError):
        node_caps.compare(node_caps.net_caps(EXTRACTED), [("ua1", "da1")], 0.10)


def test_missing_netlist_fails(tmp_path):
    assert node_caps.main([str(tmp_path / "absent.spice")]) == 2


def test_command_exit_follows_tolerance(tmp_path):
    lines = []
    for index, (up, dn) in enumerate(node_caps.TWINS):
        lines.append(f"Cu{index} {up} vss 3f")
        lines.append(f"Cd{index} vss {dn} 3.1f")
    path = tmp_path / "cp_sb.spice"
    path.write_text("\n".join(lines) + "\n")
    assert node_caps.main([str(path)]) == 0
    path.write_text("\n".join(lines).replace("Cd0 vss dn 3.1f", "Cd0 vss dn 4f") + "\n")
    assert node_caps.main([str(path)]) == 1
