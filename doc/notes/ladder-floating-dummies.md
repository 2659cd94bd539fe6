# Floating dummies in the extracted ladder

The first layout shorted each dummy strip from head to head and left it on a net of its own. LVS matched, because it drops shorted dummies, but the extracted netlist kept them, and the step bench then printed sign-off's note that "an operating point converged only by ngspice's transient fallback, so a node may float". The schematic run of the same bench gave no such note. A dummy's net had no DC path to anything.

Each dummy is now also tied to the upper head of its neighbour in the row, so it sits on a working net and still drops out of LVS. The fixed dummies hang on the first and last units of their rows, the ladder dummies on TAP0, TAP14, TAP15 and TAP31, where they add only the capacitance of one strip. The note did not return. The same run also added the latch-up taps, which touch no net of the bench.
