* maycurv_bias block bench: bias current and gate voltages, start-up on a supply ramp, power-down
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_bias.spice
.include ../../build/xschem/maycurv_startup.spice

* SUPPLY AND POWER-DOWN
vdd vdd 0 pwl(0 0 10u {vdd})
vbias vdd vdd_bias 0
vstart vdd vdd_start 0
vpdi pdi_src 0 pwl(0 0 40u 0 40.1u {vdd})
rpdi pdi_src pdi 1k
epdb pdb_src 0 vdd pdi 1
rpdb pdb_src pdb 1k

xbias vdd_bias 0 vbp vbn vcp vcn pdi pdb vbpo maycurv_bias
xstart vdd_start 0 gp vbp vbn pdi pdb a vbpo coreok det maycurv_startup

* BANK STAND-IN ON GP
xbank gp gp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8 ad=2.32 as=2.32 pd=20 ps=20
xbank_sink gp vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNIT LOADS, DRAINS AT HALF SUPPLY
ehalf half 0 vdd 0 0.5
vsource_unit unit_p half 0
xunit_p unit_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink_unit half unit_n 0
xunit_n unit_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODED UNITS, HEADROOM CHECK
vcasc_p casc_p half 0
xmain_p mid_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_p casc_p vcp mid_p vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcasc_n half casc_n 0
xmain_n mid_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_n casc_n vcn mid_n 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save vbp vbn vcp vcn vdd mid_p mid_n i(vbias) i(vstart) i(vsource_unit) i(vsink_unit) i(vcasc_p) i(vcasc_n) xstart.biasok xstart.inject

* SUPPLY RAMP, THEN POWER-DOWN
tran 20n 50u
let vcp_drop_v = v(vbp)-v(vcp)
let vcn_rise_v = v(vcn)-v(vbn)
let main_p_vsd_v = v(vdd)-v(mid_p)
let pd_vbp_v = v(vdd)-v(vbp)
meas tran unit_final avg i(vsink_unit) from=33u to=38u
let unit_target = 0.9 * unit_final
meas tran bias_up_us when i(vsink_unit)=unit_target rise=1
let bias_up_us = bias_up_us * 1e6
meas tran source_ua avg i(vsource_unit) from=33u to=38u
meas tran sink_ua avg i(vsink_unit) from=33u to=38u
meas tran bias_ua avg i(vbias) from=33u to=38u
meas tran startup_ua avg i(vstart) from=33u to=38u
meas tran casc_p_ua avg i(vcasc_p) from=33u to=38u
meas tran casc_n_ua avg i(vcasc_n) from=33u to=38u
meas tran vbp_v find v(vbp) at=38u
meas tran vbn_v find v(vbn) at=38u
meas tran vcp_drop find vcp_drop_v at=38u
meas tran vcn_rise find vcn_rise_v at=38u
meas tran main_p_vsd find main_p_vsd_v at=38u
meas tran main_n_vds find v(mid_n) at=38u
meas tran pd_bias_na avg i(vbias) from=45u to=49u
meas tran pd_start_na avg i(vstart) from=45u to=49u
meas tran pd_vbp find pd_vbp_v at=49u
meas tran pd_vbn find v(vbn) at=49u
print source_ua*1e6 sink_ua*1e6 bias_ua*1e6 startup_ua*1e6 casc_p_ua*1e6 casc_n_ua*1e6
print vbp_v vbn_v vcp_drop vcn_rise main_p_vsd main_n_vds bias_up_us
print pd_bias_na*1e9 pd_start_na*1e9 pd_vbp pd_vbn

* TEMPERATURE ENDS, FROM THE STARTED STATE
foreach temperature 0 100
  set temp = $temperature
  tran 20n 30u
  let vcp_drop_v = v(vbp)-v(vcp)
  let vcn_rise_v = v(vcn)-v(vbn)
  meas tran sink_ua avg i(vsink_unit) from=25u to=29u
  meas tran source_ua avg i(vsource_unit) from=25u to=29u
  meas tran bias_ua avg i(vbias) from=25u to=29u
  meas tran startup_ua avg i(vstart) from=25u to=29u
  meas tran vcp_drop find vcp_drop_v at=29u
  meas tran vcn_rise find vcn_rise_v at=29u
  echo "temperature $temperature"
  print sink_ua*1e6 source_ua*1e6 bias_ua*1e6 startup_ua*1e6 vcp_drop vcn_rise
end
.endc
.end
