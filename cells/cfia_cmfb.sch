v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -440 -400 1000 -400 {}
N -440 460 1000 460 {}
N -440 400 -380 400 {}
N -440 60 60 60 {}
N 60 60 60 90 {}
N -160 90 -180 90 {}
N -160 150 -180 150 {}
N 60 150 60 170 {}
N 60 170 160 170 {}
N -440 200 60 200 {}
N 60 200 60 230 {}
N -160 230 -180 230 {}
N -160 290 -180 290 {}
N 60 290 60 310 {}
N 60 310 160 310 {}
N 160 20 160 170 {}
N 160 170 160 310 {}
N 160 20 660 20 {}
N 660 20 660 -80 {}
N 320 -280 320 -310 {}
N 320 -310 320 -400 {}
N 660 -280 660 -310 {}
N 660 -310 660 -400 {}
N 360 -280 400 -280 {}
N 400 -280 620 -280 {}
N 400 -280 400 -220 {}
N 400 -220 320 -220 {}
N 320 340 320 370 {}
N 320 370 320 460 {}
N 320 -250 320 -220 {}
N 320 -220 320 310 {}
N -440 340 280 340 {}
N 580 -80 580 -110 {}
N 740 -80 740 -110 {}
N 660 -250 660 -180 {}
N 580 -180 660 -180 {}
N 660 -180 740 -180 {}
N 580 -180 580 -110 {}
N 740 -180 740 -110 {}
N -440 -80 540 -80 {}
N 660 -80 700 -80 {}
N 580 160 580 190 {}
N 580 190 580 460 {}
N 540 160 540 100 {}
N 540 100 580 100 {}
N 740 160 740 190 {}
N 740 190 740 460 {}
N 700 160 700 100 {}
N 700 100 740 100 {}
N 580 -50 580 100 {}
N 580 100 580 130 {}
N 740 -50 740 0 {}
N 740 0 740 100 {}
N 740 100 740 130 {}
N 740 0 1000 0 {}
C {iopin.sym} -440 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -440 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -440 60 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -440 200 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -440 -80 0 0 {name=p5 lab=VCM}
C {ipin.sym} -440 340 0 0 {name=p6 lab=VBN}
C {ipin.sym} -440 400 0 0 {name=p7 lab=VBP}
C {opin.sym} 1000 0 0 0 {name=p8 lab=CMC}
T {not used here} -360 390 0 0 0.2 0.2 {}
T {Output average} -400 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -160 120 0 0 {name=RAP[1:4] w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 60 120 0 0 {name=CAP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 90 0 0 {name=l1 sig_type=std_logic lab=OUTP,AP[1:3]}
C {lab_pin.sym} -180 150 0 0 {name=l2 sig_type=std_logic lab=AP[1:3],AVG}
C {sg13g2_pr/rppd.sym} -160 260 0 0 {name=RAN[1:4] w=0.5e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 60 260 0 0 {name=CAN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 230 0 0 {name=l3 sig_type=std_logic lab=OUTN,AN[1:3]}
C {lab_pin.sym} -180 290 0 0 {name=l4 sig_type=std_logic lab=AN[1:3],AVG}
T {each string is four segments,
over 20 R2 for a light load} -400 -10 0 0 0.2 0.2 {}
T {keeps the sense
pole out of the loop} 100 90 0 0 0.2 0.2 {}
T {keeps the sense
pole out of the loop} 100 230 0 0 0.2 0.2 {}
T {Error amplifier} 240 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -280 0 1 {name=M47 l=1e-6 w=50e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -280 0 0 {name=M41 l=1e-6 w=100e-6 ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 520 -280 0 0 {name=l5 sig_type=std_logic lab=PB}
T {local tail diode,
VBP's density
would leave no knee} 100 -320 0 0 0.2 0.2 {}
T {twice M47, 20 uA at
gm/ID 18 for a low knee} 740 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M46 l=2e-6 w=32e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one VBN unit, 10 uA} 380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -80 0 0 {name=M43 l=0.5e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 0 {name=M42 l=0.5e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 700 -180 0 0 {name=l6 sig_type=std_logic lab=CTAIL}
C {lab_wire.sym} 400 20 0 0 {name=l7 sig_type=std_logic lab=AVG}
T {matches M42} 450 -130 0 0 0.2 0.2 {}
T {W/L 160: low Vsg leaves M41
saturated at VCM 0.5 V, 1.08 V} 800 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=M45 l=1e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=M44 l=1e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balances M44} 440 195 0 0 0.2 0.2 {}
T {2u fingers,
like every load} 800 150 0 0 0.2 0.2 {}
