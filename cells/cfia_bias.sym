v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 -100 30 100 30 {}
L 4 -100 -30 -100 30 {}
L 4 100 -30 100 30 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VDD dir=inout}
L 7 -120 -10 -100 -10 {}
T {VDD} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VSS dir=inout}
L 7 -120 10 -100 10 {}
T {VSS} -95 4 0 0 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VBN dir=out}
L 7 120 -10 100 -10 {}
T {VBN} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=VBP dir=out}
L 7 120 10 100 10 {}
T {VBP} 95 4 0 1 0.15 0.15 {}
T {@symname} -40 35 0 0 0.2 0.2 {}
T {@name} -40 -50 0 0 0.2 0.2 {}
