v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cfia_input, local current-feedback input stage} -200 -480 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 -300 0 0 {name=p6 lab=O1}
C {opin.sym} -200 -280 0 0 {name=p7 lab=O2}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=G1}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=G2}
C {opin.sym} -200 -220 0 0 {name=p10 lab=RM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mi1 w=600u l=2u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=S1}
T {gm/ID 21, L 2u for flicker and T, body on source} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mi2 w=600u l=2u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=S2}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=S2}
T {matches Mi1} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Ms1 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=G1}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {gm/ID 15, knee 0.13 V at ss_cold} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Ms2 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=S2}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {matches Ms1 and the output replicas} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Md1 w=23u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {gm/ID 8, L 4u for flicker, 92 um2 for offset; wider would starve MT at ss_cold}  830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Md2 w=23u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {matches Md1} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=CN w=30.7u l=4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=D2}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {4/3 of Md on D2, matches the two Md gates on D1} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M3 w=600u l=1u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l29 lab=O1}
C {lab_pin.sym} 180 250 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 220 280 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 220 250 0 1 {name=l32 lab=VSS}
T {gm/ID 30, low Vgs leaves the tail 0.16 V at ss_cold} 230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M4 w=600u l=1u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l33 lab=O2}
C {lab_pin.sym} 380 250 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 420 280 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 420 250 0 1 {name=l36 lab=VSS}
T {matches M3} 430 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MT w=320u l=2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 580 250 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 620 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l40 lab=VSS}
T {10 VBN units, 100 uA, gm/ID 20 for its knee} 630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M5 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l41 lab=O1}
C {lab_pin.sym} 780 250 0 0 {name=l42 lab=O1}
C {lab_pin.sym} 820 220 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l44 lab=VDD}
T {Ms unit, so Ms copies the half tail} 830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=M6 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 1 {name=l45 lab=O2}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=O2}
C {lab_pin.sym} 1020 220 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l48 lab=VDD}
T {matches M5} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MK1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=O1}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=KICK}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VSS}
T {start-up pull, equal on O1 and O2} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MK2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l53 lab=O2}
C {lab_pin.sym} 180 500 0 0 {name=l54 lab=KICK}
C {lab_pin.sym} 220 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l56 lab=VSS}
T {matches MK1} 230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MK3 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l57 lab=KICK}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 420 530 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l60 lab=VSS}
T {ends the kick once D1 rises} 430 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MK4 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l61 lab=KICK}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 620 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l64 lab=VSS}
T {twin of MK3, keeps D1 and D2 equal} 630 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MK5 w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l65 lab=KICK}
C {lab_pin.sym} 780 500 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 820 470 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l68 lab=VDD}
T {weak pull-up, about 1 uA} 830 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R1A w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 1000 470 0 1 {name=l69 lab=S1}
C {lab_pin.sym} 1000 530 0 1 {name=l70 lab=RM}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=R1B w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 1100 470 0 1 {name=l85 lab=RM}
C {lab_pin.sym} 1100 530 0 1 {name=l86 lab=S2}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R1C w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l87 lab=S1}
C {lab_pin.sym} 1200 530 0 1 {name=l88 lab=RM}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=R1D w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 1300 470 0 1 {name=l89 lab=RM}
C {lab_pin.sym} 1300 530 0 1 {name=l90 lab=S2}
T {R1 is four R units, two in series twice in parallel, so RM sits at the S common mode} 1030 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C1 model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l71 lab=D1}
C {lab_pin.sym} 0 780 0 1 {name=l72 lab=VSS}
T {twin of C2 on D1 for CMRR} 30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=C2 model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} 200 720 0 1 {name=l73 lab=D2}
C {lab_pin.sym} 200 780 0 1 {name=l74 lab=VSS}
T {dominant pole at D2} 230 790 0 0 0.2 0.2 {}
