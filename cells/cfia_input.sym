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
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=O1 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=O2 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=RM dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=G1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=G2 dir=in}
T {VDD} 5 -117 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {INP} -95 -67 0 0 0.2 0.2 {}
T {INN} -95 -27 0 0 0.2 0.2 {}
T {VBN} -95 13 0 0 0.2 0.2 {}
T {O1} 95 -67 0 1 0.2 0.2 {}
T {O2} 95 -27 0 1 0.2 0.2 {}
T {RM} 95 13 0 1 0.2 0.2 {}
T {G1} -95 53 0 0 0.2 0.2 {}
T {G2} -95 93 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
