v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=OUTP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=OUTN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=VBP dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=CMC dir=out}
T {VDD} 5 -117 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {OUTP} -95 -87 0 0 0.2 0.2 {}
T {OUTN} -95 -47 0 0 0.2 0.2 {}
T {VCM} -95 -7 0 0 0.2 0.2 {}
T {VBN} -95 33 0 0 0.2 0.2 {}
T {VBP} -95 73 0 0 0.2 0.2 {}
T {CMC} 95 -87 0 1 0.2 0.2 {}
