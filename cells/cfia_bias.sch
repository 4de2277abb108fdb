v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -340 0 0 {name=p3 lab=VBN}
C {opin.sym} -200 -320 0 0 {name=p4 lab=VBP}
T {Beta-multiplier core} 60 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=NGATE}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=NGATE}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {one VBN unit, diode} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 lab=PGATE}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=NGATE}
C {lab_pin.sym} 380 130 0 1 {name=l7 lab=RB_TOP}
C {lab_pin.sym} 380 100 0 1 {name=l8 lab=VSS}
T {four units, K = 4} 400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=RB w=1u l=46u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=RB_TOP}
C {lab_pin.sym} 620 130 0 1 {name=l10 lab=VSS}
T {about 12 kOhm sets 10 uA} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=M3 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l11 lab=NGATE}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=PGATE}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 900 100 0 1 {name=l14 lab=VDD}
T {wide, low Vsg leaves M2 its knee} 920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M4 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 130 0 1 {name=l15 lab=PGATE}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=PGATE}
C {lab_pin.sym} 1160 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1160 100 0 1 {name=l18 lab=VDD}
T {VBP unit, diode} 1180 140 0 0 0.2 0.2 {}
T {Output branches} 60 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M5 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 80 300 0 0 {name=l20 lab=PGATE}
C {lab_pin.sym} 120 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l22 lab=VDD}
T {copies 10 uA into the VBN diode} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=M6 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l23 lab=VBN}
C {lab_pin.sym} 340 300 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 380 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 380 300 0 1 {name=l26 lab=VSS}
T {VBN unit, 10 uA at gm/ID 20 for low knees} 400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=M7 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 600 300 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 640 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 640 300 0 1 {name=l30 lab=VSS}
T {copies VBN into the VBP diode} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=M8 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 330 0 1 {name=l31 lab=VBP}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 900 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 900 300 0 1 {name=l34 lab=VDD}
T {VBP unit, 10 uA} 920 340 0 0 0.2 0.2 {}
T {Start-up} 60 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 300 0 0 {name=M9 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 330 0 1 {name=l35 lab=KICK}
C {lab_pin.sym} 1120 300 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1160 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1160 300 0 1 {name=l38 lab=VDD}
T {long and weak, about 0.5 uA} 1180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M10 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l39 lab=PGATE}
C {lab_pin.sym} 80 500 0 0 {name=l40 lab=KICK}
C {lab_pin.sym} 120 530 0 1 {name=l41 lab=NGATE}
C {lab_pin.sym} 120 500 0 1 {name=l42 lab=VSS}
T {kick, off once KICK falls} 140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=M11 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l43 lab=KICK}
C {lab_pin.sym} 340 500 0 0 {name=l44 lab=NGATE}
C {lab_pin.sym} 380 530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 380 500 0 1 {name=l46 lab=VSS}
T {core copy outpulls M9} 400 540 0 0 0.2 0.2 {}
