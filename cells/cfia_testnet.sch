v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -700 4700 -700 {}
N -200 700 4700 700 {}
N -200 140 480 140 {}
N -200 300 2180 300 {}
N -200 340 3480 340 {}
N -200 380 120 380 {}
N 120 380 200 380 {}
N 200 380 2200 380 {}
N 2200 380 3500 380 {}
N 120 560 120 590 {}
N 120 590 120 700 {}
N 120 530 120 380 {}
N 240 -300 240 -330 {}
N 240 -330 240 -700 {}
N 240 -180 240 -150 {}
N 240 -150 240 700 {}
N 200 -300 200 -240 {}
N 200 -240 200 -180 {}
N 240 -270 240 -240 {}
N 240 -240 240 -210 {}
N 200 -180 200 380 {}
N 240 -240 280 -240 {}
N 280 -240 280 180 {}
N 280 180 500 180 {}
N 620 -560 620 -590 {}
N 620 -590 620 -700 {}
N 620 -530 620 -500 {}
N 1140 -360 1200 -360 {}
N 480 140 480 -360 {}
N 480 -360 560 -360 {}
N 560 -360 1100 -360 {}
N 560 -360 560 -560 {}
N 560 -560 580 -560 {}
N 750 -560 750 -590 {}
N 750 -590 750 -700 {}
N 750 -530 750 -500 {}
N 1140 -240 1200 -240 {}
N 1140 -330 1140 -270 {}
N 500 180 500 -240 {}
N 500 -240 690 -240 {}
N 690 -240 1100 -240 {}
N 690 -240 690 -560 {}
N 690 -560 710 -560 {}
N 880 -560 880 -590 {}
N 880 -590 880 -700 {}
N 880 -530 880 -500 {}
N 1140 -120 1200 -120 {}
N 1140 -210 1140 -150 {}
N 520 220 520 -120 {}
N 520 -120 820 -120 {}
N 820 -120 1100 -120 {}
N 820 -120 820 -560 {}
N 820 -560 840 -560 {}
N 1010 -560 1010 -590 {}
N 1010 -590 1010 -700 {}
N 1010 -530 1010 -500 {}
N 1140 0 1200 0 {}
N 1140 -90 1140 -30 {}
N 1140 30 1140 700 {}
N 540 260 540 0 {}
N 540 0 950 0 {}
N 950 0 1100 0 {}
N 950 0 950 -560 {}
N 950 -560 970 -560 {}
N 620 -500 750 -500 {}
N 750 -500 880 -500 {}
N 880 -500 1010 -500 {}
N 1010 -500 1140 -500 {}
N 1140 -500 1140 -390 {}
N 1340 -300 1340 -330 {}
N 1340 -330 1340 -700 {}
N 1340 -180 1340 -150 {}
N 1340 -150 1340 700 {}
N 1300 -300 1300 -240 {}
N 1300 -240 1300 -180 {}
N 1340 -270 1340 -240 {}
N 1340 -240 1340 -210 {}
N 1740 -300 1740 -330 {}
N 1740 -330 1740 -700 {}
N 1740 -180 1740 -150 {}
N 1740 -150 1740 700 {}
N 1700 -300 1700 -240 {}
N 1700 -240 1700 -180 {}
N 1740 -270 1740 -240 {}
N 1740 -240 1740 -210 {}
N 1140 -500 1300 -500 {}
N 1300 -500 1700 -500 {}
N 1300 -500 1300 -300 {}
N 1700 -500 1700 -300 {}
N 1540 -300 1540 -330 {}
N 1540 -330 1540 -700 {}
N 1540 -180 1540 -150 {}
N 1540 -150 1540 700 {}
N 1500 -300 1500 -240 {}
N 1500 -240 1500 -180 {}
N 1540 -270 1540 -240 {}
N 1540 -240 1540 -210 {}
N 1340 -240 1500 -240 {}
N 1540 -240 1580 -240 {}
N 1580 -240 1580 420 {}
N 1580 420 2220 420 {}
N 2220 420 3520 420 {}
N 1940 -300 1940 -330 {}
N 1940 -330 1940 -700 {}
N 1940 -180 1940 -150 {}
N 1940 -150 1940 700 {}
N 1900 -300 1900 -240 {}
N 1900 -240 1900 -180 {}
N 1940 -270 1940 -240 {}
N 1940 -240 1940 -210 {}
N 1740 -240 1900 -240 {}
N 1940 -240 1980 -240 {}
N 1980 -240 1980 460 {}
N 1980 460 2240 460 {}
N 2240 460 3540 460 {}
N 2320 -560 2320 -590 {}
N 2320 -590 2320 -700 {}
N 2320 -530 2320 -500 {}
N 2840 -360 2900 -360 {}
N 2180 300 2180 -360 {}
N 2180 -360 2260 -360 {}
N 2260 -360 2800 -360 {}
N 2260 -360 2260 -560 {}
N 2260 -560 2280 -560 {}
N 2450 -560 2450 -590 {}
N 2450 -590 2450 -700 {}
N 2450 -530 2450 -500 {}
N 2840 -240 2900 -240 {}
N 2840 -330 2840 -270 {}
N 2200 380 2200 -240 {}
N 2200 -240 2390 -240 {}
N 2390 -240 2800 -240 {}
N 2390 -240 2390 -560 {}
N 2390 -560 2410 -560 {}
N 2580 -560 2580 -590 {}
N 2580 -590 2580 -700 {}
N 2580 -530 2580 -500 {}
N 2840 -120 2900 -120 {}
N 2840 -210 2840 -150 {}
N 2220 420 2220 -120 {}
N 2220 -120 2520 -120 {}
N 2520 -120 2800 -120 {}
N 2520 -120 2520 -560 {}
N 2520 -560 2540 -560 {}
N 2710 -560 2710 -590 {}
N 2710 -590 2710 -700 {}
N 2710 -530 2710 -500 {}
N 2840 0 2900 0 {}
N 2840 -90 2840 -30 {}
N 2840 30 2840 700 {}
N 2240 460 2240 0 {}
N 2240 0 2650 0 {}
N 2650 0 2800 0 {}
N 2650 0 2650 -560 {}
N 2650 -560 2670 -560 {}
N 2320 -500 2450 -500 {}
N 2450 -500 2580 -500 {}
N 2580 -500 2710 -500 {}
N 2710 -500 2840 -500 {}
N 2840 -500 2840 -390 {}
N 3020 -300 3020 -330 {}
N 3020 -330 3020 -700 {}
N 3020 -180 3020 -150 {}
N 3020 -150 3020 700 {}
N 2980 -300 2980 -240 {}
N 2980 -240 2980 -180 {}
N 3020 -270 3020 -240 {}
N 3020 -240 3020 -210 {}
N 2840 -500 2980 -500 {}
N 2980 -500 2980 -300 {}
N 3220 -300 3220 -330 {}
N 3220 -330 3220 -700 {}
N 3220 -180 3220 -150 {}
N 3220 -150 3220 700 {}
N 3180 -300 3180 -240 {}
N 3180 -240 3180 -180 {}
N 3220 -270 3220 -240 {}
N 3220 -240 3220 -210 {}
N 3020 -240 3180 -240 {}
N 3220 -240 3260 -240 {}
N 3260 -240 3260 220 {}
N 3260 220 520 220 {}
N 3620 -560 3620 -590 {}
N 3620 -590 3620 -700 {}
N 3620 -530 3620 -500 {}
N 4140 -360 4200 -360 {}
N 3480 340 3480 -360 {}
N 3480 -360 3560 -360 {}
N 3560 -360 4100 -360 {}
N 3560 -360 3560 -560 {}
N 3560 -560 3580 -560 {}
N 3750 -560 3750 -590 {}
N 3750 -590 3750 -700 {}
N 3750 -530 3750 -500 {}
N 4140 -240 4200 -240 {}
N 4140 -330 4140 -270 {}
N 3500 380 3500 -240 {}
N 3500 -240 3690 -240 {}
N 3690 -240 4100 -240 {}
N 3690 -240 3690 -560 {}
N 3690 -560 3710 -560 {}
N 3880 -560 3880 -590 {}
N 3880 -590 3880 -700 {}
N 3880 -530 3880 -500 {}
N 4140 -120 4200 -120 {}
N 4140 -210 4140 -150 {}
N 3520 420 3520 -120 {}
N 3520 -120 3820 -120 {}
N 3820 -120 4100 -120 {}
N 3820 -120 3820 -560 {}
N 3820 -560 3840 -560 {}
N 4010 -560 4010 -590 {}
N 4010 -590 4010 -700 {}
N 4010 -530 4010 -500 {}
N 4140 0 4200 0 {}
N 4140 -90 4140 -30 {}
N 4140 30 4140 700 {}
N 3540 460 3540 0 {}
N 3540 0 3950 0 {}
N 3950 0 4100 0 {}
N 3950 0 3950 -560 {}
N 3950 -560 3970 -560 {}
N 3620 -500 3750 -500 {}
N 3750 -500 3880 -500 {}
N 3880 -500 4010 -500 {}
N 4010 -500 4140 -500 {}
N 4140 -500 4140 -390 {}
N 4320 -300 4320 -330 {}
N 4320 -330 4320 -700 {}
N 4320 -180 4320 -150 {}
N 4320 -150 4320 700 {}
N 4280 -300 4280 -240 {}
N 4280 -240 4280 -180 {}
N 4320 -270 4320 -240 {}
N 4320 -240 4320 -210 {}
N 4140 -500 4280 -500 {}
N 4280 -500 4280 -300 {}
N 4520 -300 4520 -330 {}
N 4520 -330 4520 -700 {}
N 4520 -180 4520 -150 {}
N 4520 -150 4520 700 {}
N 4480 -300 4480 -240 {}
N 4480 -240 4480 -180 {}
N 4520 -270 4520 -240 {}
N 4520 -240 4520 -210 {}
N 4320 -240 4480 -240 {}
N 4520 -240 4560 -240 {}
N 4560 -240 4560 260 {}
N 4560 260 540 260 {}
N 5000 -550 4980 -550 {}
N 5000 -490 4980 -490 {}
N 5000 -330 5000 -300 {}
N 5000 50 4980 50 {}
N 5000 110 4980 110 {}
N 5000 270 5000 300 {}
N 5450 -160 6450 -160 {}
N 5450 360 6450 360 {}
N 5820 -290 5820 -160 {}
N 5520 -290 5520 -160 {}
N 6120 -290 6120 -160 {}
N 5820 -350 5820 -380 {}
N 6120 -350 6120 -380 {}
N 5000 -390 5520 -390 {}
N 5520 -390 5520 -350 {}
N 5820 290 5820 360 {}
N 5520 290 5520 360 {}
N 6120 290 6120 360 {}
N 5820 230 5820 200 {}
N 6120 230 6120 200 {}
N 5000 210 5520 210 {}
N 5520 210 5520 230 {}
N 6320 70 6320 -160 {}
N 6320 130 6320 360 {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 380 0 0 {name=p8 lab=TEST}
C {ipin.sym} -200 140 0 0 {name=p9 lab=PAD_REQ}
C {ipin.sym} -200 300 0 0 {name=p10 lab=TONE_REQ}
C {ipin.sym} -200 340 0 0 {name=p11 lab=SHORT_REQ}
T {Test input} -160 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MPULL w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 560 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {long, about 1 uA} -100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 0 {name=MTESTP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -180 0 0 {name=MTESTN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 100 -400 0 0 0.2 0.2 {}
T {Pad drivers} 440 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MPADUP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -360 0 0 {name=MPADEN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -360 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 -560 0 0 {name=MPADUP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -240 0 0 {name=MPADEN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -240 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -560 0 0 {name=MPADUP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=MPADEN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -120 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -560 0 0 {name=MPADUP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MPADEN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {stack of four} 1260 -420 0 0 0.2 0.2 {}
T {NAND pull-ups} 560 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -300 0 0 {name=MDRVPP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -180 0 0 {name=MDRVPN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -300 0 0 {name=MDRVNP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -180 0 0 {name=MDRVNN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down
opens the pad fast} 1360 -120 0 0 0.2 0.2 {}
T {driver} 1360 -360 0 0 0.2 0.2 {}
T {same as MDRVPN} 1760 -120 0 0 0.2 0.2 {}
T {driver} 1760 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 0 {name=MSENSEPADPP w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -180 0 0 {name=MSENSEPADPN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1420 -240 0 0 {name=l6 sig_type=std_logic lab=PAD_GATE_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -300 0 0 {name=MSENSEPADNP w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -180 0 0 {name=MSENSEPADNN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1820 -240 0 0 {name=l7 sig_type=std_logic lab=PAD_GATE_N}
T {strong, trips
near 0.4 V} 1560 -80 0 0 0.2 0.2 {}
T {weak and slow
on purpose} 1560 -400 0 0 0.2 0.2 {}
T {strong, trips
near 0.4 V} 1960 -80 0 0 0.2 0.2 {}
T {weak and slow
on purpose} 1960 -400 0 0 0.2 0.2 {}
T {Tone driver} 2140 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MTONEUP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -360 0 0 {name=MTONEEN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 -560 0 0 {name=MTONEUP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -240 0 0 {name=MTONEEN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -240 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -560 0 0 {name=MTONEUP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -120 0 0 {name=MTONEEN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -120 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2690 -560 0 0 {name=MTONEUP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 0 0 0 {name=MTONEEN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {stack of four} 2960 -420 0 0 0.2 0.2 {}
T {NAND pull-ups} 2260 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MDRVTONEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -180 0 0 {name=MDRVTONEN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down} 3040 -120 0 0 0.2 0.2 {}
T {driver} 3040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MSENSETONEP w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -180 0 0 {name=MSENSETONEN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3100 -240 0 0 {name=l12 sig_type=std_logic lab=TONE_GATE}
T {strong, trips
near 0.4 V} 3240 -80 0 0 0.2 0.2 {}
T {weak and slow
on purpose} 3240 -400 0 0 0.2 0.2 {}
T {Short driver} 3440 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -560 0 0 {name=MSHORTUP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -360 0 0 {name=MSHORTEN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -360 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3730 -560 0 0 {name=MSHORTUP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -240 0 0 {name=MSHORTEN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -240 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 -560 0 0 {name=MSHORTUP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -120 0 0 {name=MSHORTEN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3990 -560 0 0 {name=MSHORTUP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 0 0 0 {name=MSHORTEN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {stack of four} 4260 -420 0 0 0.2 0.2 {}
T {NAND pull-ups} 3560 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -300 0 0 {name=MDRVSHORTP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -180 0 0 {name=MDRVSHORTN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down} 4340 -120 0 0 0.2 0.2 {}
T {driver} 4340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=MSENSESHORTP w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -180 0 0 {name=MSENSESHORTN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4400 -240 0 0 {name=l17 sig_type=std_logic lab=SHORT_GATE}
T {strong, trips
near 0.4 V} 4540 -80 0 0 0.2 0.2 {}
T {weak and slow
on purpose} 4540 -400 0 0 0.2 0.2 {}
T {Tone dividers} 4880 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5000 -520 0 0 {name=RP[1:99] w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 4980 -550 0 0 {name=l18 sig_type=std_logic lab=TONE_P,DIV_P[1:98]}
C {lab_pin.sym} 4980 -490 0 0 {name=l19 sig_type=std_logic lab=DIV_P[1:98],TAP_P}
C {iopin.sym} 4840 -610 0 1 {name=p5 lab=TONE_P}
C {sg13g2_pr/rppd.sym} 5000 -360 0 0 {name=RP100 w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 5000 -300 0 1 {name=l20 sig_type=std_logic lab=VCM}
T {rppd unit,
about 1 kOhm} 5030 -620 0 0 0.2 0.2 {}
T {tap unit to VCM} 5090 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 80 0 0 {name=RN[1:99] w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 4980 50 0 0 {name=l21 sig_type=std_logic lab=TONE_N,DIV_N[1:98]}
C {lab_pin.sym} 4980 110 0 0 {name=l22 sig_type=std_logic lab=DIV_N[1:98],TAP_N}
C {iopin.sym} 4840 -10 0 1 {name=p6 lab=TONE_N}
C {sg13g2_pr/rppd.sym} 5000 240 0 0 {name=RN100 w=2u l=7.45u b=0 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 5000 300 0 1 {name=l23 sig_type=std_logic lab=VCM}
T {rppd unit,
about 1 kOhm} 5030 -20 0 0 0.2 0.2 {}
T {tap unit to VCM} 5090 230 0 0 0.2 0.2 {}
C {iopin.sym} 4840 420 0 1 {name=p7 lab=VCM}
T {Switches} 5460 -820 0 0 0.3 0.3 {}
C {iopin.sym} 6450 -160 0 0 {name=p12 lab=INP}
C {iopin.sym} 6450 360 0 0 {name=p13 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -320 0 0 {name=MTONEP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -320 0 0 {name=MPADP w=63u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 -320 0 0 {name=MSHORTP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 -320 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6120 -320 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 -320 0 0 {name=l27 sig_type=std_logic lab=PAD_GATE_P}
C {lab_pin.sym} 5480 -320 0 0 {name=l28 sig_type=std_logic lab=TONE_GATE}
C {lab_pin.sym} 6080 -320 0 0 {name=l29 sig_type=std_logic lab=SHORT_GATE}
C {iopin.sym} 5820 -380 3 0 {name=p3 lab=INP_PAD}
C {lab_pin.sym} 6120 -380 3 0 {name=l30 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 5250 -390 0 0 {name=l31 sig_type=std_logic lab=TAP_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 260 0 0 {name=MTONEN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 260 0 0 {name=MPADN w=63u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 260 0 0 {name=MSHORTN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 260 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6120 260 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 260 0 0 {name=l35 sig_type=std_logic lab=PAD_GATE_N}
C {lab_pin.sym} 5480 260 0 0 {name=l36 sig_type=std_logic lab=TONE_GATE}
C {lab_pin.sym} 6080 260 0 0 {name=l37 sig_type=std_logic lab=SHORT_GATE}
C {iopin.sym} 5820 200 3 0 {name=p4 lab=INN_PAD}
C {lab_pin.sym} 6120 200 3 0 {name=l38 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 5250 210 0 0 {name=l39 sig_type=std_logic lab=TAP_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 100 0 0 {name=MSHORTX w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 100 0 0 {name=l40 sig_type=std_logic lab=SHORT_GATE}
C {lab_pin.sym} 6320 100 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {in series with
the 1 kOhm tap} 5540 -250 0 0 0.2 0.2 {}
T {same as MTONEP} 5540 310 0 0 0.2 0.2 {}
T {Ron under 150 Ohm
at ss_cold, 0.45 V} 5840 -250 0 0 0.2 0.2 {}
T {same as MPADP} 5840 310 0 0 0.2 0.2 {}
T {ties INP
to VCM} 6140 -250 0 0 0.2 0.2 {}
T {ties INN
to VCM} 6140 310 0 0 0.2 0.2 {}
T {one finger, so both
ends load alike} 6360 60 0 0 0.2 0.2 {}
