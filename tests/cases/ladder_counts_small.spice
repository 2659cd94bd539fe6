* three units VREF to TAP0 with a shorted dummy on an inner node, two steps, a dummy on a tap
.subckt small VREF TAP0 TAP1 TAP2 VSS
XR1 VREF n1 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
XR2 n1 n2 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
XR3 n2 TAP0 VSS sky130_fd_pr__res_high_po_2p85 l=24.56
XR4 n1 n1 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
XR5 TAP0 TAP1 VSS sky130_fd_pr__res_high_po_5p73 l=10.76
XR6 TAP2 TAP1 VSS sky130_fd_pr__res_high_po_5p73 l=10.8
XR7 TAP2 TAP2 VSS sky130_fd_pr__res_high_po_5p73 l=10.8
.ends
