* cfia_output as xschem netlisted it (make cells) from the label-joined cells/cfia_output.sch at 1de201e, kept as the reference for the redrawn schematic
.subckt cfia_output VDD VSS O1 O2 VCM VBN VBP CMC OUTP OUTN VGP VGN AMP_P AMP_N CMD CMD_IN RM CAS CAS_IN
*.PININFO VDD:B VSS:B O1:I O2:I VCM:I VBN:I VBP:I CMC:I OUTP:O OUTN:O VGP:B VGN:B AMP_P:I AMP_N:I CMD:O CMD_IN:I RM:I CAS:O
*+ CAS_IN:I
XM13 SRN O2 VDD VDD sg13_lv_pmos w=110e-6 l=1e-6 ng=11 m=1
XM14 VGN CAS_IN SRN SRN sg13_lv_pmos w=120e-6 l=0.5e-6 ng=12 m=1
XM16 SRP O1 VDD VDD sg13_lv_pmos w=110e-6 l=1e-6 ng=11 m=1
XM17 VGP CAS_IN SRP SRP sg13_lv_pmos w=120e-6 l=0.5e-6 ng=12 m=1
XM19 ST O1 VDD VDD sg13_lv_pmos w=55e-6 l=1e-6 ng=6 m=1
XM20 ST O2 VDD VDD sg13_lv_pmos w=55e-6 l=1e-6 ng=6 m=1
XM21 STD CAS_IN ST ST sg13_lv_pmos w=120e-6 l=0.5e-6 ng=12 m=1
XM22 STD STD VSS VSS sg13_lv_nmos w=36e-6 l=4e-6 ng=4 m=1
XM23 VGP STD VSS VSS sg13_lv_nmos w=36e-6 l=4e-6 ng=4 m=1
XM24 VGN STD VSS VSS sg13_lv_nmos w=36e-6 l=4e-6 ng=4 m=1
XM29 VBT VBT VDD VDD sg13_lv_pmos w=150e-6 l=3e-6 ng=15 m=1
XM30 VBT VBN VSS VSS sg13_lv_nmos w=32e-6 l=2e-6 ng=4 m=1
XM31 TAIL VBT VDD VDD sg13_lv_pmos w=540e-6 l=3e-6 ng=54 m=1
XM32 DN AMP_P TAIL TAIL sg13_lv_pmos w=48e-6 l=0.5e-6 ng=6 m=1
XM33 DP AMP_N TAIL TAIL sg13_lv_pmos w=48e-6 l=0.5e-6 ng=6 m=1
XM28 DN VBT VDD VDD sg13_lv_pmos w=80e-6 l=3e-6 ng=8 m=1
XM27 DP VBT VDD VDD sg13_lv_pmos w=80e-6 l=3e-6 ng=8 m=1
XM34 DN CMC VSS VSS sg13_lv_nmos w=8e-6 l=1e-6 ng=4 m=1
XM35 DP CMC VSS VSS sg13_lv_nmos w=8e-6 l=1e-6 ng=4 m=1
XM34B DN CMD_IN VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
XM35B DP CMD_IN VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
XRDN1 DN DN1 VSS rppd w=0.5e-6 l=240e-6 m=1 b=0
XRDN2 DN1 CMD VSS rppd w=0.5e-6 l=240e-6 m=1 b=0
XRDP1 DP DP1 VSS rppd w=0.5e-6 l=240e-6 m=1 b=0
XRDP2 DP1 CMD VSS rppd w=0.5e-6 l=240e-6 m=1 b=0
XM36 OUTN VBP VDD VDD sg13_lv_pmos w=32e-6 l=2e-6 ng=8 m=1
XM37 OUTP VBP VDD VDD sg13_lv_pmos w=32e-6 l=2e-6 ng=8 m=1
XM38 OUTN DN VSS VSS sg13_lv_nmos w=32e-6 l=1e-6 ng=16 m=1
XM39 OUTP DP VSS VSS sg13_lv_nmos w=32e-6 l=1e-6 ng=16 m=1
XRZN1 DN ZN1 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XRZN2 ZN1 ZN VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XCCN ZN OUTN cap_cmim w=28e-6 l=28e-6 m=1
XRZP1 DP ZP1 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XRZP2 ZP1 ZP VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XCCP ZP OUTP cap_cmim w=28e-6 l=28e-6 m=1
XR2P1 OUTP RP1 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P2 RP1 RP2 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P3 RP2 RP3 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P4 RP3 RP4 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P5 RP4 RP5 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P6 RP5 RP6 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P7 RP6 RP7 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P8 RP7 RP8 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P9 RP8 RP9 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P10 RP9 RP10 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P11 RP10 RP11 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P12 RP11 RP12 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P13 RP12 RP13 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P14 RP13 RP14 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P15 RP14 RP15 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P16 RP15 RP16 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P17 RP16 RP17 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P18 RP17 RP18 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P19 RP18 RP19 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P20 RP19 RP20 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P21 RP20 RP21 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P22 RP21 RP22 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P23 RP22 RP23 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P24 RP23 RP24 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P25 RP24 RP25 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2P26 RP25 VGP VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XC2P OUTP VGP cap_cmim w=37.4e-6 l=37.4e-6 m=1
XR2N1 OUTN RN1 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N2 RN1 RN2 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N3 RN2 RN3 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N4 RN3 RN4 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N5 RN4 RN5 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N6 RN5 RN6 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N7 RN6 RN7 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N8 RN7 RN8 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N9 RN8 RN9 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N10 RN9 RN10 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N11 RN10 RN11 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N12 RN11 RN12 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N13 RN12 RN13 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N14 RN13 RN14 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N15 RN14 RN15 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N16 RN15 RN16 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N17 RN16 RN17 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N18 RN17 RN18 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N19 RN18 RN19 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N20 RN19 RN20 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N21 RN20 RN21 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N22 RN21 RN22 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N23 RN22 RN23 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N24 RN23 RN24 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N25 RN24 RN25 VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XR2N26 RN25 VGN VSS rppd w=2e-6 l=7.45e-6 m=1 b=0
XC2N OUTN VGN cap_cmim w=37.4e-6 l=37.4e-6 m=1
XMA1 ZD RM ATAIL VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
XMA2 Z ST ATAIL VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
XMA3 ZD ZD VDD VDD sg13_lv_pmos w=80e-6 l=1e-6 ng=8 m=1
XMA4 Z ZD VDD VDD sg13_lv_pmos w=80e-6 l=1e-6 ng=8 m=1
XMAT ATAIL VBN VSS VSS sg13_lv_nmos w=64e-6 l=2e-6 ng=8 m=1
XMF VDD Z CAS VSS sg13_lv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMFS CAS VBN VSS VSS sg13_lv_nmos w=32e-6 l=2e-6 ng=4 m=1
XCZ Z VSS cap_cmim w=30e-6 l=30e-6 m=1
.ends
