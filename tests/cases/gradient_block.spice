* a drawn block for the gradient bench tests
.subckt maycurv_bank VDD VSS GP A B
X0 mid_a GP src_a VDD sky130_fd_pr__pfet_01v8 w=7.8 l=12.2
X1 src_a GP mid_a VDD sky130_fd_pr__pfet_01v8 w=7.8 l=12.2
X2 mid_b GP src_b VDD sky130_fd_pr__pfet_01v8 w=7.8 l=12.2
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=12.2
X4 VDD net_1_5_2_5 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X5 net_1_5_2_5 src_a VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X6 VDD src_b VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X7 A mid_a VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
