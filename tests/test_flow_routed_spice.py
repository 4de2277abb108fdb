import pytest

from flow import routed_spice

KIT = """\
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 a b VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=130n
XP0 X A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420n l=1u
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
"""

MODELS = """\
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
endmodule
module sg13g2_buf_1 (X, A);
  output X;
  input A;
endmodule
module sg13g2_tiehi (L_HI);
  output L_HI;
endmodule
module sg13g2_antennanp (A);
  input A;
endmodule
module sg13g2_decap_4 ();
endmodule
module sg13g2_fill_2 ();
endmodule
"""

NETLIST = """\
module cfia_seq (dclk,
    demod,
    lo_i,
    lo_ib,
    lo_q,
    lo_qb,
    pad_req,
    pol,
    short_req,
    tck,
    test,
    tone_req);
 input dclk;
 input demod;
 output lo_i;
 output lo_ib;
 output lo_q;
 output lo_qb;
 output pad_req;
 input pol;
 output short_req;
 input tck;
 input test;
 output tone_req;
 wire net;
 wire _09_;
 wire \\sync[1] ;

 sg13g2_dfrbp_1 \\sync[1]$_DFF_PN0_  (.RESET_B(test),
    .D(net),
    .Q(\\sync[1] ),
    .Q_N(_09_),
    .CLK(tck));
 sg13g2_tiehi tie (.L_HI(net));
 sg13g2_buf_1 out_pad (.A(\\sync[1] ),
    .X(pad_req));
 sg13g2_buf_1 out_short (.A(_09_),
    .X(short_req));
 sg13g2_buf_1 out_tone (.A(\\sync[1] ),
    .X(tone_req));
 sg13g2_antennanp ANTENNA_1 (.A(tck));
 sg13g2_decap_4 DECAP_1 ();
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_2 ();
 sg13g2_dfrbp_1 u_lo_i (.RESET_B(demod), .D(pol), .Q(lo_i), .Q_N(lo_i_n), .CLK(dclk));
 sg13g2_dfrbp_1 u_lo_ib (.RESET_B(demod), .D(pol), .Q(lo_ib), .Q_N(lo_ib_n), .CLK(dclk));
 sg13g2_dfrbp_1 u_lo_q (.RESET_B(demod), .D(pol), .Q(lo_q), .Q_N(lo_q_n), .CLK(dclk));
 sg13g2_dfrbp_1 u_lo_qb (.RESET_B(demod), .D(pol), .Q(lo_qb), .Q_N(lo_qb_n), .CLK(dclk));
 sg13g2_antennanp ANTENNA_2 (.A(lo_q));
endmodule
"""


def convert(text=NETLIST):
    cells = routed_spice.kit_cells(KIT)
    directions = routed_spice.cell_directions(MODELS)
    return routed_spice.convert(text, cells, directions, "cfia_seq")


def test_kit_cells_count_devices():
    cells = routed_spice.kit_cells(KIT)
    assert cells["sg13g2_dfrbp_1"]["pins"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_buf_1"]["devices"] == 2
    assert cells["sg13g2_fill_2"]["devices"] == 0
    assert cells["sg13g2_antennanp"]["devices"] == 1


def test_instances_follow_kit_pin_order():
    # instances are numbered in the order of their names
    lines, _, _ = convert()
    flop = [line for line in lines if line.endswith("sg13g2_dfrbp_1") and "TCK" in line]
    assert flop == ["X4 sync_1 n09 TCK net TEST VDD VSS sg13g2_dfrbp_1"]
    assert "X5 PAD_REQ sync_1 VDD VSS sg13g2_buf_1" in lines
    assert "X8 net VDD VSS sg13g2_tiehi" in lines


def test_fill_dropped_and_cells_with_devices_kept():
    lines, dropped, kept = convert()
    assert dropped == {"sg13g2_fill_2": 2}
    assert kept == {"sg13g2_antennanp": 2, "sg13g2_decap_4": 1}
    assert "X1 TCK VDD VSS sg13g2_antennanp" in lines
    assert "X3 VDD VSS sg13g2_decap_4" in lines
    assert len(lines) == 12


def test_lo_flops_keep_their_ports():
    lines, _, _ = convert()
    assert lines[-4:] == [f"X{9 + index} {name} {name.lower()}_n DCLK POL DEMOD VDD VSS sg13g2_dfrbp_1"
                          for index, name in enumerate(["LO_I", "LO_IB", "LO_Q", "LO_QB"])]
    assert "X2 LO_Q VDD VSS sg13g2_antennanp" in lines


def test_open_output_gets_its_own_node():
    text = NETLIST.replace("    .Q_N(_09_),\n", "").replace(".A(_09_)", ".A(net)")
    lines, _, _ = convert(text)
    assert "X4 sync_1 open_4_Q_N TCK net TEST VDD VSS sg13g2_dfrbp_1" in lines


@pytest.mark.parametrize("old, new", [
    (".D(net),\n", ""),                                   # input left open
    ("sg13g2_tiehi tie", "sg13g2_tielo tie"),             # cell not in the kit
    (" sg13g2_fill_2 FILLER_0_2 ();", " sg13g2_fill_2 FILLER_0_2 (.VDD(net));"),
    (" output tone_req;", " output tone;"),               # wrong ports
    (".X(short_req)", ".X(pad_req)"),                     # two drivers
    (" sg13g2_tiehi tie (.L_HI(net));", " sg13g2_tiehi tie (.L_HI(net)"),
    (" wire net;", " assign pad_req = net;"),
    ("module cfia_seq", "module other"),
    (" output lo_qb;", " output lo_qc;"),
    # an LO through a buffer, from Q_N, or with its flop feeding a gate
    (".Q(lo_i), .Q_N(lo_i_n)", ".Q(lo_i_d), .Q_N(lo_i_n));\n sg13g2_buf_1 lo_i_buffer (.A(lo_i_d), .X(lo_i)"),
    (".Q(lo_ib), .Q_N(lo_ib_n)", ".Q(lo_ib_n), .Q_N(lo_ib)"),
    (" sg13g2_antennanp ANTENNA_2 (.A(lo_q));", " sg13g2_buf_1 lo_q_tap (.A(lo_q), .X(tap));"),
])
def test_broken_netlist_fails(old, new):
    assert old in NETLIST
    with pytest.raises(routed_spice.NetlistError):
        convert(NETLIST.replace(old, new))
