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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=GP dir=inout}
T {GP} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VCP dir=inout}
T {VCP} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=PDB dir=inout}
T {PDB} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=A dir=inout}
T {A} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=B dir=inout}
T {B} -55 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=C dir=inout}
T {C} -55 135 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=VREF dir=inout}
T {VREF} -55 155 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=SENSE dir=inout}
T {SENSE} -55 175 0 0 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
