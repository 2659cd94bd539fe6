maycurv_ota input offset in a unity-feedback servo, tt with mismatch
.include ../../build/sim/tt_mm.spice
.include ../../build/xschem/maycurv_ota.spice
* The mismatch header is written by tools/corner_header.py with --mismatch into
* build/sim/tt_mm.spice. Each draw is a separate run with its own seed line.
.option seed=1

* BIAS EMULATION
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp VBP VSS 1u
vcp VBP VCP 0.25
xbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn VDD VBN 1u
vcn VCN VBN 0.25

* SUPPLY AND POWER-DOWN
vdd VDD 0 {vdd}
vss VSS 0 0
vpdi PDI VSS 0
vpdb PDB VSS {vdd}

* SERVO
* INM follows OUT one to one around a level shift, so OUT sits near VDD - 1.0 V and
* the loop holds INP - INM at the input offset.
vcm INP VSS 0.45
vlevel OUTREF VDD -1.0
einm INM INP OUT OUTREF 1

x1 VDD VSS INP INM OUT VBP VBN VCP VCN PDI PDB VDD maycurv_ota

.control
set num_threads=1
op
let offset_uv = (v(inp)-v(inm))*1e6
echo "offset_uv = $&offset_uv"
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
print v(out) v(x1.tail) v(x1.fp) v(x1.sp) v(x1.y) v(x1.x) v(x1.px)

* DEVICE PROBES
let gm2 = @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm3 = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm4 = @m.x1.xm4.msky130_fd_pr__nfet_01v8[gm]
let gm5 = @m.x1.xm5.msky130_fd_pr__nfet_01v8[gm]
let gm8 = @m.x1.xm8a.msky130_fd_pr__pfet_01v8[gm]
let gm9 = @m.x1.xm9a.msky130_fd_pr__pfet_01v8[gm]
let vth2 = @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vth]
let vth3 = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
let vth4 = @m.x1.xm4.msky130_fd_pr__nfet_01v8[vth]
let vth5 = @m.x1.xm5.msky130_fd_pr__nfet_01v8[vth]
let vth8 = (@m.x1.xm8a.msky130_fd_pr__pfet_01v8[vth] + @m.x1.xm8b.msky130_fd_pr__pfet_01v8[vth] + @m.x1.xm8c.msky130_fd_pr__pfet_01v8[vth])/3
let vth9 = (@m.x1.xm9a.msky130_fd_pr__pfet_01v8[vth] + @m.x1.xm9b.msky130_fd_pr__pfet_01v8[vth] + @m.x1.xm9c.msky130_fd_pr__pfet_01v8[vth])/3
let id2 = @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let id4 = @m.x1.xm4.msky130_fd_pr__nfet_01v8[id]
let id8 = @m.x1.xm8a.msky130_fd_pr__pfet_01v8[id]
echo "probe = $&gm2 $&gm3 $&gm4 $&gm5 $&gm8 $&gm9 $&vth2 $&vth3 $&vth4 $&vth5 $&vth8 $&vth9 $&id2 $&id4 $&id8"
.endc
.end
