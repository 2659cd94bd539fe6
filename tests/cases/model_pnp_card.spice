* Small pnp card in the layout of the kit's bjt models, for the card reader
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
+
.param  dkispp5x = 1.0 
+ dknfpp5x = 1.002
+ dkisepp5x = 0.5
+ mm_bf = {0.45*sw_mm_bf*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qunit c b e c unit_model
.model unit_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25 subs = 1
+ bf = '12.0*sw_nw_rs_mult*(1+mm_bf)'
+ ise = '2.0e-015*dkisepp5x*(1-mm_bf)'
+ is = '1.0e-017 / sw_func_rdp*(1+mm_is)'
+ nf = '1.000*dknfpp5x'
+ ikf = 0.0005 ne = 1.5
+ var = 5.0
* xti = 9.9 in a comment is not read
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.5
+ eg = 1.12 tnf1 = 1e-006
+ tikf1 = -0.002 tnf2 = -2.0e-008
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
