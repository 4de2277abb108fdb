* cfia_bias as xschem netlisted it (make cells) from the label-joined cells/cfia_bias.sch at 1de201e, kept as the reference for the redrawn schematic
.subckt cfia_bias VDD VSS VBN VBP
*.PININFO VDD:B VSS:B VBN:O VBP:O
XM1 NGATE NGATE VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XM2 PGATE NGATE RB_TOP VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XRB RB_TOP VSS VSS rppd w=1u l=46u m=1 b=0
XM3 NGATE PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1
XM4 PGATE PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1
XM5 VBN PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1
XM6 VBN VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4 m=1
XM7 VBP VBN VSS VSS sg13_lv_nmos w=32u l=2u ng=4 m=1
XM8 VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XM9 KICK VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XM10 PGATE KICK NGATE VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XM11 KICK NGATE VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
