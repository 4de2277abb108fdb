v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -240 {}
L 4 0 -260 0 -240 {}
L 4 0 240 0 260 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 180 -100 180 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=OUTP dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=OUTN dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VCM dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=DEMOD dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=LO_I dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=LO_IB dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=LO_Q dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=LO_QB dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=IOUTP dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IOUTN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=QOUTP dir=out}
B 5 117.5 57.5 122.5 62.5 {name=QOUTN dir=out}
T {VDD} 5 -237 0 0 0.2 0.2 {}
T {VSS} 5 220 0 0 0.2 0.2 {}
T {OUTP} -95 -187 0 0 0.2 0.2 {}
T {OUTN} -95 -147 0 0 0.2 0.2 {}
T {VCM} -95 -107 0 0 0.2 0.2 {}
T {VBN} -95 -67 0 0 0.2 0.2 {}
T {VBP} -95 -27 0 0 0.2 0.2 {}
T {DEMOD} -95 13 0 0 0.2 0.2 {}
T {LO_I} -95 53 0 0 0.2 0.2 {}
T {LO_IB} -95 93 0 0 0.2 0.2 {}
T {LO_Q} -95 133 0 0 0.2 0.2 {}
T {LO_QB} -95 173 0 0 0.2 0.2 {}
T {IOUTP} 95 -67 0 1 0.2 0.2 {}
T {IOUTN} 95 -27 0 1 0.2 0.2 {}
T {QOUTP} 95 13 0 1 0.2 0.2 {}
T {QOUTN} 95 53 0 1 0.2 0.2 {}
T {@symname} -40 265 0 0 0.2 0.2 {}
T {@name} -40 -280 0 0 0.2 0.2 {}
