# Wiring slips in the first ladder layout

Three slips of the layout script were found before the first passing run. Each was fixed in the script.

- **Taps on the wrong heads.** A step is left at one head and the next step entered at the head on the same side. The first script joined the leaving head to the next step's opposite head, so every tap bar spanned the whole row. The picture showed it before any check ran.
- **Integer division in Tcl.** The heads of a ring-less device were computed as `-$width / 2`. With the width given as `1`, Tcl divided integers and put the pads of the 1 um inverter NMOS 0.5 um off, so its gate floated and its source and drain met on PD. LVS reported PD with two extra NMOS sources and drains. Every such expression now divides by `2.0`.
- **Last device of a stack.** The metal1 from the last device of each pull stack to its ring was drawn on the side already used by the link to the device before, so VDD or VSS landed on an inner node of every stack. LVS reported three extra PMOS sources on VDD and five extra NMOS sources on VSS. The last device now reaches the ring from its free end.
