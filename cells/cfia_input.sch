v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -620 1880 -620 {}
N -200 520 1880 520 {}
N 120 -500 120 -530 {}
N 120 -530 120 -620 {}
N 560 -500 560 -530 {}
N 560 -530 560 -620 {}
N 120 -260 120 -290 {}
N 560 -260 560 -290 {}
N -200 -500 80 -500 {}
N -200 -570 480 -570 {}
N 480 -570 480 -500 {}
N 480 -500 520 -500 {}
N -200 -260 80 -260 {}
N -200 -200 480 -200 {}
N 480 -200 480 -260 {}
N 480 -260 520 -260 {}
N 120 -470 120 -440 {}
N 120 -440 120 -290 {}
N 560 -470 560 -290 {}
N 120 -440 240 -440 {}
N 240 -440 380 -440 {}
N 240 -290 380 -290 {}
N 380 -290 560 -290 {}
N 240 -380 240 -370 {}
N 240 -370 240 -350 {}
N 380 -380 380 -370 {}
N 380 -370 380 -350 {}
N 240 -370 380 -370 {}
N 380 -370 420 -370 {}
N 120 300 120 330 {}
N 120 330 120 520 {}
N 560 300 560 330 {}
N 560 330 560 520 {}
N 160 300 200 300 {}
N 200 300 520 300 {}
N 200 300 200 240 {}
N 200 240 120 240 {}
N 120 -230 120 0 {}
N 120 0 120 100 {}
N 120 100 120 240 {}
N 120 240 120 270 {}
N 560 -230 560 100 {}
N 560 100 560 270 {}
N 120 100 40 100 {}
N 40 100 40 120 {}
N 40 180 40 520 {}
N 560 100 640 100 {}
N 640 100 760 100 {}
N 640 100 640 120 {}
N 640 180 640 520 {}
N 760 100 760 300 {}
N 800 270 800 300 {}
N 800 300 800 330 {}
N 800 330 800 520 {}
N 940 -300 940 -330 {}
N 940 -330 940 -620 {}
N 1100 -300 1100 -330 {}
N 1100 -330 1100 -620 {}
N 900 -300 880 -300 {}
N 880 -300 880 -230 {}
N 880 -230 940 -230 {}
N 1140 -300 1160 -300 {}
N 1160 -300 1160 -230 {}
N 1160 -230 1100 -230 {}
N 120 0 900 0 {}
N 760 100 1180 100 {}
N 1180 100 1180 0 {}
N 1180 0 1140 0 {}
N 940 -270 940 -230 {}
N 940 -230 940 -160 {}
N 940 -160 940 -30 {}
N 1100 -270 1100 -230 {}
N 1100 -230 1100 -120 {}
N 1100 -120 1100 -30 {}
N 940 -160 1880 -160 {}
N 1100 -120 1880 -120 {}
N 1020 160 1020 190 {}
N 1020 190 1020 520 {}
N 920 160 980 160 {}
N 940 30 940 60 {}
N 940 60 1020 60 {}
N 1020 60 1100 60 {}
N 1100 60 1100 30 {}
N 1020 60 1020 130 {}
N 1480 -450 1480 -480 {}
N 1480 -480 1480 -620 {}
N 1520 -450 1820 -450 {}
N 1820 -450 1820 520 {}
N 1280 200 1280 230 {}
N 1280 230 1280 520 {}
N 1700 200 1700 230 {}
N 1700 230 1700 520 {}
N 1400 380 1400 410 {}
N 1400 410 1400 520 {}
N 1560 380 1560 410 {}
N 1560 410 1560 520 {}
N 1280 170 1280 -160 {}
N 1700 170 1700 -120 {}
N 1320 200 1480 200 {}
N 1480 200 1660 200 {}
N 1480 -420 1480 200 {}
N 1400 350 1400 300 {}
N 1400 300 1480 300 {}
N 1480 300 1560 300 {}
N 1560 300 1560 350 {}
N 1480 200 1480 300 {}
C {iopin.sym} -200 -620 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 520 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=INN}
C {ipin.sym} 920 160 0 0 {name=p5 lab=VBN}
C {opin.sym} 1880 -160 0 0 {name=p6 lab=O1}
C {opin.sym} 1880 -120 0 0 {name=p7 lab=O2}
C {ipin.sym} -200 -500 0 0 {name=p8 lab=G1}
C {ipin.sym} -200 -570 0 0 {name=p9 lab=G2}
C {opin.sym} 420 -370 0 0 {name=p10 lab=RM}
T {cfia_input, local current-feedback input stage} -180 -720 0 0 0.4 0.4 {}
T {Input stage} -180 -670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=Ms1 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -500 0 0 {name=Ms2 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=Mi1 w=600u l=2u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -260 0 0 {name=Mi2 w=600u l=2u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 160 -440 0 0 {name=l1 sig_type=std_logic lab=S1}
C {lab_wire.sym} 500 -290 0 0 {name=l2 sig_type=std_logic lab=S2}
T {gm/ID 15, knee
0.13 V at ss_cold} 180 -540 0 0 0.2 0.2 {}
T {matches Ms1 and
the output replicas} 620 -540 0 0 0.2 0.2 {}
T {gm/ID 21, L 2u for
flicker and T,
body on source} -150 -420 0 0 0.2 0.2 {}
T {matches Mi1} 640 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -410 0 0 {name=R1A w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 240 -320 0 0 {name=R1B w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 380 -410 0 0 {name=R1C w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 380 -320 0 0 {name=R1D w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {R1 is four R units, two in
series twice in parallel, so RM
sits at the S common mode} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 1 {name=Md1 w=23u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=Md2 w=23u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=D1}
C {lab_wire.sym} 700 100 0 0 {name=l4 sig_type=std_logic lab=D2}
T {gm/ID 8, L 4u for flicker,
92 um2 for offset, wider
would starve MT at ss_cold} 140 400 0 0 0.2 0.2 {}
T {matches Md1} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 150 0 0 {name=C1 model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
T {twin of C2 on
D1 for CMRR} -170 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 150 0 0 {name=C2 model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
T {dominant pole
at D2} 670 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=CN w=30.7u l=4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4/3 of Md on D2,
matches the two
Md gates on D1} 860 280 0 0 0.2 0.2 {}
T {Second stage} 860 -670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=M5 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 1 {name=M6 w=110u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ms unit, so Ms
copies the half tail} 720 -250 0 0 0.2 0.2 {}
T {matches M5} 1200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M3 w=600u l=1u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 1 {name=M4 w=600u l=1u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {gm/ID 30, low Vgs leaves
the tail 0.16 V at ss_cold} 680 -70 0 0 0.2 0.2 {}
T {matches M3} 1200 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MT w=320u l=2u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 980 60 0 0 {name=l7 sig_type=std_logic lab=TAIL}
T {10 VBN units, 100 uA,
gm/ID 20 for its knee} 1090 150 0 0 0.2 0.2 {}
T {Start-up} 1300 -670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 1 {name=MK5 w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up,
about 1 uA} 1300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 1 {name=MK1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MK2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 380 0 0 {name=MK3 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 380 0 1 {name=MK4 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 380 0 0 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1600 380 0 1 {name=l9 sig_type=std_logic lab=D2}
T {start-up pull,
equal on O1 and O2} 1130 260 0 0 0.2 0.2 {}
T {matches MK1} 1740 180 0 0 0.2 0.2 {}
T {ends the kick
once D1 rises} 1190 390 0 0 0.2 0.2 {}
T {twin of MK3,
keeps D1 and
D2 equal} 1730 400 0 0 0.2 0.2 {}
