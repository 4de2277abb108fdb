v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=VBP}
C {opin.sym} -400 -240 0 0 {name=p8 lab=CMC}
T {output average} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RAP1 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=AP1}
T {over 20 R2, light load} 30 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -400 0 0 {name=RAP2 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -430 0 1 {name=l3 lab=AP1}
C {lab_pin.sym} 60 -370 0 1 {name=l4 lab=AP2}
T {segment} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=RAP3 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -430 0 1 {name=l5 lab=AP2}
C {lab_pin.sym} 120 -370 0 1 {name=l6 lab=AP3}
T {segment} 150 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 -400 0 0 {name=RAP4 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -430 0 1 {name=l7 lab=AP3}
C {lab_pin.sym} 180 -370 0 1 {name=l8 lab=AVG}
T {segment} 210 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CAP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 300 -370 0 1 {name=l10 lab=AVG}
T {keeps the sense pole out of the loop} 330 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RAN1 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} 600 -370 0 1 {name=l12 lab=AN1}
T {over 20 R2, light load} 630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -400 0 0 {name=RAN2 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -430 0 1 {name=l13 lab=AN1}
C {lab_pin.sym} 660 -370 0 1 {name=l14 lab=AN2}
T {segment} 690 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=RAN3 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -430 0 1 {name=l15 lab=AN2}
C {lab_pin.sym} 720 -370 0 1 {name=l16 lab=AN3}
T {segment} 750 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -400 0 0 {name=RAN4 w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -430 0 1 {name=l17 lab=AN3}
C {lab_pin.sym} 780 -370 0 1 {name=l18 lab=AVG}
T {segment} 810 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CAN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 900 -370 0 1 {name=l20 lab=AVG}
T {keeps the sense pole out of the loop} 930 -460 0 0 0.2 0.2 {}
T {error amplifier} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M41 l=1e-6 w=100e-6 ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=CTAIL}
C {lab_pin.sym} 20 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
T {twice M47, 20 uA at gm/ID 18 for a low knee} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=M46 l=2e-6 w=32e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l41 lab=PB}
C {lab_pin.sym} -380 180 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -420 150 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} -380 150 0 1 {name=l44 lab=VSS}
T {one VBN unit, 10 uA} -360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M47 l=1e-6 w=50e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l45 lab=PB}
C {lab_pin.sym} -380 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l47 lab=PB}
C {lab_pin.sym} -380 0 0 1 {name=l48 lab=VDD}
T {local tail diode, VBP's density would leave no knee} -360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M42 l=1e-6 w=40e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l25 lab=CMC}
C {lab_pin.sym} 20 120 0 1 {name=l26 lab=CTAIL}
C {lab_pin.sym} -20 150 0 0 {name=l27 lab=AVG}
C {lab_pin.sym} 20 150 0 1 {name=l28 lab=CTAIL}
T {gm/ID 18 for loop gain} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=M43 l=1e-6 w=40e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l29 lab=CMR}
C {lab_pin.sym} 420 120 0 1 {name=l30 lab=CTAIL}
C {lab_pin.sym} 380 150 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 420 150 0 1 {name=l32 lab=CTAIL}
T {matches M42} 460 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M44 l=1e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=CMC}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=CMC}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {2u fingers, like every load} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M45 l=1e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=CMR}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=CMR}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {balances M44} 460 250 0 0 0.2 0.2 {}
