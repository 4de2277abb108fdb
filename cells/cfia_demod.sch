v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -600 -580 -600 {}
N -580 -600 -380 -600 {}
N -380 -600 -180 -600 {}
N -180 -600 1670 -600 {}
N 1670 -600 2170 -600 {}
N 2170 -600 2410 -600 {}
N 2410 -600 3770 -600 {}
N 3770 -600 4400 -600 {}
N -1000 300 -580 300 {}
N -580 300 -380 300 {}
N -380 300 1610 300 {}
N 1610 300 1770 300 {}
N 1770 300 1870 300 {}
N 1870 300 2170 300 {}
N 2170 300 2410 300 {}
N 2410 300 2610 300 {}
N 2610 300 3600 300 {}
N 3600 300 3960 300 {}
N 3960 300 4400 300 {}
N -1000 600 1670 600 {}
N 1670 600 2170 600 {}
N 2170 600 2410 600 {}
N 2410 600 3770 600 {}
N 3770 600 4400 600 {}
N -1000 1500 1610 1500 {}
N 1610 1500 1770 1500 {}
N 1770 1500 1870 1500 {}
N 1870 1500 2170 1500 {}
N 2170 1500 2410 1500 {}
N 2410 1500 2610 1500 {}
N 2610 1500 3600 1500 {}
N 3600 1500 3960 1500 {}
N 3960 1500 4400 1500 {}
N -1000 -500 -940 -500 {}
N -1000 -420 -940 -420 {}
N -1000 -340 -940 -340 {}
N -1000 -260 -940 -260 {}
N -1000 -180 -940 -180 {}
N -1000 -100 -940 -100 {}
N -1000 -20 -940 -20 {}
N -1000 60 -940 60 {}
N -1000 700 -940 700 {}
N -1000 780 -940 780 {}
N -580 -450 -580 -480 {}
N -580 -480 -580 -600 {}
N -580 -150 -580 -120 {}
N -580 -120 -580 300 {}
N -620 -450 -620 -300 {}
N -620 -300 -620 -150 {}
N -620 -300 -760 -300 {}
N -580 -420 -580 -300 {}
N -580 -300 -580 -180 {}
N -580 -300 -520 -300 {}
N -380 -520 -380 -550 {}
N -380 -550 -380 -600 {}
N -180 -520 -180 -550 {}
N -180 -550 -180 -600 {}
N -420 -520 -440 -520 {}
N -440 -520 -440 -460 {}
N -440 -460 -380 -460 {}
N -380 -460 -180 -460 {}
N -180 -460 -180 -490 {}
N -380 -490 -380 -460 {}
N -380 -460 -380 -400 {}
N -380 -400 -380 -300 {}
N -380 -150 -380 -120 {}
N -380 -240 -380 -180 {}
N -380 -120 -380 300 {}
N 100 -180 80 -180 {}
N 100 -120 80 -120 {}
N 100 70 80 70 {}
N 100 130 80 130 {}
N 470 -20 470 20 {}
N 470 20 850 20 {}
N 850 20 850 -20 {}
N 470 20 380 20 {}
N 660 -20 660 50 {}
N 660 50 1040 50 {}
N 1040 50 1040 -20 {}
N 660 50 380 50 {}
N 660 -80 660 -120 {}
N 660 -120 850 -120 {}
N 850 -120 850 -80 {}
N 470 -80 470 -160 {}
N 470 -160 1040 -160 {}
N 1040 -160 1040 -80 {}
N 850 -120 1200 -120 {}
N 1200 -120 1350 -120 {}
N 1040 -160 1200 -160 {}
N 1200 -160 1410 -160 {}
N 1350 -60 1350 -30 {}
N 1350 -30 1470 -30 {}
N 1470 -30 1470 -350 {}
N 1470 -350 1510 -350 {}
N 1510 -350 1570 -350 {}
N 1410 -100 1450 -100 {}
N 1450 -100 1450 -250 {}
N 1450 -250 1550 -250 {}
N 1550 -250 1690 -250 {}
N 1690 -250 1690 -350 {}
N 1690 -350 1730 -350 {}
N 1670 -520 1670 -550 {}
N 1670 -550 1670 -600 {}
N 1610 -350 1610 -380 {}
N 1770 -350 1770 -380 {}
N 1610 -380 1610 -420 {}
N 1610 -420 1670 -420 {}
N 1670 -420 1770 -420 {}
N 1770 -420 1770 -380 {}
N 1670 -490 1670 -420 {}
N 1610 -50 1610 -20 {}
N 1770 -50 1770 -20 {}
N 1610 -20 1610 300 {}
N 1770 -20 1770 300 {}
N 1610 -320 1610 -200 {}
N 1610 -200 1610 -80 {}
N 1770 -320 1770 -240 {}
N 1770 -240 1770 -80 {}
N 1610 -200 1870 -200 {}
N 1870 -200 1950 -200 {}
N 1950 -200 1990 -200 {}
N 1990 -200 2070 -200 {}
N 2070 -200 2070 150 {}
N 2070 150 2130 150 {}
N 1770 -240 1950 -240 {}
N 1950 -240 2230 -240 {}
N 2230 -240 2310 -240 {}
N 2310 -240 2610 -240 {}
N 2310 -240 2310 150 {}
N 2310 150 2370 150 {}
N 1870 -120 1870 -90 {}
N 1870 -150 1870 -200 {}
N 1870 -90 1870 300 {}
N 2610 -120 2610 -90 {}
N 2610 -150 2610 -240 {}
N 2610 -90 2610 300 {}
N 2170 -450 2170 -480 {}
N 2170 -480 2170 -600 {}
N 2170 -420 2170 -180 {}
N 2170 150 2170 180 {}
N 2170 180 2170 300 {}
N 2170 -120 2170 0 {}
N 2170 0 2170 60 {}
N 2170 60 2170 120 {}
N 2410 -450 2410 -480 {}
N 2410 -480 2410 -600 {}
N 2410 -420 2410 -180 {}
N 2410 150 2410 180 {}
N 2410 180 2410 300 {}
N 2410 -120 2410 0 {}
N 2410 0 2410 60 {}
N 2410 60 2410 120 {}
N 1990 -160 1990 -200 {}
N 1990 -100 1990 -60 {}
N 1990 0 2170 0 {}
N 2230 -160 2230 -240 {}
N 2230 -100 2230 -60 {}
N 2230 0 2410 0 {}
N 2850 -330 2830 -330 {}
N 2850 -270 2830 -270 {}
N 2850 -30 2830 -30 {}
N 2850 30 2830 30 {}
N 3220 -330 3220 -360 {}
N 3220 -360 3350 -360 {}
N 3220 -270 3220 -240 {}
N 3220 -30 3220 -60 {}
N 3220 -60 3350 -60 {}
N 3220 30 3220 60 {}
N 3770 -520 3770 -550 {}
N 3770 -550 3770 -600 {}
N 3770 -490 3770 -420 {}
N 3510 -350 3510 -380 {}
N 3510 -380 3510 -420 {}
N 3690 -350 3690 -380 {}
N 3690 -380 3690 -420 {}
N 3870 -350 3870 -380 {}
N 3870 -380 3870 -420 {}
N 4050 -350 4050 -380 {}
N 4050 -380 4050 -420 {}
N 3510 -420 3690 -420 {}
N 3690 -420 3770 -420 {}
N 3770 -420 3870 -420 {}
N 3870 -420 4050 -420 {}
N 3510 -320 3510 -280 {}
N 3510 -280 3600 -280 {}
N 3600 -280 3690 -280 {}
N 3690 -280 3690 -320 {}
N 3870 -320 3870 -280 {}
N 3870 -280 3960 -280 {}
N 3960 -280 4050 -280 {}
N 4050 -280 4050 -320 {}
N 3600 -50 3600 -20 {}
N 3960 -50 3960 -20 {}
N 3600 -280 3600 -200 {}
N 3600 -200 3600 -120 {}
N 3600 -120 3600 -80 {}
N 3560 -50 3560 -120 {}
N 3560 -120 3600 -120 {}
N 3600 -20 3600 300 {}
N 3960 -280 3960 -120 {}
N 3960 -120 3960 -80 {}
N 3920 -50 3920 -120 {}
N 3920 -120 3960 -120 {}
N 3960 -20 3960 300 {}
N 100 1020 80 1020 {}
N 100 1080 80 1080 {}
N 100 1270 80 1270 {}
N 100 1330 80 1330 {}
N 470 1180 470 1220 {}
N 470 1220 850 1220 {}
N 850 1220 850 1180 {}
N 470 1220 380 1220 {}
N 660 1180 660 1250 {}
N 660 1250 1040 1250 {}
N 1040 1250 1040 1180 {}
N 660 1250 380 1250 {}
N 660 1120 660 1080 {}
N 660 1080 850 1080 {}
N 850 1080 850 1120 {}
N 470 1120 470 1040 {}
N 470 1040 1040 1040 {}
N 1040 1040 1040 1120 {}
N 850 1080 1200 1080 {}
N 1200 1080 1350 1080 {}
N 1040 1040 1200 1040 {}
N 1200 1040 1410 1040 {}
N 1350 1140 1350 1170 {}
N 1350 1170 1470 1170 {}
N 1470 1170 1470 850 {}
N 1470 850 1510 850 {}
N 1510 850 1570 850 {}
N 1410 1100 1450 1100 {}
N 1450 1100 1450 950 {}
N 1450 950 1550 950 {}
N 1550 950 1690 950 {}
N 1690 950 1690 850 {}
N 1690 850 1730 850 {}
N 1670 680 1670 650 {}
N 1670 650 1670 600 {}
N 1610 850 1610 820 {}
N 1770 850 1770 820 {}
N 1610 820 1610 780 {}
N 1610 780 1670 780 {}
N 1670 780 1770 780 {}
N 1770 780 1770 820 {}
N 1670 710 1670 780 {}
N 1610 1150 1610 1180 {}
N 1770 1150 1770 1180 {}
N 1610 1180 1610 1500 {}
N 1770 1180 1770 1500 {}
N 1610 880 1610 1000 {}
N 1610 1000 1610 1120 {}
N 1770 880 1770 960 {}
N 1770 960 1770 1120 {}
N 1610 1000 1870 1000 {}
N 1870 1000 1950 1000 {}
N 1950 1000 1990 1000 {}
N 1990 1000 2070 1000 {}
N 2070 1000 2070 1350 {}
N 2070 1350 2130 1350 {}
N 1770 960 1950 960 {}
N 1950 960 2230 960 {}
N 2230 960 2310 960 {}
N 2310 960 2610 960 {}
N 2310 960 2310 1350 {}
N 2310 1350 2370 1350 {}
N 1870 1080 1870 1110 {}
N 1870 1050 1870 1000 {}
N 1870 1110 1870 1500 {}
N 2610 1080 2610 1110 {}
N 2610 1050 2610 960 {}
N 2610 1110 2610 1500 {}
N 2170 750 2170 720 {}
N 2170 720 2170 600 {}
N 2170 780 2170 1020 {}
N 2170 1350 2170 1380 {}
N 2170 1380 2170 1500 {}
N 2170 1080 2170 1200 {}
N 2170 1200 2170 1260 {}
N 2170 1260 2170 1320 {}
N 2410 750 2410 720 {}
N 2410 720 2410 600 {}
N 2410 780 2410 1020 {}
N 2410 1350 2410 1380 {}
N 2410 1380 2410 1500 {}
N 2410 1080 2410 1200 {}
N 2410 1200 2410 1260 {}
N 2410 1260 2410 1320 {}
N 1990 1040 1990 1000 {}
N 1990 1100 1990 1140 {}
N 1990 1200 2170 1200 {}
N 2230 1040 2230 960 {}
N 2230 1100 2230 1140 {}
N 2230 1200 2410 1200 {}
N 2850 870 2830 870 {}
N 2850 930 2830 930 {}
N 2850 1170 2830 1170 {}
N 2850 1230 2830 1230 {}
N 3220 870 3220 840 {}
N 3220 840 3350 840 {}
N 3220 930 3220 960 {}
N 3220 1170 3220 1140 {}
N 3220 1140 3350 1140 {}
N 3220 1230 3220 1260 {}
N 3770 680 3770 650 {}
N 3770 650 3770 600 {}
N 3770 710 3770 780 {}
N 3510 850 3510 820 {}
N 3510 820 3510 780 {}
N 3690 850 3690 820 {}
N 3690 820 3690 780 {}
N 3870 850 3870 820 {}
N 3870 820 3870 780 {}
N 4050 850 4050 820 {}
N 4050 820 4050 780 {}
N 3510 780 3690 780 {}
N 3690 780 3770 780 {}
N 3770 780 3870 780 {}
N 3870 780 4050 780 {}
N 3510 880 3510 920 {}
N 3510 920 3600 920 {}
N 3600 920 3690 920 {}
N 3690 920 3690 880 {}
N 3870 880 3870 920 {}
N 3870 920 3960 920 {}
N 3960 920 4050 920 {}
N 4050 920 4050 880 {}
N 3600 1150 3600 1180 {}
N 3960 1150 3960 1180 {}
N 3600 920 3600 1000 {}
N 3600 1000 3600 1080 {}
N 3600 1080 3600 1120 {}
N 3560 1150 3560 1080 {}
N 3560 1080 3600 1080 {}
N 3600 1180 3600 1500 {}
N 3960 920 3960 1080 {}
N 3960 1080 3960 1120 {}
N 3920 1150 3920 1080 {}
N 3920 1080 3960 1080 {}
N 3960 1180 3960 1500 {}
C {iopin.sym} -1000 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1000 300 0 1 {name=p2 lab=VSS}
C {lab_pin.sym} -1000 600 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 1500 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -1000 -500 0 0 {name=p3 lab=OUTP}
C {lab_pin.sym} -940 -500 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {ipin.sym} -1000 -420 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} -940 -420 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {ipin.sym} -1000 -340 0 0 {name=p5 lab=VCM}
C {lab_pin.sym} -940 -340 0 1 {name=l5 sig_type=std_logic lab=VCM}
C {ipin.sym} -1000 -260 0 0 {name=p6 lab=VBN}
C {lab_pin.sym} -940 -260 0 1 {name=l6 sig_type=std_logic lab=VBN}
C {ipin.sym} -1000 -180 0 0 {name=p7 lab=VBP}
C {lab_pin.sym} -940 -180 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {ipin.sym} -1000 -100 0 0 {name=p8 lab=DEMOD}
C {lab_pin.sym} -940 -100 0 1 {name=l8 sig_type=std_logic lab=DEMOD}
C {ipin.sym} -1000 -20 0 0 {name=p9 lab=LO_I}
C {lab_pin.sym} -940 -20 0 1 {name=l9 sig_type=std_logic lab=LO_I}
C {ipin.sym} -1000 60 0 0 {name=p10 lab=LO_IB}
C {lab_pin.sym} -940 60 0 1 {name=l10 sig_type=std_logic lab=LO_IB}
C {ipin.sym} -1000 700 0 0 {name=p11 lab=LO_Q}
C {lab_pin.sym} -940 700 0 1 {name=l11 sig_type=std_logic lab=LO_Q}
C {ipin.sym} -1000 780 0 0 {name=p12 lab=LO_QB}
C {lab_pin.sym} -940 780 0 1 {name=l12 sig_type=std_logic lab=LO_QB}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -450 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 -300 0 0 {name=l13 sig_type=std_logic lab=DEMOD}
C {lab_pin.sym} -520 -300 0 1 {name=l14 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -520 0 0 {name=MB3 l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -520 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -520 0 0 {name=l15 sig_type=std_logic lab=DEMOD}
C {lab_wire.sym} -380 -400 0 0 {name=l16 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -270 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 -270 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -150 0 0 {name=l19 sig_type=std_logic lab=DEMOD}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=RINIP[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -180 0 0 {name=l20 sig_type=std_logic lab=OUTP,IRP[1:5]}
C {lab_pin.sym} 80 -120 0 0 {name=l21 sig_type=std_logic lab=IRP[1:5],IAP}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RININ[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 70 0 0 {name=l22 sig_type=std_logic lab=OUTN,IRN[1:5]}
C {lab_pin.sym} 80 130 0 0 {name=l23 sig_type=std_logic lab=IRN[1:5],IAN}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=SI1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -50 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 -50 0 0 {name=l25 sig_type=std_logic lab=LO_I}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -50 0 0 {name=SI2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -50 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -50 0 0 {name=l27 sig_type=std_logic lab=LO_I}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -50 0 0 {name=SI3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 -50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 -50 0 0 {name=l29 sig_type=std_logic lab=LO_IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -50 0 0 {name=SI4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -50 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -50 0 0 {name=l31 sig_type=std_logic lab=LO_IB}
C {lab_pin.sym} 380 20 0 0 {name=l32 sig_type=std_logic lab=IAP}
C {lab_pin.sym} 380 50 0 0 {name=l33 sig_type=std_logic lab=IAN}
C {lab_wire.sym} 1200 -120 0 0 {name=l34 sig_type=std_logic lab=IVGP}
C {lab_wire.sym} 1200 -160 0 0 {name=l35 sig_type=std_logic lab=IVGN}
C {sg13g2_pr/rsil.sym} 1350 -90 0 0 {name=RLIP w=1e-6 l=1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1410 -130 0 0 {name=RLIN w=1e-6 l=1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1510 -350 0 0 {name=l36 sig_type=std_logic lab=IGP}
C {lab_wire.sym} 1550 -250 0 0 {name=l37 sig_type=std_logic lab=IGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -520 0 0 {name=MI11 l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -520 0 0 {name=l38 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 -350 0 0 {name=MI1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -350 0 0 {name=MI2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 -50 0 0 {name=MI3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -50 0 0 {name=l39 sig_type=std_logic lab=ICMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -50 0 0 {name=MI4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 -50 0 0 {name=l40 sig_type=std_logic lab=ICMC}
C {lab_wire.sym} 1950 -200 0 0 {name=l41 sig_type=std_logic lab=IDN}
C {lab_wire.sym} 1950 -240 0 0 {name=l42 sig_type=std_logic lab=IDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -120 0 0 {name=MI19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 -120 0 0 {name=l43 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 -120 0 0 {name=MI20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -120 0 0 {name=l44 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -450 0 0 {name=MI9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -450 0 0 {name=l45 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -150 0 0 {name=MI7 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -150 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2130 -150 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 150 0 0 {name=MI5 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2170 60 0 0 {name=l48 sig_type=std_logic lab=IOUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 -450 0 0 {name=MI10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -450 0 0 {name=l49 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 -150 0 0 {name=MI8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2410 -150 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 -150 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 150 0 0 {name=MI6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2410 60 0 0 {name=l52 sig_type=std_logic lab=IOUTP}
C {sg13g2_pr/rppd.sym} 1990 -130 0 0 {name=RZIN w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1990 -30 0 0 {name=CCIN model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2230 -130 0 0 {name=RZIP w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2230 -30 0 0 {name=CCIP model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2850 -300 0 0 {name=RFIP[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2830 -330 0 0 {name=l53 sig_type=std_logic lab=IOUTP,IFP[1:5]}
C {lab_pin.sym} 2830 -270 0 0 {name=l54 sig_type=std_logic lab=IFP[1:5],IVGP}
C {sg13g2_pr/cap_cmim.sym} 2990 -300 0 0 {name=CFIP model=cap_cmim w=66.5e-6 l=66.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2990 -330 0 1 {name=l55 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 2990 -270 0 1 {name=l56 sig_type=std_logic lab=IVGP}
C {sg13g2_pr/rppd.sym} 2850 0 0 0 {name=RFIN[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2830 -30 0 0 {name=l57 sig_type=std_logic lab=IOUTN,IFN[1:5]}
C {lab_pin.sym} 2830 30 0 0 {name=l58 sig_type=std_logic lab=IFN[1:5],IVGN}
C {sg13g2_pr/cap_cmim.sym} 2990 0 0 0 {name=CFIN model=cap_cmim w=66.5e-6 l=66.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2990 -30 0 1 {name=l59 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 2990 30 0 1 {name=l60 sig_type=std_logic lab=IVGN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 0 {name=MI21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -300 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -300 0 0 {name=l62 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MI22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 0 0 0 {name=l64 sig_type=std_logic lab=DEMODB}
C {opin.sym} 3350 -360 0 0 {name=p13 lab=IOUTP}
C {lab_pin.sym} 3220 -240 0 1 {name=l65 sig_type=std_logic lab=VCM}
C {opin.sym} 3350 -60 0 0 {name=p14 lab=IOUTN}
C {lab_pin.sym} 3220 60 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -520 0 0 {name=MI12 l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3730 -520 0 0 {name=l67 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3490 -350 0 0 {name=MI13 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 -350 0 0 {name=l68 sig_type=std_logic lab=IGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3670 -350 0 0 {name=MI14 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3650 -350 0 0 {name=l69 sig_type=std_logic lab=IGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -350 0 0 {name=MI15 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3830 -350 0 0 {name=l70 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 4030 -350 0 0 {name=MI16 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4010 -350 0 0 {name=l71 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -50 0 0 {name=MI17 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -50 0 0 {name=MI18 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3600 -200 0 0 {name=l72 sig_type=std_logic lab=ICMC}
C {sg13g2_pr/rppd.sym} 100 1050 0 0 {name=RINQP[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1020 0 0 {name=l73 sig_type=std_logic lab=OUTP,QRP[1:5]}
C {lab_pin.sym} 80 1080 0 0 {name=l74 sig_type=std_logic lab=QRP[1:5],QAP}
C {sg13g2_pr/rppd.sym} 100 1300 0 0 {name=RINQN[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1270 0 0 {name=l75 sig_type=std_logic lab=OUTN,QRN[1:5]}
C {lab_pin.sym} 80 1330 0 0 {name=l76 sig_type=std_logic lab=QRN[1:5],QAN}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1150 0 0 {name=SQ1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1150 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 1150 0 0 {name=l78 sig_type=std_logic lab=LO_Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1150 0 0 {name=SQ2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1150 0 0 {name=l80 sig_type=std_logic lab=LO_Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 1150 0 0 {name=SQ3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 1150 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 1150 0 0 {name=l82 sig_type=std_logic lab=LO_QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1150 0 0 {name=SQ4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1150 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 1150 0 0 {name=l84 sig_type=std_logic lab=LO_QB}
C {lab_pin.sym} 380 1220 0 0 {name=l85 sig_type=std_logic lab=QAP}
C {lab_pin.sym} 380 1250 0 0 {name=l86 sig_type=std_logic lab=QAN}
C {lab_wire.sym} 1200 1080 0 0 {name=l87 sig_type=std_logic lab=QVGP}
C {lab_wire.sym} 1200 1040 0 0 {name=l88 sig_type=std_logic lab=QVGN}
C {sg13g2_pr/rsil.sym} 1350 1110 0 0 {name=RLQP w=1e-6 l=1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1410 1070 0 0 {name=RLQN w=1e-6 l=1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1510 850 0 0 {name=l89 sig_type=std_logic lab=QGP}
C {lab_wire.sym} 1550 950 0 0 {name=l90 sig_type=std_logic lab=QGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 680 0 0 {name=MQ11 l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 680 0 0 {name=l91 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 850 0 0 {name=MQ1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 850 0 0 {name=MQ2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 1150 0 0 {name=MQ3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1150 0 0 {name=l92 sig_type=std_logic lab=QCMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1150 0 0 {name=MQ4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 1150 0 0 {name=l93 sig_type=std_logic lab=QCMC}
C {lab_wire.sym} 1950 1000 0 0 {name=l94 sig_type=std_logic lab=QDN}
C {lab_wire.sym} 1950 960 0 0 {name=l95 sig_type=std_logic lab=QDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1080 0 0 {name=MQ19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 1080 0 0 {name=l96 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 1080 0 0 {name=MQ20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1080 0 0 {name=l97 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 750 0 0 {name=MQ9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 750 0 0 {name=l98 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1050 0 0 {name=MQ7 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1050 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2130 1050 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1350 0 0 {name=MQ5 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2170 1260 0 0 {name=l101 sig_type=std_logic lab=QOUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 750 0 0 {name=MQ10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 750 0 0 {name=l102 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 1050 0 0 {name=MQ8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2410 1050 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1050 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 1350 0 0 {name=MQ6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2410 1260 0 0 {name=l105 sig_type=std_logic lab=QOUTP}
C {sg13g2_pr/rppd.sym} 1990 1070 0 0 {name=RZQN w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1990 1170 0 0 {name=CCQN model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2230 1070 0 0 {name=RZQP w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2230 1170 0 0 {name=CCQP model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2850 900 0 0 {name=RFQP[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2830 870 0 0 {name=l106 sig_type=std_logic lab=QOUTP,QFP[1:5]}
C {lab_pin.sym} 2830 930 0 0 {name=l107 sig_type=std_logic lab=QFP[1:5],QVGP}
C {sg13g2_pr/cap_cmim.sym} 2990 900 0 0 {name=CFQP model=cap_cmim w=66.5e-6 l=66.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2990 870 0 1 {name=l108 sig_type=std_logic lab=QOUTP}
C {lab_pin.sym} 2990 930 0 1 {name=l109 sig_type=std_logic lab=QVGP}
C {sg13g2_pr/rppd.sym} 2850 1200 0 0 {name=RFQN[1:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2830 1170 0 0 {name=l110 sig_type=std_logic lab=QOUTN,QFN[1:5]}
C {lab_pin.sym} 2830 1230 0 0 {name=l111 sig_type=std_logic lab=QFN[1:5],QVGN}
C {sg13g2_pr/cap_cmim.sym} 2990 1200 0 0 {name=CFQN model=cap_cmim w=66.5e-6 l=66.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2990 1170 0 1 {name=l112 sig_type=std_logic lab=QOUTN}
C {lab_pin.sym} 2990 1230 0 1 {name=l113 sig_type=std_logic lab=QVGN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MQ21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 900 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 900 0 0 {name=l115 sig_type=std_logic lab=DEMODB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MQ22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 1200 0 0 {name=l117 sig_type=std_logic lab=DEMODB}
C {opin.sym} 3350 840 0 0 {name=p15 lab=QOUTP}
C {lab_pin.sym} 3220 960 0 1 {name=l118 sig_type=std_logic lab=VCM}
C {opin.sym} 3350 1140 0 0 {name=p16 lab=QOUTN}
C {lab_pin.sym} 3220 1260 0 1 {name=l119 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 680 0 0 {name=MQ12 l=3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3730 680 0 0 {name=l120 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3490 850 0 0 {name=MQ13 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 850 0 0 {name=l121 sig_type=std_logic lab=QGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3670 850 0 0 {name=MQ14 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3650 850 0 0 {name=l122 sig_type=std_logic lab=QGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 850 0 0 {name=MQ15 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3830 850 0 0 {name=l123 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 4030 850 0 0 {name=MQ16 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4010 850 0 0 {name=l124 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1150 0 0 {name=MQ17 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 1150 0 0 {name=MQ18 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3600 1000 0 0 {name=l125 sig_type=std_logic lab=QCMC}
T {cfia_demod, synchronous demodulator: two commutated transimpedance channels} -1000 -1000 0 0 0.4 0.4 {}
T {Bias and power-down} -700 -700 0 0 0.3 0.3 {}
T {DEMOD inverter} -720 -80 0 0 0.2 0.2 {}
T {PB diode, gm/ID 20 and L 3u,
so every tail keeps a low knee} -350 -420 0 0 0.2 0.2 {}
T {one VBN finger, L 2u} -300 -230 0 0 0.2 0.2 {}
T {opens the mirror
while DEMOD is low} -300 -130 0 0 0.2 0.2 {}
T {pulls PB up
while DEMOD is low} -140 -580 0 0 0.2 0.2 {}
T {I channel} -180 -820 0 0 0.4 0.4 {}
T {Input resistors} -200 -700 0 0 0.3 0.3 {}
T {Rin: six 20 kOhm units a side, so its
distributed delay is simulated.
RC/6 = 120k x 23 fF / 6 = 0.46 ns,
under the 0.8 ns budget} -200 -300 0 0 0.2 0.2 {}
T {Commutating switches} 400 -700 0 0 0.3 0.3 {}
T {LO_I sends OUTP's current to IVGN,
so IOUTP - IOUTN = +(Rf/Rin)(OUTP - OUTN);
LO_IB reverses the sign} 400 -420 0 0 0.2 0.2 {}
T {NMOS only, so every LO low
opens all four. Ron is well
under 1% of Rin} 400 120 0 0 0.2 0.2 {}
T {rsil links of about 25 Ohm,
where the loop bench
opens the op-amp loops} 1410 -320 0 0 0.2 0.2 {}
T {Op-amp} 1500 -700 0 0 0.3 0.3 {}
T {PB unit, 1:1} 1710 -560 0 0 0.2 0.2 {}
T {gm/ID 20; with Cc 0.5 pF
the loop crosses near 10 MHz} 1810 -400 0 0 0.2 0.2 {}
T {L 2u for gain,
set by the CM control} 1510 40 0 0 0.2 0.2 {}
T {drivers off while
DEMOD is low} 1810 150 0 0 0.2 0.2 {}
T {two VBP units, L 2u, switched
at the source so VBP is left alone} 2210 -520 0 0 0.2 0.2 {}
T {L 1u for gain} 2210 200 0 0 0.2 0.2 {}
T {Miller: Rz of 14 kOhm
puts its zero on
the output pole} 1890 240 0 0 0.2 0.2 {}
T {Feedback and park} 2750 -700 0 0 0.3 0.3 {}
T {Rf = Rin, from the same units.
Cf 6.6 pF sets the 200 kHz corner} 2770 -460 0 0 0.2 0.2 {}
T {park at VCM while
DEMOD is low, only
leakage flows} 3250 -200 0 0 0.2 0.2 {}
T {Common-mode control} 3450 -700 0 0 0.3 0.3 {}
T {copies the op-amp tail} 3830 -580 0 0 0.2 0.2 {}
T {senses the virtual grounds,
which sit midway between
the input and output CM} 4110 -400 0 0 0.2 0.2 {}
T {mirrors into MI3, MI4} 3650 60 0 0 0.2 0.2 {}
T {Q channel, drawn as the I channel} -180 380 0 0 0.4 0.4 {}
T {Input resistors} -200 500 0 0 0.3 0.3 {}
T {Commutating switches} 400 500 0 0 0.3 0.3 {}
T {Op-amp} 1500 500 0 0 0.3 0.3 {}
T {Feedback and park} 2750 500 0 0 0.3 0.3 {}
T {Common-mode control} 3450 500 0 0 0.3 0.3 {}
