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
L 4 -60 860 60 860 {}
L 4 -60 -20 -60 860 {}
L 4 60 -20 60 860 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VREF dir=inout}
T {VREF} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=PD dir=inout}
T {PD} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=PDI dir=inout}
T {PDI} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=PDB dir=inout}
T {PDB} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=TRIM4 dir=inout}
T {TRIM4} -55 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=TRIM3 dir=inout}
T {TRIM3} -55 135 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=TRIM2 dir=inout}
T {TRIM2} -55 155 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=TRIM1 dir=inout}
T {TRIM1} -55 175 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=TRIM0 dir=inout}
T {TRIM0} -55 195 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=SEL0 dir=inout}
T {SEL0} -55 215 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=SEL1 dir=inout}
T {SEL1} -55 235 0 0 0.15 0.15 {}
B 5 -62.5 257.5 -57.5 262.5 {name=SEL2 dir=inout}
T {SEL2} -55 255 0 0 0.15 0.15 {}
B 5 -62.5 277.5 -57.5 282.5 {name=SEL3 dir=inout}
T {SEL3} -55 275 0 0 0.15 0.15 {}
B 5 -62.5 297.5 -57.5 302.5 {name=SEL4 dir=inout}
T {SEL4} -55 295 0 0 0.15 0.15 {}
B 5 -62.5 317.5 -57.5 322.5 {name=SEL5 dir=inout}
T {SEL5} -55 315 0 0 0.15 0.15 {}
B 5 -62.5 337.5 -57.5 342.5 {name=SEL6 dir=inout}
T {SEL6} -55 335 0 0 0.15 0.15 {}
B 5 -62.5 357.5 -57.5 362.5 {name=SEL7 dir=inout}
T {SEL7} -55 355 0 0 0.15 0.15 {}
B 5 -62.5 377.5 -57.5 382.5 {name=SEL8 dir=inout}
T {SEL8} -55 375 0 0 0.15 0.15 {}
B 5 -62.5 397.5 -57.5 402.5 {name=SEL9 dir=inout}
T {SEL9} -55 395 0 0 0.15 0.15 {}
B 5 -62.5 417.5 -57.5 422.5 {name=SEL10 dir=inout}
T {SEL10} -55 415 0 0 0.15 0.15 {}
B 5 -62.5 437.5 -57.5 442.5 {name=SEL11 dir=inout}
T {SEL11} -55 435 0 0 0.15 0.15 {}
B 5 -62.5 457.5 -57.5 462.5 {name=SEL12 dir=inout}
T {SEL12} -55 455 0 0 0.15 0.15 {}
B 5 -62.5 477.5 -57.5 482.5 {name=SEL13 dir=inout}
T {SEL13} -55 475 0 0 0.15 0.15 {}
B 5 -62.5 497.5 -57.5 502.5 {name=SEL14 dir=inout}
T {SEL14} -55 495 0 0 0.15 0.15 {}
B 5 -62.5 517.5 -57.5 522.5 {name=SEL15 dir=inout}
T {SEL15} -55 515 0 0 0.15 0.15 {}
B 5 -62.5 537.5 -57.5 542.5 {name=SEL16 dir=inout}
T {SEL16} -55 535 0 0 0.15 0.15 {}
B 5 -62.5 557.5 -57.5 562.5 {name=SEL17 dir=inout}
T {SEL17} -55 555 0 0 0.15 0.15 {}
B 5 -62.5 577.5 -57.5 582.5 {name=SEL18 dir=inout}
T {SEL18} -55 575 0 0 0.15 0.15 {}
B 5 -62.5 597.5 -57.5 602.5 {name=SEL19 dir=inout}
T {SEL19} -55 595 0 0 0.15 0.15 {}
B 5 -62.5 617.5 -57.5 622.5 {name=SEL20 dir=inout}
T {SEL20} -55 615 0 0 0.15 0.15 {}
B 5 -62.5 637.5 -57.5 642.5 {name=SEL21 dir=inout}
T {SEL21} -55 635 0 0 0.15 0.15 {}
B 5 -62.5 657.5 -57.5 662.5 {name=SEL22 dir=inout}
T {SEL22} -55 655 0 0 0.15 0.15 {}
B 5 -62.5 677.5 -57.5 682.5 {name=SEL23 dir=inout}
T {SEL23} -55 675 0 0 0.15 0.15 {}
B 5 -62.5 697.5 -57.5 702.5 {name=SEL24 dir=inout}
T {SEL24} -55 695 0 0 0.15 0.15 {}
B 5 -62.5 717.5 -57.5 722.5 {name=SEL25 dir=inout}
T {SEL25} -55 715 0 0 0.15 0.15 {}
B 5 -62.5 737.5 -57.5 742.5 {name=SEL26 dir=inout}
T {SEL26} -55 735 0 0 0.15 0.15 {}
B 5 -62.5 757.5 -57.5 762.5 {name=SEL27 dir=inout}
T {SEL27} -55 755 0 0 0.15 0.15 {}
B 5 -62.5 777.5 -57.5 782.5 {name=SEL28 dir=inout}
T {SEL28} -55 775 0 0 0.15 0.15 {}
B 5 -62.5 797.5 -57.5 802.5 {name=SEL29 dir=inout}
T {SEL29} -55 795 0 0 0.15 0.15 {}
B 5 -62.5 817.5 -57.5 822.5 {name=SEL30 dir=inout}
T {SEL30} -55 815 0 0 0.15 0.15 {}
B 5 -62.5 837.5 -57.5 842.5 {name=SEL31 dir=inout}
T {SEL31} -55 835 0 0 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
