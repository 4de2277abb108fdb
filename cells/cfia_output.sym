v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 100 140 120 140 {}
L 4 -120 -180 -100 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=O1 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=O2 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VCM dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VBP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=CMC dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=OUTP dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTN dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=VGP dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=VGN dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=AMP_P dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=AMP_N dir=in}
B 5 117.5 17.5 122.5 22.5 {name=CMD dir=out}
B 5 117.5 57.5 122.5 62.5 {name=CMD_IN dir=in}
B 5 -122.5 -182.5 -117.5 -177.5 {name=RM dir=in}
B 5 117.5 97.5 122.5 102.5 {name=CAS dir=out}
B 5 117.5 137.5 122.5 142.5 {name=CAS_IN dir=in}
T {VDD} 5 -177 0 0 0.2 0.2 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
T {O1} -95 -147 0 0 0.2 0.2 {}
T {O2} -95 -107 0 0 0.2 0.2 {}
T {VCM} -95 -67 0 0 0.2 0.2 {}
T {VBN} -95 -27 0 0 0.2 0.2 {}
T {VBP} -95 13 0 0 0.2 0.2 {}
T {CMC} -95 53 0 0 0.2 0.2 {}
T {AMP_P} -95 93 0 0 0.2 0.2 {}
T {AMP_N} -95 133 0 0 0.2 0.2 {}
T {OUTP} 95 -147 0 1 0.2 0.2 {}
T {OUTN} 95 -107 0 1 0.2 0.2 {}
T {VGP} 95 -67 0 1 0.2 0.2 {}
T {VGN} 95 -27 0 1 0.2 0.2 {}
T {CMD} 95 13 0 1 0.2 0.2 {}
T {CMD_IN} 95 53 0 1 0.2 0.2 {}
T {RM} -95 -187 0 0 0.2 0.2 {}
T {CAS} 95 93 0 1 0.2 0.2 {}
T {CAS_IN} 95 133 0 1 0.2 0.2 {}
