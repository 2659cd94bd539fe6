v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GP dir=inout}
T {GP} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBP dir=inout}
T {VBP} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=inout}
T {VBN} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=PDI dir=inout}
T {PDI} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=PDB dir=inout}
T {PDB} -55 114 0 0 0.15 0.15 {}
L 4 -60 140 -60 220 {}
L 4 60 140 60 220 {}
L 4 -60 220 60 220 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=A dir=inout}
T {A} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VBPO dir=inout}
T {VBPO} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=COREOK dir=inout}
T {COREOK} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=DET dir=inout}
T {DET} -55 194 0 0 0.15 0.15 {}
T {@symname} -40 225 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
