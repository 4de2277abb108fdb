v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VDD dir=inout}
L 7 -120 -120 -100 -120 {}
T {VDD} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VSS dir=inout}
L 7 -120 -100 -100 -100 {}
T {VSS} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP_PAD dir=inout}
L 7 -120 -80 -100 -80 {}
T {INP_PAD} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INN_PAD dir=inout}
L 7 -120 -60 -100 -60 {}
T {INN_PAD} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TONE_P dir=inout}
L 7 -120 -40 -100 -40 {}
T {TONE_P} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TONE_N dir=inout}
L 7 -120 -20 -100 -20 {}
T {TONE_N} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=inout}
L 7 -120 0 -100 0 {}
T {VCM} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TEST dir=in}
L 7 -120 20 -100 20 {}
T {TEST} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PAD_REQ dir=in}
L 7 -120 40 -100 40 {}
T {PAD_REQ} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TONE_REQ dir=in}
L 7 -120 60 -100 60 {}
T {TONE_REQ} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SHORT_REQ dir=in}
L 7 -120 80 -100 80 {}
T {SHORT_REQ} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=INP dir=inout}
L 7 -120 100 -100 100 {}
T {INP} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=INN dir=inout}
L 7 -120 120 -100 120 {}
T {INN} -95 114 0 0 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -160 0 0 0.2 0.2 {}
