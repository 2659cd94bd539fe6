v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=INP dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=INM dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VBP dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VBN dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VCP dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=VCN dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=PDI dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=PDB dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=BOOSTB dir=inout}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
T {VDD} -10 -110 0 0 0.15 0.15 {}
T {VSS} -10 95 0 0 0.15 0.15 {}
T {INP} -52 -87 0 0 0.15 0.15 {}
T {INM} -52 -67 0 0 0.15 0.15 {}
T {OUT} 25 -7 0 0 0.15 0.15 {}
T {VBP} -52 -27 0 0 0.15 0.15 {}
T {VBN} -52 -7 0 0 0.15 0.15 {}
T {VCP} -52 13 0 0 0.15 0.15 {}
T {VCN} -52 33 0 0 0.15 0.15 {}
T {PDI} -52 73 0 0 0.15 0.15 {}
T {PDB} -52 93 0 0 0.15 0.15 {}
T {BOOSTB} 10 53 0 0 0.15 0.15 {}
