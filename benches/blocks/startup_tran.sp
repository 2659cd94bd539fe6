* maycurv_startup block bench: supply ramp into bias, start-up and a stand-in core loop
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_bias.spice
.include ../../build/xschem/maycurv_startup.spice
.param vos=2m gm=10u imax=2u

* SUPPLY AND POWER-DOWN
vdd vdd 0 pwl(0 0 10u {vdd})
vbias vdd vdd_bias 0
vstart vdd vdd_start 0
vpdi pdi 0 0
epdb pdb 0 vdd 0 1

xbias vdd_bias 0 vbp vbn vcp vcn pdi pdb vbpo maycurv_bias
xstart vdd_start 0 gp_start vbp vbn pdi pdb a vbpo coreok det maycurv_startup

* Opened by alter to show that the stand-in core holds its zero state without the core path.
rgp_join gp_start gp 1
rgp_hold gp_start vdd 1e12

* MIRROR BANK, BRANCHES A, B, C, C, OUT
xbank_a top_a gp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8 ad=4.64 as=5.8 pd=80.64 ps=100.8
xcasc_a a vcp top_a vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=40.64 ps=50.8
xbank_b top_b gp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8 ad=4.64 as=5.8 pd=80.64 ps=100.8
xcasc_b b vcp top_b vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=40.64 ps=50.8
xbank_c1 top_c1 gp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8 ad=4.64 as=5.8 pd=80.64 ps=100.8
xcasc_c1 c vcp top_c1 vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=40.64 ps=50.8
xbank_c2 top_c2 gp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8 ad=4.64 as=5.8 pd=80.64 ps=100.8
xcasc_c2 c vcp top_c2 vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=40.64 ps=50.8
xbank_out top_out gp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=8 nf=8 ad=4.64 as=5.8 pd=80.64 ps=100.8
xcasc_out vref vcp top_out vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=40.64 ps=50.8

* STAND-IN CORE
xq1 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40
r0 b e2 47k
xq2_1 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
r1a a ta 129.5k
r1b ta 0 240.5k
r2a b tb 129.5k
r2b tb 0 240.5k
r3 a c 75k
r4 b c 75k
xq3 0 0 c sky130_fd_pr__pnp_05v5_W3p40L3p40
rout vref 0 257k
cload vref 0 10p

* RELEASE PROBES, COPY AND REFERENCE OF THE CORE PATH
ehalf half 0 vdd 0 0.5
vprobe_copy probe_copy half 0
xprobe_copy probe_copy gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vprobe_ref half probe_ref 0
xprobe_ref probe_ref vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAND-IN OTA
* A transconductor with a limited output current stands in for the OTA, so the injection can
* overpower it. The offset vos holds it in the zero state below the separatrix.
bota 0 gp i = {imax} * tanh({gm} * (v(tb) - v(ta) + {vos}) / {imax})
rota gp vdd 100meg
dclamp_hi gp vdd dclamp
dclamp_lo 0 gp dclamp
.model dclamp d is=1e-9

.control
set num_threads=1
save vref gp a b ta tb vbn i(vprobe_copy) i(vprobe_ref) i(vbias) i(vstart) @m.xstart.xm16.msky130_fd_pr__nfet_01v8[id] det xstart.biasok
let run = 0
foreach mode enabled disabled
  if run > 0
    alter rgp_join = 1e12
    alter rgp_hold = 100k
  end
  tran 20n 40u
  let inject = @m.xstart.xm16.msky130_fd_pr__nfet_01v8[id]
  meas tran vref_final find v(vref) at=40u
  meas tran bias_ua avg i(vbias) from=35u to=40u
  meas tran startup_ua avg i(vstart) from=35u to=40u
  meas tran inject_ua avg inject from=35u to=40u
  meas tran inject_peak_ua max inject
  meas tran copy_ua avg i(vprobe_copy) from=35u to=40u
  meas tran ref_ua avg i(vprobe_ref) from=35u to=40u
  let release_pct = 100 * ref_ua / copy_ua
  let settle_error = abs(v(vref) / vref_final - 1)
  meas tran settle_us when settle_error=0.01 cross=last
  meas tran release_us when inject=50n fall=last
  echo "mode $mode"
  meas tran gp_final find v(gp) at=40u
  meas tran va_final find v(a) at=40u
  print vref_final gp_final va_final bias_ua*1e6 startup_ua*1e6 inject_ua*1e6 inject_peak_ua*1e6
  print settle_us*1e6 release_us*1e6 copy_ua*1e6 ref_ua*1e6 release_pct
  let run = run + 1
end
.endc
.end
