* three units A to TA, two strings of two units B to TB, one dummy, three pnp and a pnp dummy
.subckt small A B TA TB VSS
XR1 A n1 VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR2 n1 n2 VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR3 n2 TA VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR4 B s1 VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR5 s1 TB VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR6 TB s2 VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR7 s2 B VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XR8 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 L=18.2
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
