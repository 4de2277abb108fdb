"""The floating rppd bodies that scripts/extracted.py drops from Magic's netlist."""
import pytest

from scripts import extracted

NETLIST = """* cfia_test, extracted by Magic
.subckt cfia_test VDD VSS INP
X0 d1 INP s1 s1 sg13_lv_pmos ad=1.9p pd=10.38u as=2.0p ps=10.5u w=10u l=2u pre_layout=0
X4 RM s1 VSS rppd l=7.45u w=2u
C0 s1 VSS 1f
.ends cfia_test
"""

FLOATING = NETLIST.replace(".ends cfia_test", """C1 net_0_24_10 VSS 30f
C2 net_0_24_10 net_1_28_10 6f
C3 net_1_28_10 s1 2.5f
Rfloat0 net_0_24_10 0 1e15
Rfloat1 net_1_28_10 0 1e15
.ends cfia_test""")


def test_floating_bodies_go_with_their_capacitance():
    text, nodes, dropped = extracted.drop_floating(FLOATING)
    assert nodes == 2
    assert dropped == pytest.approx(38.5e-15)
    assert "net_0_24_10" not in text and "net_1_28_10" not in text
    assert "C0 s1 VSS 1f" in text and "X4 RM s1 VSS rppd" in text and "X0 d1 INP s1 s1" in text


def test_a_netlist_without_floating_nodes_is_left_as_it_is():
    assert extracted.drop_floating(NETLIST) == (NETLIST, 0, 0.0)


def test_a_device_on_a_floating_node_or_a_garbled_value_fails():
    with pytest.raises(extracted.NetlistError, match="floating"):
        extracted.drop_floating(FLOATING.replace("X4 RM s1", "X4 RM net_1_28_10"))
    with pytest.raises(extracted.NetlistError, match="number"):
        extracted.drop_floating(FLOATING.replace("30f", "30x"))
