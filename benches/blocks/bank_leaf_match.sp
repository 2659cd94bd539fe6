Mirror bank leaf against the bank part of maycurv_out, tt, 27 C
* Run from benches/blocks with the header of tools/corner_header.py (tt by default).
* GP, VCP and the drains are held at the whole circuit's operating point at tt, 27 C and code 16.
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_out.spice
.include ../../build/xschem/maycurv_bank.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* FORCED NODES
vdd vdd 0 1.8
vgp gp 0 0.5905
vvcp vcp 0 0.1995
vpd pd 0 0
vsel16 sel16 0 1.8

* LEAF
vleaf_a a_leaf 0 0.6339
vleaf_b b_leaf 0 0.6339
vleaf_c c_leaf 0 0.6637
vleaf_vref vref_leaf 0 0.9
xleaf vdd 0 gp vcp pdb_leaf a_leaf b_leaf c_leaf vref_leaf maycurv_bank
vleaf_pdb pdb_leaf 0 1.8

* BANK INSIDE MAYCURV_OUT
vout_a a_out 0 0.6339
vout_b b_out 0 0.6339
vout_c c_out 0 0.6637
vout_vref vref_out 0 0.9
xout vdd 0 gp vcp a_out b_out c_out vref_out pd pdi pdb trim4 trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ maycurv_out
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0
vsel31 sel31 0 0

.control
set num_threads=1
option temp=27
op
foreach name xma xmb xmc1 xmc2 xmout xmca xmcb xmcc1 xmcc2 xmcout xmclamp_gp xmclamp_vcp
  let leaf = abs(@m.xleaf.{$name}.msky130_fd_pr__pfet_01v8[id])*1e6
  let old = abs(@m.xout.{$name}.msky130_fd_pr__pfet_01v8[id])*1e6
  let diff_pct = (leaf/old - 1)*100
  echo "$name leaf_ua = $&leaf out_ua = $&old diff_pct = $&diff_pct"
end
let leaf_src_a = v(xleaf.src_a)
let out_src_a = v(xout.src_a)
echo "src_a leaf = $&leaf_src_a out = $&out_src_a"
let port_a = i(vleaf_a)*1e6
let port_c = i(vleaf_c)*1e6
let port_vref = i(vleaf_vref)*1e6
echo "leaf port currents: a_ua = $&port_a c_ua = $&port_c vref_ua = $&port_vref"
.endc
.end
