v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=O1}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=O2}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=CMC}
C {opin.sym} -400 -220 0 0 {name=p9 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p10 lab=OUTN}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=VGP}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=VGN}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=AMP_P}
C {ipin.sym} -400 -120 0 0 {name=p14 lab=AMP_N}
C {opin.sym} -400 -100 0 0 {name=p15 lab=CMD}
C {ipin.sym} -400 -80 0 0 {name=p16 lab=CMD_IN}
C {ipin.sym} -400 -40 0 0 {name=p17 lab=RM}
C {opin.sym} -400 -20 0 0 {name=p18 lab=CAS}
C {ipin.sym} -400 0 0 0 {name=p19 lab=CAS_IN}
T {CMD and CAS leave the cell so that their loops can be opened; the top level joins CMD_IN and CAS_IN to them} -400 20 0 0 0.2 0.2 {}
T {replicas} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M13 l=1e-6 w=110e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=SRN}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=O2}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {Ms unit, copies Ms1} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M14 l=0.5e-6 w=120e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=VGN}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=SRN}
C {lab_pin.sym} -20 -250 0 0 {name=l7 lab=CAS_IN}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=SRN}
T {source held at S by the CAS loop, gm/ID 20} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M16 l=1e-6 w=110e-6 ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=SRP}
C {lab_pin.sym} 420 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l11 lab=O1}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {Ms unit, copies Ms2} 460 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M17 l=0.5e-6 w=120e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l13 lab=VGP}
C {lab_pin.sym} 420 -280 0 1 {name=l14 lab=SRP}
C {lab_pin.sym} 380 -250 0 0 {name=l15 lab=CAS_IN}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=SRP}
T {matches M14} 460 -300 0 0 0.2 0.2 {}
T {sink bias} 800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M19 l=1e-6 w=55e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=ST}
C {lab_pin.sym} 820 -430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l19 lab=O1}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
T {half Ms unit, O1 share} 860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M20 l=1e-6 w=55e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l21 lab=ST}
C {lab_pin.sym} 1220 -430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l23 lab=O2}
C {lab_pin.sym} 1220 -400 0 1 {name=l24 lab=VDD}
T {half Ms unit, signal cancels} 1260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M21 l=0.5e-6 w=120e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -220 0 1 {name=l25 lab=STD}
C {lab_pin.sym} 820 -280 0 1 {name=l26 lab=ST}
C {lab_pin.sym} 780 -250 0 0 {name=l27 lab=CAS_IN}
C {lab_pin.sym} 820 -250 0 1 {name=l28 lab=ST}
T {same unit and current as the replica cascodes, so ST is their CM} 860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M22 l=4e-6 w=36e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l29 lab=STD}
C {lab_pin.sym} 820 -50 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 780 -80 0 0 {name=l31 lab=STD}
C {lab_pin.sym} 820 -80 0 1 {name=l32 lab=VSS}
T {gm/ID 7, L 4u for flicker} 860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=M23 l=4e-6 w=36e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l33 lab=VGP}
C {lab_pin.sym} 1220 -50 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1180 -80 0 0 {name=l35 lab=STD}
C {lab_pin.sym} 1220 -80 0 1 {name=l36 lab=VSS}
T {sink, takes I0 out of VGP} 1260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=M24 l=4e-6 w=36e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l37 lab=VGN}
C {lab_pin.sym} 1620 -50 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1580 -80 0 0 {name=l39 lab=STD}
C {lab_pin.sym} 1620 -80 0 1 {name=l40 lab=VSS}
T {sink, takes I0 out of VGN} 1660 -130 0 0 0.2 0.2 {}
T {op-amp input stage} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=M29 l=3e-6 w=150e-6 ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 230 0 1 {name=l41 lab=VBT}
C {lab_pin.sym} -380 170 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l43 lab=VBT}
C {lab_pin.sym} -380 200 0 1 {name=l44 lab=VDD}
T {gm/ID 20, low knee for the tail} -340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 350 0 0 {name=M30 l=2e-6 w=32e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l45 lab=VBT}
C {lab_pin.sym} -380 380 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -420 350 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} -380 350 0 1 {name=l48 lab=VSS}
T {VBN unit, 10 uA} -340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M31 l=3e-6 w=540e-6 ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 20 170 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l51 lab=VBT}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=VDD}
T {5.4x M29, saturated at ss_cold} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M32 l=0.5e-6 w=48e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l53 lab=DN}
C {lab_pin.sym} 20 320 0 1 {name=l54 lab=TAIL}
C {lab_pin.sym} -20 350 0 0 {name=l55 lab=AMP_P}
C {lab_pin.sym} 20 350 0 1 {name=l56 lab=TAIL}
T {gm/ID 19, low Vsg for tail headroom} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=M33 l=0.5e-6 w=48e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 380 0 1 {name=l57 lab=DP}
C {lab_pin.sym} 420 320 0 1 {name=l58 lab=TAIL}
C {lab_pin.sym} 380 350 0 0 {name=l59 lab=AMP_N}
C {lab_pin.sym} 420 350 0 1 {name=l60 lab=TAIL}
T {matches M32} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M28 l=3e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l61 lab=DN}
C {lab_pin.sym} 820 470 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l63 lab=VBT}
C {lab_pin.sym} 820 500 0 1 {name=l64 lab=VDD}
T {half M29, keeps D up if the pair is cut off} 860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M27 l=3e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l65 lab=DP}
C {lab_pin.sym} 1220 470 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l67 lab=VBT}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=VDD}
T {matches M28} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M34 l=1e-6 w=8e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l69 lab=DN}
C {lab_pin.sym} 20 530 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=CMC}
C {lab_pin.sym} 20 500 0 1 {name=l72 lab=VSS}
T {2x the CMFB diode} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M35 l=1e-6 w=8e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l73 lab=DP}
C {lab_pin.sym} 420 530 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l75 lab=CMC}
C {lab_pin.sym} 420 500 0 1 {name=l76 lab=VSS}
T {matches M34} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M34B l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l77 lab=DN}
C {lab_pin.sym} 20 680 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -20 650 0 0 {name=l79 lab=CMD_IN}
C {lab_pin.sym} 20 650 0 1 {name=l80 lab=VSS}
T {CM diode, holds the CM gain below 1} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=M35B l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l81 lab=DP}
C {lab_pin.sym} 420 680 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 380 650 0 0 {name=l83 lab=CMD_IN}
C {lab_pin.sym} 420 650 0 1 {name=l84 lab=VSS}
T {matches M34B} 460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 550 0 0 {name=RDN1 w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 520 0 1 {name=l85 lab=DN}
C {lab_pin.sym} -400 580 0 1 {name=l86 lab=DN1}
T {first-stage CM sense} -370 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 550 0 0 {name=RDN2 w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 520 0 1 {name=l87 lab=DN1}
C {lab_pin.sym} -340 580 0 1 {name=l88 lab=CMD}
T {segment} -310 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 550 0 0 {name=RDP1 w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 520 0 1 {name=l89 lab=DP}
C {lab_pin.sym} -200 580 0 1 {name=l90 lab=DP1}
T {first-stage CM sense} -170 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -140 550 0 0 {name=RDP2 w=0.5e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 520 0 1 {name=l91 lab=DP1}
C {lab_pin.sym} -140 580 0 1 {name=l92 lab=CMD}
T {segment} -110 490 0 0 0.2 0.2 {}
T {op-amp output stage} 800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M36 l=2e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l93 lab=OUTN}
C {lab_pin.sym} 820 170 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l95 lab=VBP}
C {lab_pin.sym} 820 200 0 1 {name=l96 lab=VDD}
T {8 VBP units, 80 uA} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M37 l=2e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 1220 170 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 1220 200 0 1 {name=l100 lab=VDD}
T {matches M36} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M38 l=1e-6 w=32e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l101 lab=OUTN}
C {lab_pin.sym} 820 380 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 780 350 0 0 {name=l103 lab=DN}
C {lab_pin.sym} 820 350 0 1 {name=l104 lab=VSS}
T {gm2 sets the second pole, L 1u for gain} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M39 l=1e-6 w=32e-6 ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 1220 380 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1180 350 0 0 {name=l107 lab=DP}
C {lab_pin.sym} 1220 350 0 1 {name=l108 lab=VSS}
T {matches M38} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=RZN1 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 1 {name=l109 lab=DN}
C {lab_pin.sym} 1600 280 0 1 {name=l110 lab=ZN1}
T {nulling resistor} 1630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 250 0 0 {name=RZN2 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 220 0 1 {name=l111 lab=ZN1}
C {lab_pin.sym} 1660 280 0 1 {name=l112 lab=ZN}
T {R unit} 1690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 450 0 0 {name=CCN model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 420 0 1 {name=l113 lab=ZN}
C {lab_pin.sym} 1600 480 0 1 {name=l114 lab=OUTN}
T {Miller, GBW near 35 MHz} 1630 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RZP1 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 1 {name=l115 lab=DP}
C {lab_pin.sym} 2000 280 0 1 {name=l116 lab=ZP1}
T {nulling resistor} 2030 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 250 0 0 {name=RZP2 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 220 0 1 {name=l117 lab=ZP1}
C {lab_pin.sym} 2060 280 0 1 {name=l118 lab=ZP}
T {R unit} 2090 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 450 0 0 {name=CCP model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 420 0 1 {name=l119 lab=ZP}
C {lab_pin.sym} 2000 480 0 1 {name=l120 lab=OUTP}
T {Miller, GBW near 35 MHz} 2030 390 0 0 0.2 0.2 {}
T {R2 and C2, OUTP side} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R2P1 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 0 930 0 1 {name=l122 lab=RP1}
T {26 R1 units} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 900 0 0 {name=R2P2 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 870 0 1 {name=l123 lab=RP1}
C {lab_pin.sym} 60 930 0 1 {name=l124 lab=RP2}
T {R unit} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 900 0 0 {name=R2P3 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 870 0 1 {name=l125 lab=RP2}
C {lab_pin.sym} 120 930 0 1 {name=l126 lab=RP3}
T {R unit} 150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 900 0 0 {name=R2P4 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 870 0 1 {name=l127 lab=RP3}
C {lab_pin.sym} 180 930 0 1 {name=l128 lab=RP4}
T {R unit} 210 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 900 0 0 {name=R2P5 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 870 0 1 {name=l129 lab=RP4}
C {lab_pin.sym} 240 930 0 1 {name=l130 lab=RP5}
T {R unit} 270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R2P6 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l131 lab=RP5}
C {lab_pin.sym} 300 930 0 1 {name=l132 lab=RP6}
T {R unit} 330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 900 0 0 {name=R2P7 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 870 0 1 {name=l133 lab=RP6}
C {lab_pin.sym} 360 930 0 1 {name=l134 lab=RP7}
T {R unit} 390 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=R2P8 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 870 0 1 {name=l135 lab=RP7}
C {lab_pin.sym} 420 930 0 1 {name=l136 lab=RP8}
T {R unit} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 900 0 0 {name=R2P9 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 870 0 1 {name=l137 lab=RP8}
C {lab_pin.sym} 480 930 0 1 {name=l138 lab=RP9}
T {R unit} 510 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 900 0 0 {name=R2P10 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 870 0 1 {name=l139 lab=RP9}
C {lab_pin.sym} 540 930 0 1 {name=l140 lab=RP10}
T {R unit} 570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R2P11 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l141 lab=RP10}
C {lab_pin.sym} 600 930 0 1 {name=l142 lab=RP11}
T {R unit} 630 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 900 0 0 {name=R2P12 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 870 0 1 {name=l143 lab=RP11}
C {lab_pin.sym} 660 930 0 1 {name=l144 lab=RP12}
T {R unit} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=R2P13 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 870 0 1 {name=l145 lab=RP12}
C {lab_pin.sym} 720 930 0 1 {name=l146 lab=RP13}
T {R unit} 750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 900 0 0 {name=R2P14 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 870 0 1 {name=l147 lab=RP13}
C {lab_pin.sym} 780 930 0 1 {name=l148 lab=RP14}
T {R unit} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=R2P15 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 1 {name=l149 lab=RP14}
C {lab_pin.sym} 840 930 0 1 {name=l150 lab=RP15}
T {R unit} 870 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R2P16 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 1 {name=l151 lab=RP15}
C {lab_pin.sym} 900 930 0 1 {name=l152 lab=RP16}
T {R unit} 930 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 900 0 0 {name=R2P17 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 870 0 1 {name=l153 lab=RP16}
C {lab_pin.sym} 960 930 0 1 {name=l154 lab=RP17}
T {R unit} 990 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 900 0 0 {name=R2P18 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 870 0 1 {name=l155 lab=RP17}
C {lab_pin.sym} 1020 930 0 1 {name=l156 lab=RP18}
T {R unit} 1050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 900 0 0 {name=R2P19 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 870 0 1 {name=l157 lab=RP18}
C {lab_pin.sym} 1080 930 0 1 {name=l158 lab=RP19}
T {R unit} 1110 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 900 0 0 {name=R2P20 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 870 0 1 {name=l159 lab=RP19}
C {lab_pin.sym} 1140 930 0 1 {name=l160 lab=RP20}
T {R unit} 1170 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R2P21 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l161 lab=RP20}
C {lab_pin.sym} 1200 930 0 1 {name=l162 lab=RP21}
T {R unit} 1230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 900 0 0 {name=R2P22 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 870 0 1 {name=l163 lab=RP21}
C {lab_pin.sym} 1260 930 0 1 {name=l164 lab=RP22}
T {R unit} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 900 0 0 {name=R2P23 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 870 0 1 {name=l165 lab=RP22}
C {lab_pin.sym} 1320 930 0 1 {name=l166 lab=RP23}
T {R unit} 1350 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 900 0 0 {name=R2P24 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 870 0 1 {name=l167 lab=RP23}
C {lab_pin.sym} 1380 930 0 1 {name=l168 lab=RP24}
T {R unit} 1410 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 900 0 0 {name=R2P25 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 870 0 1 {name=l169 lab=RP24}
C {lab_pin.sym} 1440 930 0 1 {name=l170 lab=RP25}
T {R unit} 1470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=R2P26 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 1 {name=l171 lab=RP25}
C {lab_pin.sym} 1500 930 0 1 {name=l172 lab=VGP}
T {R unit} 1530 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 900 0 0 {name=C2P model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l173 lab=OUTP}
C {lab_pin.sym} 1700 930 0 1 {name=l174 lab=VGP}
T {R2 C2 pole near 2.9 MHz} 1730 840 0 0 0.2 0.2 {}
T {R2 and C2, OUTN side} 0 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R2N1 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l175 lab=OUTN}
C {lab_pin.sym} 0 1130 0 1 {name=l176 lab=RN1}
T {26 R1 units} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1100 0 0 {name=R2N2 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1070 0 1 {name=l177 lab=RN1}
C {lab_pin.sym} 60 1130 0 1 {name=l178 lab=RN2}
T {R unit} 90 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1100 0 0 {name=R2N3 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1070 0 1 {name=l179 lab=RN2}
C {lab_pin.sym} 120 1130 0 1 {name=l180 lab=RN3}
T {R unit} 150 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 1100 0 0 {name=R2N4 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 1070 0 1 {name=l181 lab=RN3}
C {lab_pin.sym} 180 1130 0 1 {name=l182 lab=RN4}
T {R unit} 210 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1100 0 0 {name=R2N5 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1070 0 1 {name=l183 lab=RN4}
C {lab_pin.sym} 240 1130 0 1 {name=l184 lab=RN5}
T {R unit} 270 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1100 0 0 {name=R2N6 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1070 0 1 {name=l185 lab=RN5}
C {lab_pin.sym} 300 1130 0 1 {name=l186 lab=RN6}
T {R unit} 330 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1100 0 0 {name=R2N7 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1070 0 1 {name=l187 lab=RN6}
C {lab_pin.sym} 360 1130 0 1 {name=l188 lab=RN7}
T {R unit} 390 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1100 0 0 {name=R2N8 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1070 0 1 {name=l189 lab=RN7}
C {lab_pin.sym} 420 1130 0 1 {name=l190 lab=RN8}
T {R unit} 450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1100 0 0 {name=R2N9 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1070 0 1 {name=l191 lab=RN8}
C {lab_pin.sym} 480 1130 0 1 {name=l192 lab=RN9}
T {R unit} 510 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 1100 0 0 {name=R2N10 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 1070 0 1 {name=l193 lab=RN9}
C {lab_pin.sym} 540 1130 0 1 {name=l194 lab=RN10}
T {R unit} 570 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=R2N11 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1070 0 1 {name=l195 lab=RN10}
C {lab_pin.sym} 600 1130 0 1 {name=l196 lab=RN11}
T {R unit} 630 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 1100 0 0 {name=R2N12 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1070 0 1 {name=l197 lab=RN11}
C {lab_pin.sym} 660 1130 0 1 {name=l198 lab=RN12}
T {R unit} 690 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1100 0 0 {name=R2N13 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1070 0 1 {name=l199 lab=RN12}
C {lab_pin.sym} 720 1130 0 1 {name=l200 lab=RN13}
T {R unit} 750 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1100 0 0 {name=R2N14 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1070 0 1 {name=l201 lab=RN13}
C {lab_pin.sym} 780 1130 0 1 {name=l202 lab=RN14}
T {R unit} 810 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1100 0 0 {name=R2N15 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1070 0 1 {name=l203 lab=RN14}
C {lab_pin.sym} 840 1130 0 1 {name=l204 lab=RN15}
T {R unit} 870 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1100 0 0 {name=R2N16 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1070 0 1 {name=l205 lab=RN15}
C {lab_pin.sym} 900 1130 0 1 {name=l206 lab=RN16}
T {R unit} 930 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=R2N17 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1070 0 1 {name=l207 lab=RN16}
C {lab_pin.sym} 960 1130 0 1 {name=l208 lab=RN17}
T {R unit} 990 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1100 0 0 {name=R2N18 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1070 0 1 {name=l209 lab=RN17}
C {lab_pin.sym} 1020 1130 0 1 {name=l210 lab=RN18}
T {R unit} 1050 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1100 0 0 {name=R2N19 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1070 0 1 {name=l211 lab=RN18}
C {lab_pin.sym} 1080 1130 0 1 {name=l212 lab=RN19}
T {R unit} 1110 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 1100 0 0 {name=R2N20 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1070 0 1 {name=l213 lab=RN19}
C {lab_pin.sym} 1140 1130 0 1 {name=l214 lab=RN20}
T {R unit} 1170 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=R2N21 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 1 {name=l215 lab=RN20}
C {lab_pin.sym} 1200 1130 0 1 {name=l216 lab=RN21}
T {R unit} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1100 0 0 {name=R2N22 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1070 0 1 {name=l217 lab=RN21}
C {lab_pin.sym} 1260 1130 0 1 {name=l218 lab=RN22}
T {R unit} 1290 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 1100 0 0 {name=R2N23 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1070 0 1 {name=l219 lab=RN22}
C {lab_pin.sym} 1320 1130 0 1 {name=l220 lab=RN23}
T {R unit} 1350 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 1100 0 0 {name=R2N24 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 1070 0 1 {name=l221 lab=RN23}
C {lab_pin.sym} 1380 1130 0 1 {name=l222 lab=RN24}
T {R unit} 1410 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1100 0 0 {name=R2N25 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1070 0 1 {name=l223 lab=RN24}
C {lab_pin.sym} 1440 1130 0 1 {name=l224 lab=RN25}
T {R unit} 1470 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1100 0 0 {name=R2N26 w=2e-6 l=7.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1070 0 1 {name=l225 lab=RN25}
C {lab_pin.sym} 1500 1130 0 1 {name=l226 lab=VGN}
T {R unit} 1530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1100 0 0 {name=C2N model=cap_cmim w=37.4e-6 l=37.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l227 lab=OUTN}
C {lab_pin.sym} 1700 1130 0 1 {name=l228 lab=VGN}
T {R2 C2 pole near 2.9 MHz} 1730 1040 0 0 0.2 0.2 {}
T {cascode gate driver: holds the replica cascodes' common source ST at RM, the S common mode} 4000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -250 0 0 {name=MA1 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -280 0 1 {name=l200 lab=ZD}
C {lab_pin.sym} 3980 -250 0 0 {name=l201 lab=RM}
C {lab_pin.sym} 4020 -220 0 1 {name=l202 lab=ATAIL}
C {lab_pin.sym} 4020 -250 0 1 {name=l203 lab=VSS}
T {narrow, so ATAIL sits low enough for MA1 at ss} 4060 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -250 0 0 {name=MA2 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -280 0 1 {name=l204 lab=Z}
C {lab_pin.sym} 4180 -250 0 0 {name=l205 lab=ST}
C {lab_pin.sym} 4220 -220 0 1 {name=l206 lab=ATAIL}
C {lab_pin.sym} 4220 -250 0 1 {name=l207 lab=VSS}
T {matches MA1} 4260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=MA3 l=1e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -370 0 1 {name=l208 lab=ZD}
C {lab_pin.sym} 4020 -430 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 3980 -400 0 0 {name=l210 lab=ZD}
C {lab_pin.sym} 4020 -400 0 1 {name=l211 lab=VDD}
T {wide, low Vsg keeps ZD above ATAIL} 4060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=MA4 l=1e-6 w=80e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -370 0 1 {name=l212 lab=Z}
C {lab_pin.sym} 4220 -430 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 4180 -400 0 0 {name=l214 lab=ZD}
C {lab_pin.sym} 4220 -400 0 1 {name=l215 lab=VDD}
T {matches MA3} 4260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -80 0 0 {name=MAT l=2e-6 w=64e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -110 0 1 {name=l216 lab=ATAIL}
C {lab_pin.sym} 4020 -50 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 3980 -80 0 0 {name=l218 lab=VBN}
C {lab_pin.sym} 4020 -80 0 1 {name=l219 lab=VSS}
T {two VBN units, 20 uA} 4060 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -250 0 0 {name=MF l=1e-6 w=10e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -280 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 4420 -220 0 1 {name=l221 lab=CAS}
C {lab_pin.sym} 4380 -250 0 0 {name=l222 lab=Z}
C {lab_pin.sym} 4420 -250 0 1 {name=l223 lab=VSS}
T {follower shifts Z down to the cascode gates} 4460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -80 0 0 {name=MFS l=2e-6 w=32e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -110 0 1 {name=l224 lab=CAS}
C {lab_pin.sym} 4420 -50 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 4380 -80 0 0 {name=l226 lab=VBN}
C {lab_pin.sym} 4420 -80 0 1 {name=l227 lab=VSS}
T {one VBN unit} 4460 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 50 0 0 {name=CZ model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 20 0 1 {name=l228 lab=Z}
C {lab_pin.sym} 4200 80 0 1 {name=l229 lab=VSS}
T {dominant pole of the CAS loop} 4230 90 0 0 0.2 0.2 {}
