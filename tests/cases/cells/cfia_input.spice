* cfia_input as xschem netlisted it (make cells) from the label-joined cells/cfia_input.sch at 1de201e, kept as the reference for the redrawn schematic
.subckt cfia_input VDD VSS INP INN VBN O1 O2 RM G1 G2
*.PININFO VDD:B VSS:B INP:I INN:I VBN:I O1:O O2:O G1:I G2:I RM:O
XMi1 D1 INP S1 S1 sg13_lv_pmos w=600u l=2u ng=60 m=1
XMi2 D2 INN S2 S2 sg13_lv_pmos w=600u l=2u ng=60 m=1
XMs1 S1 G1 VDD VDD sg13_lv_pmos w=110u l=1u ng=11 m=1
XMs2 S2 G2 VDD VDD sg13_lv_pmos w=110u l=1u ng=11 m=1
XMd1 D1 D1 VSS VSS sg13_lv_nmos w=23u l=4u ng=2 m=1
XMd2 D2 D1 VSS VSS sg13_lv_nmos w=23u l=4u ng=2 m=1
XCN VSS D2 VSS VSS sg13_lv_nmos w=30.7u l=4u ng=3 m=1
XM3 O1 D1 TAIL VSS sg13_lv_nmos w=600u l=1u ng=60 m=1
XM4 O2 D2 TAIL VSS sg13_lv_nmos w=600u l=1u ng=60 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=320u l=2u ng=40 m=1
XM5 O1 O1 VDD VDD sg13_lv_pmos w=110u l=1u ng=11 m=1
XM6 O2 O2 VDD VDD sg13_lv_pmos w=110u l=1u ng=11 m=1
XMK1 O1 KICK VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMK2 O2 KICK VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMK3 KICK D1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMK4 KICK D2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMK5 KICK VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XR1A S1 RM VSS rppd w=2u l=7.45u m=1 b=0
XR1B RM S2 VSS rppd w=2u l=7.45u m=1 b=0
XR1C S1 RM VSS rppd w=2u l=7.45u m=1 b=0
XR1D RM S2 VSS rppd w=2u l=7.45u m=1 b=0
XC1 D1 VSS cap_cmim w=65u l=65u m=1
XC2 D2 VSS cap_cmim w=65u l=65u m=1
.ends
