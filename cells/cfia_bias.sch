v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -340 1400 -340 {}
N -200 320 1400 320 {}
N 20 -200 20 -230 {}
N 20 -230 20 -340 {}
N -20 -200 -100 -200 {}
N -100 -200 -100 320 {}
N 20 160 20 190 {}
N 20 190 20 320 {}
N 20 -170 20 -20 {}
N 20 -20 20 130 {}
N 20 -20 240 -20 {}
N 540 -200 540 -230 {}
N 540 -230 540 -340 {}
N 740 -200 740 -230 {}
N 740 -230 740 -340 {}
N 580 -200 640 -200 {}
N 640 -200 700 -200 {}
N 640 -200 640 -130 {}
N 640 -130 740 -130 {}
N 540 120 540 150 {}
N 540 150 540 320 {}
N 580 120 640 120 {}
N 640 120 700 120 {}
N 640 120 640 60 {}
N 640 60 540 60 {}
N 740 120 790 120 {}
N 790 120 790 320 {}
N 740 150 740 190 {}
N 740 250 740 320 {}
N 540 -170 540 -20 {}
N 540 -20 540 10 {}
N 540 10 540 60 {}
N 540 60 540 90 {}
N 740 -170 740 -130 {}
N 740 -130 740 -50 {}
N 740 -50 740 90 {}
N 280 -50 280 -50 {}
N 280 -50 740 -50 {}
N 280 10 280 10 {}
N 280 10 540 10 {}
N 60 160 160 160 {}
N 160 160 160 60 {}
N 160 60 540 60 {}
N 740 -130 980 -130 {}
N 980 -130 980 -200 {}
N 980 -200 1020 -200 {}
N 1060 -200 1060 -230 {}
N 1060 -230 1060 -340 {}
N 1260 -200 1260 -230 {}
N 1260 -230 1260 -340 {}
N 1220 -200 1200 -200 {}
N 1200 -200 1200 -130 {}
N 1200 -130 1260 -130 {}
N 1060 120 1060 150 {}
N 1060 150 1060 320 {}
N 1260 120 1260 150 {}
N 1260 150 1260 320 {}
N 1100 120 1160 120 {}
N 1160 120 1220 120 {}
N 1160 120 1160 60 {}
N 1160 60 1060 60 {}
N 1060 -170 1060 -20 {}
N 1060 -20 1060 60 {}
N 1060 60 1060 90 {}
N 1260 -170 1260 -130 {}
N 1260 -130 1260 -80 {}
N 1260 -80 1260 90 {}
N 1060 -20 1400 -20 {}
N 1260 -80 1400 -80 {}
C {iopin.sym} -200 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p2 lab=VSS}
T {Start-up} -160 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M9 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long and weak,
about 0.5 uA} 90 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 1 {name=M11 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core copy
outpulls M9} -80 200 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -80 0 0 {name=l1 sig_type=std_logic lab=KICK}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -20 0 0 {name=M10 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -20 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {kick, off once
KICK falls} 290 20 0 0 0.2 0.2 {}
T {Beta-multiplier core} 420 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 1 {name=M3 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=M4 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, low Vsg
leaves M2 its knee} 380 -240 0 0 0.2 0.2 {}
T {PGATE diode} 810 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 1 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=M2 w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one VBN unit,
diode} 400 90 0 0 0.2 0.2 {}
T {four units,
K = 4} 810 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 220 0 0 {name=RB w=1u l=46u b=0 model=rppd body=VSS spiceprefix=X m=1}
T {about 12 kOhm
sets 10 uA} 610 200 0 0 0.2 0.2 {}
C {lab_wire.sym} 540 -100 0 0 {name=l3 sig_type=std_logic lab=NGATE}
C {lab_wire.sym} 740 0 0 0 {name=l4 sig_type=std_logic lab=PGATE}
T {Output branches} 940 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=M5 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -200 0 0 {name=M8 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies 10 uA
into the VBN diode} 880 -290 0 0 0.2 0.2 {}
T {VBP unit,
10 uA} 1310 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 1 {name=M6 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=M7 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VBN unit, 10 uA at
gm/ID 20 for low knees} 1080 200 0 0 0.2 0.2 {}
T {copies VBN into
the VBP diode} 1310 70 0 0 0.2 0.2 {}
C {opin.sym} 1400 -20 0 0 {name=p3 lab=VBN}
C {opin.sym} 1400 -80 0 0 {name=p4 lab=VBP}
