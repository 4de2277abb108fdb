v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -700 3700 -700 {}
N -300 400 3700 400 {}
N 120 -420 120 -450 {}
N 120 -450 120 -700 {}
N 420 -420 420 -450 {}
N 420 -450 420 -700 {}
N 620 -420 620 -450 {}
N 620 -450 620 -700 {}
N 920 -420 920 -450 {}
N 920 -450 920 -700 {}
N -300 -500 60 -500 {}
N 60 -500 360 -500 {}
N -300 -530 560 -530 {}
N 560 -530 860 -530 {}
N 60 -500 60 -420 {}
N 60 -420 80 -420 {}
N 360 -500 360 -420 {}
N 360 -420 380 -420 {}
N 560 -530 560 -420 {}
N 560 -420 580 -420 {}
N 860 -530 860 -420 {}
N 860 -420 880 -420 {}
N 120 -270 120 -300 {}
N 520 -270 520 -300 {}
N 920 -270 920 -300 {}
N -300 -330 60 -330 {}
N 60 -330 460 -330 {}
N 460 -330 860 -330 {}
N 60 -330 60 -270 {}
N 60 -270 80 -270 {}
N 460 -330 460 -270 {}
N 460 -270 480 -270 {}
N 860 -330 860 -270 {}
N 860 -270 880 -270 {}
N 120 -390 120 -300 {}
N 920 -390 920 -300 {}
N 420 -390 420 -360 {}
N 420 -360 520 -360 {}
N 520 -360 620 -360 {}
N 620 -360 620 -390 {}
N 520 -360 520 -300 {}
N 120 -60 120 -30 {}
N 120 -30 120 400 {}
N 520 -60 520 -30 {}
N 520 -30 520 400 {}
N 920 -60 920 -30 {}
N 920 -30 920 400 {}
N 120 -240 120 -200 {}
N 120 -200 120 -90 {}
N 520 -240 520 -150 {}
N 520 -150 520 -90 {}
N 920 -240 920 -200 {}
N 920 -200 920 -90 {}
N 60 -150 460 -150 {}
N 460 -150 520 -150 {}
N 520 -150 860 -150 {}
N 60 -150 60 -60 {}
N 60 -60 80 -60 {}
N 460 -150 460 -60 {}
N 460 -60 480 -60 {}
N 860 -150 860 -60 {}
N 860 -60 880 -60 {}
N 120 -200 -300 -200 {}
N 920 -200 1060 -200 {}
N 1420 -420 1420 -450 {}
N 1420 -450 1420 -700 {}
N 1420 -60 1420 -30 {}
N 1420 -30 1420 400 {}
N 1420 -390 1420 -360 {}
N 1420 -360 1420 -90 {}
N 1380 -420 1360 -420 {}
N 1360 -420 1360 -360 {}
N 1360 -360 1420 -360 {}
N 1360 -420 1360 -500 {}
N 1360 -500 1560 -500 {}
N 1560 -500 1800 -500 {}
N 1800 -500 2060 -500 {}
N 1300 -60 1380 -60 {}
N 1620 -420 1620 -450 {}
N 1620 -450 1620 -700 {}
N 1560 -500 1560 -420 {}
N 1560 -420 1580 -420 {}
N 1860 -420 1860 -450 {}
N 1860 -450 1860 -700 {}
N 1800 -500 1800 -420 {}
N 1800 -420 1820 -420 {}
N 2120 -420 2120 -450 {}
N 2120 -450 2120 -700 {}
N 2060 -500 2060 -420 {}
N 2060 -420 2080 -420 {}
N 1720 -200 1720 -230 {}
N 1980 -200 1980 -230 {}
N 1860 -390 1860 -300 {}
N 1720 -300 1860 -300 {}
N 1860 -300 1980 -300 {}
N 1720 -300 1720 -230 {}
N 1980 -300 1980 -230 {}
N 1250 -200 1680 -200 {}
N 1250 -130 1900 -130 {}
N 1900 -130 1900 -200 {}
N 1900 -200 1940 -200 {}
N 1620 80 1620 110 {}
N 1620 110 1620 400 {}
N 1720 80 1720 110 {}
N 1720 110 1720 400 {}
N 1980 80 1980 110 {}
N 1980 110 1980 400 {}
N 2080 80 2080 110 {}
N 2080 110 2080 400 {}
N 1720 -170 1720 -100 {}
N 1720 -100 1720 -40 {}
N 1720 -40 1720 0 {}
N 1720 0 1720 50 {}
N 1980 -170 1980 -100 {}
N 1980 -100 1980 0 {}
N 1980 0 1980 20 {}
N 1980 20 1980 50 {}
N 1620 -390 1620 -100 {}
N 1620 -100 1720 -100 {}
N 2120 -390 2120 -100 {}
N 2120 -100 1980 -100 {}
N 1620 50 1620 0 {}
N 1620 0 1720 0 {}
N 2080 50 2080 0 {}
N 2080 0 1980 0 {}
N 1250 150 1660 150 {}
N 1660 150 1920 150 {}
N 1250 180 1560 180 {}
N 1560 180 2020 180 {}
N 1660 150 1660 80 {}
N 1660 80 1680 80 {}
N 1920 150 1920 80 {}
N 1920 80 1940 80 {}
N 1560 180 1560 80 {}
N 1560 80 1580 80 {}
N 2020 180 2020 80 {}
N 2020 80 2040 80 {}
N 1500 270 1480 270 {}
N 1500 330 1480 330 {}
N 2300 270 2280 270 {}
N 2300 330 2280 330 {}
N 2440 330 2500 330 {}
N 2420 -420 2420 -450 {}
N 2420 -450 2420 -700 {}
N 2720 -420 2720 -450 {}
N 2720 -450 2720 -700 {}
N 2280 -540 2360 -540 {}
N 2360 -540 2660 -540 {}
N 2360 -540 2360 -420 {}
N 2360 -420 2380 -420 {}
N 2660 -540 2660 -420 {}
N 2660 -420 2680 -420 {}
N 2420 80 2420 110 {}
N 2420 110 2420 400 {}
N 2720 80 2720 110 {}
N 2720 110 2720 400 {}
N 2420 -390 2420 -300 {}
N 2420 -300 2420 50 {}
N 2720 -390 2720 -250 {}
N 2720 -250 2720 50 {}
N 1720 -40 2200 -40 {}
N 2200 -40 2340 -40 {}
N 2340 -40 2340 80 {}
N 2340 80 2380 80 {}
N 1980 20 2560 20 {}
N 2560 20 2640 20 {}
N 2640 20 2640 80 {}
N 2640 80 2680 80 {}
N 2200 -100 2200 -130 {}
N 2200 -190 2200 -220 {}
N 2200 -280 2200 -300 {}
N 2200 -300 2420 -300 {}
N 2420 -300 2850 -300 {}
N 2560 -40 2560 -70 {}
N 2560 -130 2560 -160 {}
N 2560 -220 2560 -250 {}
N 2560 -250 2720 -250 {}
N 2720 -250 2850 -250 {}
N 3020 -420 3020 -450 {}
N 3020 -450 3020 -700 {}
N 3180 -420 3180 -450 {}
N 3180 -450 3180 -700 {}
N 2980 -420 2960 -420 {}
N 2960 -420 2960 -500 {}
N 2960 -500 3240 -500 {}
N 3240 -500 3240 -420 {}
N 3240 -420 3220 -420 {}
N 2960 -420 2960 -360 {}
N 2960 -360 3020 -360 {}
N 3020 -390 3020 -360 {}
N 3020 -360 3020 -230 {}
N 3180 -390 3180 -300 {}
N 3180 -300 3180 -230 {}
N 2920 -200 2980 -200 {}
N 3100 -20 3100 10 {}
N 3100 10 3100 400 {}
N 3020 -170 3020 -120 {}
N 3020 -120 3100 -120 {}
N 3100 -120 3180 -120 {}
N 3180 -120 3180 -170 {}
N 3100 -120 3100 -50 {}
N 3480 -330 3480 -700 {}
N 3180 -300 3300 -300 {}
N 3300 -300 3440 -300 {}
N 3480 -20 3480 10 {}
N 3480 10 3480 400 {}
N 3480 -270 3480 -150 {}
N 3480 -150 3480 -50 {}
N 3480 -150 3700 -150 {}
N 3300 -300 3300 -180 {}
N 3300 -120 3300 400 {}
N 200 530 180 530 {}
N 200 590 180 590 {}
N 700 530 700 510 {}
N 700 590 700 610 {}
N 200 770 180 770 {}
N 200 830 180 830 {}
N 700 770 700 750 {}
N 700 830 700 850 {}
N 1200 560 1260 560 {}
C {iopin.sym} -300 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
T {CMD and CAS leave the cell so that their loops can be opened.
The top level joins CMD_IN and CAS_IN to them.} -300 -900 0 0 0.25 0.25 {}
T {Replicas and sink bias} 0 -820 0 0 0.3 0.3 {}
C {ipin.sym} -300 -500 0 0 {name=p3 lab=O1}
C {ipin.sym} -300 -530 0 0 {name=p4 lab=O2}
C {ipin.sym} -300 -330 0 0 {name=p19 lab=CAS_IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=M16 l=1e-6 w=110e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=M19 l=1e-6 w=55e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M20 l=1e-6 w=55e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=M13 l=1e-6 w=110e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ms unit,
copies Ms2} 150 -480 0 0 0.2 0.2 {}
T {half Ms unit,
O1 share} 420 -620 0 0 0.2 0.2 {}
T {half Ms unit,
signal cancels} 640 -620 0 0 0.2 0.2 {}
T {Ms unit,
copies Ms1} 950 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -270 0 0 {name=M17 l=0.5e-6 w=120e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -270 0 0 {name=M21 l=0.5e-6 w=120e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -270 0 0 {name=M14 l=0.5e-6 w=120e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 120 -350 0 0 {name=l1 sig_type=std_logic lab=SRP}
C {lab_wire.sym} 920 -350 0 0 {name=l2 sig_type=std_logic lab=SRN}
C {lab_wire.sym} 470 -360 0 0 {name=l3 sig_type=std_logic lab=ST}
T {matches M14} 150 -250 0 0 0.2 0.2 {}
T {same unit and current as
the replica cascodes,
so ST is their CM} 550 -250 0 0 0.2 0.2 {}
T {source held at S by
the CAS loop, gm/ID 20} 950 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M23 l=4e-6 w=36e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M22 l=4e-6 w=36e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=M24 l=4e-6 w=36e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 -200 0 0 {name=l4 sig_type=std_logic lab=STD}
T {sink, takes I0
out of VGP} 150 0 0 0 0.2 0.2 {}
T {gm/ID 7, L 4u
for flicker} 550 0 0 0 0.2 0.2 {}
T {sink, takes I0
out of VGN} 950 0 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p11 lab=VGP}
C {iopin.sym} 1060 -200 0 0 {name=p12 lab=VGN}
T {Op-amp input stage} 1300 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=M29 l=3e-6 w=150e-6 ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=M30 l=2e-6 w=32e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1300 -60 0 0 {name=p6 lab=VBN}
T {gm/ID 20, low knee
for the tail} 1180 -640 0 0 0.2 0.2 {}
T {VBN unit,
10 uA} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -420 0 0 {name=M28 l=3e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -420 0 0 {name=M31 l=3e-6 w=540e-6 ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -420 0 0 {name=M27 l=3e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half M29, keeps D up
if the pair is cut off} 1620 -640 0 0 0.2 0.2 {}
T {5.4x M29,
saturated at ss_cold} 1890 -600 0 0 0.2 0.2 {}
T {matches M28} 2140 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=M32 l=0.5e-6 w=48e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -200 0 0 {name=M33 l=0.5e-6 w=48e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 1250 -200 0 0 {name=p13 lab=AMP_P}
C {ipin.sym} 1250 -130 0 0 {name=p14 lab=AMP_N}
T {gm/ID 19, low Vsg
for tail headroom} 1740 -270 0 0 0.2 0.2 {}
T {matches M32} 2000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 80 0 0 {name=M34B l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=M34 l=1e-6 w=8e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 80 0 0 {name=M35 l=1e-6 w=8e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 80 0 0 {name=M35B l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1720 -70 0 0 {name=l5 sig_type=std_logic lab=DN}
C {lab_wire.sym} 1980 -70 0 0 {name=l6 sig_type=std_logic lab=DP}
C {ipin.sym} 1250 150 0 0 {name=p8 lab=CMC}
C {ipin.sym} 1250 180 0 0 {name=p16 lab=CMD_IN}
T {CM diode, holds the
CM gain below 1} 1320 210 0 0 0.2 0.2 {}
T {2x the
CMFB diode} 1740 210 0 0 0.2 0.2 {}
T {matches M34} 2000 210 0 0 0.2 0.2 {}
T {matches M34B} 2120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RDN[1:2] w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 300 0 0 {name=RDP[1:2] w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 270 0 0 {name=l7 sig_type=std_logic lab=DN,DN1}
C {lab_pin.sym} 1480 330 0 0 {name=l8 sig_type=std_logic lab=DN1,CMD}
C {lab_pin.sym} 2280 270 0 0 {name=l9 sig_type=std_logic lab=DP,DP1}
C {lab_pin.sym} 2280 330 0 0 {name=l10 sig_type=std_logic lab=DP1,CMD}
C {opin.sym} 2500 330 0 0 {name=p15 lab=CMD}
C {lab_pin.sym} 2440 330 0 0 {name=l11 sig_type=std_logic lab=CMD}
T {first-stage CM sense,
two segments a side} 1520 250 0 0 0.2 0.2 {}
T {Op-amp output stage} 2300 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -420 0 0 {name=M36 l=2e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -420 0 0 {name=M37 l=2e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 2280 -540 0 0 {name=p7 lab=VBP}
T {8 VBP units,
80 uA} 2450 -600 0 0 0.2 0.2 {}
T {matches M36} 2750 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 80 0 0 {name=M38 l=1e-6 w=32e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 80 0 0 {name=M39 l=1e-6 w=32e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm2 sets the second
pole, L 1u for gain} 2450 130 0 0 0.2 0.2 {}
T {matches M38} 2750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -70 2 0 {name=RZN1 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -160 2 0 {name=RZN2 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 -250 2 0 {name=CCN model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2560 -10 2 0 {name=RZP1 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2560 -100 2 0 {name=RZP2 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2560 -190 2 0 {name=CCP model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {opin.sym} 2850 -300 0 0 {name=p10 lab=OUTN}
C {opin.sym} 2850 -250 0 0 {name=p9 lab=OUTP}
T {nulling
resistor} 2060 -210 0 0 0.2 0.2 {}
T {Miller, GBW
near 35 MHz} 2060 -290 0 0 0.2 0.2 {}
T {Cascode gate driver} 2950 -820 0 0 0.3 0.3 {}
T {holds the replica cascodes' common source ST at RM, the S common mode} 2950 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -420 0 0 {name=MA3 l=1e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -420 0 1 {name=MA4 l=1e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, low Vsg keeps
ZD above ATAIL} 2950 -620 0 0 0.2 0.2 {}
T {matches MA3} 3260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MA1 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 1 {name=MA2 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -200 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {ipin.sym} 2920 -200 0 0 {name=p17 lab=RM}
C {lab_pin.sym} 3220 -200 0 1 {name=l14 sig_type=std_logic lab=ST}
C {lab_wire.sym} 3020 -290 0 0 {name=l15 sig_type=std_logic lab=ZD}
T {narrow, so ATAIL sits
low enough for MA1 at ss} 2880 -150 0 0 0.2 0.2 {}
T {matches MA1} 3240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -20 0 0 {name=MAT l=2e-6 w=64e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -20 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 3060 -120 0 0 {name=l17 sig_type=std_logic lab=ATAIL}
T {two VBN units, 20 uA} 3120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -300 0 0 {name=MF l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -20 0 0 {name=MFS l=2e-6 w=32e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3440 -20 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {opin.sym} 3700 -150 0 0 {name=p18 lab=CAS}
C {lab_wire.sym} 3240 -300 0 0 {name=l20 sig_type=std_logic lab=Z}
T {follower shifts Z down
to the cascode gates} 3520 -360 0 0 0.2 0.2 {}
T {one VBN unit} 3520 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -150 0 0 {name=CZ model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {dominant pole
of the CAS loop} 3320 -110 0 0 0.2 0.2 {}
T {R2 and C2, OUTP side} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 560 0 0 {name=R2P[1:26] w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 530 0 0 {name=l21 sig_type=std_logic lab=OUTP,RP[1:25]}
C {lab_pin.sym} 180 590 0 0 {name=l22 sig_type=std_logic lab=RP[1:25],VGP}
C {sg13g2_pr/cap_cmim.sym} 700 560 0 0 {name=C2P model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 510 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 610 0 1 {name=l24 sig_type=std_logic lab=VGP}
T {26 R1 units} 260 610 0 0 0.2 0.2 {}
T {R2 C2 pole
near 2.9 MHz} 780 540 0 0 0.2 0.2 {}
T {R2 and C2, OUTN side} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R2N[1:26] w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 770 0 0 {name=l25 sig_type=std_logic lab=OUTN,RN[1:25]}
C {lab_pin.sym} 180 830 0 0 {name=l26 sig_type=std_logic lab=RN[1:25],VGN}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=C2N model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 850 0 1 {name=l28 sig_type=std_logic lab=VGN}
T {26 R1 units} 260 850 0 0 0.2 0.2 {}
T {R2 C2 pole
near 2.9 MHz} 780 780 0 0 0.2 0.2 {}
C {ipin.sym} 1200 560 0 0 {name=p5 lab=VCM}
T {not used here} 1280 550 0 0 0.2 0.2 {}
