Bank and cascode headroom of the whole circuit at slow, 1.62 V, 0 C, code 31
* Run from benches/blocks; the header is tools/corner_header.py slow build/sim/slow.spice.
.include ../../build/sim/slow.spice
.include ../../build/xschem/maycurv_core.spice
.include ../../build/xschem/maycurv_ota.spice
.include ../../build/xschem/maycurv_bias.spice
.include ../../build/xschem/maycurv_startup.spice
.include ../../build/xschem/maycurv_bank.spice
.include ../../build/xschem/maycurv_ladder.spice
.include ../../spice/maycurv.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/trimdec/maycurv_trimdec.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 {vdd}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 {vdd}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 {vdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {vdd}
rtrim0 trim0_source trim0 1k
cload vref 0 10p
xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 maycurv

.control
set num_threads=1
op
let branch_ua = abs(@m.xdut.xinner.xbank.xma.msky130_fd_pr__pfet_01v8[id])*1e6
let bias_ua = abs(@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
let start_ua = abs(@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_ua = $&branch_ua bias_ua = $&bias_ua start_ua = $&start_ua"
let gp = v(xdut.gp)
let vcp = v(xdut.xinner.vcp)
let vbp = v(xdut.xinner.vbp)
echo "vref = $&v(vref) gp = $&gp vcp = $&vcp vbp = $&vbp"

* SATURATION MARGINS, VDS OVER VDSAT
foreach name xbank.xma xbank.xmca xbank.xmb xbank.xmcb xbank.xmc1 xbank.xmcc1 xbank.xmc2 xbank.xmcc2 xbank.xmout xbank.xmcout xota.xm10 xota.xm11 xota.xm8c xota.xm9c xota.xm12
  let margin = abs(@m.xdut.xinner.{$name}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xinner.{$name}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin $name = $&margin"
end
foreach name xota.xm13
  let margin = abs(@m.xdut.xinner.{$name}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xinner.{$name}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin $name = $&margin"
end
.endc
.end
