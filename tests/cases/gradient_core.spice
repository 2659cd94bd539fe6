* small core in the form of Magic's extraction
.subckt maycurv_core A B C TA TB VSS
X0 A net_5_0_99_5 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X1 TA net_5_0_99_5 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X2 A net_5_0_0_5 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X3 net_5_0_0_5 TA VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X4 e2 net_200_0_50_0 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X5 net_200_0_50_0 B VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X6 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X7 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X9 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
.subckt maycurv_out VDD VSS
X0 VDD VSS VSS sky130_fd_pr__res_high_po_2p85 l=18.2
.ends
