* cells for the slope split tests
.subckt maycurv_core A B C TA TB VSS
X0 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 A net_1_2 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
.ends
.subckt maycurv_ota VDD VSS INP INM
XM2 X1 INP S VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=240 nf=24 ad=1 as=1 pd=1 ps=1
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM9 X2 INM S VDD sky130_fd_pr__pfet_01v8 L=1 W=1
+ mult=1 m=1
.ends
.subckt maycurv_bank VDD GP
XMOUT_UPPER a GP VDD VDD sky130_fd_pr__pfet_01v8 L=12 W=78 mult=1 m=1
XMB b GP VDD VDD sky130_fd_pr__pfet_01v8 L=12 W=78 mult=1 m=1
xlocal a b helper_cell
.ends
.subckt maycurv_ladder VREF VSS
XRFIX_1 VREF t VSS sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1 m=1
.ends
