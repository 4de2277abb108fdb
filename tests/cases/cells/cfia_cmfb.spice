* cfia_cmfb as xschem netlisted it (make cells) from the label-joined cells/cfia_cmfb.sch at 1de201e, kept as the reference for the redrawn schematic; M42 and M43 were resized to 80u/0.5u in both since
.subckt cfia_cmfb VDD VSS OUTP OUTN VCM VBN VBP CMC
*.PININFO VDD:B VSS:B OUTP:I OUTN:I VCM:I VBN:I VBP:I CMC:O
XRAP1 OUTP AP1 VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XRAP2 AP1 AP2 VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XRAP3 AP2 AP3 VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XRAP4 AP3 AVG VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XCAP OUTP AVG cap_cmim w=10e-6 l=10e-6 m=1
XRAN1 OUTN AN1 VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XRAN2 AN1 AN2 VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XRAN3 AN2 AN3 VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XRAN4 AN3 AVG VSS rppd w=0.5e-6 l=260e-6 m=1 b=0
XCAN OUTN AVG cap_cmim w=10e-6 l=10e-6 m=1
XM41 CTAIL PB VDD VDD sg13_lv_pmos w=100e-6 l=1e-6 ng=20 m=1
XM46 PB VBN VSS VSS sg13_lv_nmos w=32e-6 l=2e-6 ng=4 m=1
XM47 PB PB VDD VDD sg13_lv_pmos w=50e-6 l=1e-6 ng=10 m=1
XM42 CMC AVG CTAIL CTAIL sg13_lv_pmos w=80e-6 l=0.5e-6 ng=8 m=1
XM43 CMR VCM CTAIL CTAIL sg13_lv_pmos w=80e-6 l=0.5e-6 ng=8 m=1
XM44 CMC CMC VSS VSS sg13_lv_nmos w=4e-6 l=1e-6 ng=2 m=1
XM45 CMR CMR VSS VSS sg13_lv_nmos w=4e-6 l=1e-6 ng=2 m=1
.ends
