* maycurv trim code sweep
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
cload vref 0 10p
xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 maycurv

.control
set num_threads=1
option temp=27
save v(vref) v(vdd) @m.xdut.xinner.xout.xma.msky130_fd_pr__pfet_01v8[id] @m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id]
let vref_code = vector(32)
let unhealthy = 0
let ibranch_ua = 0
let ibias_ua = 0
let istart_ua = 0
let code = 0
let supply = 0
op
let supply = v(vdd)
destroy all

* ONE OPERATING POINT A CODE
while code < 32
  let level4 = floor(code/16)*supply
  let level3 = (floor(code/8) - 2*floor(code/16))*supply
  let level2 = (floor(code/4) - 2*floor(code/8))*supply
  let level1 = (floor(code/2) - 2*floor(code/4))*supply
  let level0 = (code - 2*floor(code/2))*supply
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let vref_code[code] = v(vref)
  let branch = abs(@m.xdut.xinner.xout.xma.msky130_fd_pr__pfet_01v8[id])*1e6
  let bias = abs(@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
  let start = abs(@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id])*1e6
  if (branch lt 2) or (branch gt 6) or (bias lt 0.5) or (bias gt 3) or (start gt 0.05)
    let unhealthy = unhealthy + 1
  end
  if code eq 16
    let ibranch_ua = branch
    let ibias_ua = bias
    let istart_ua = start
  end
  destroy all
  let code = code + 1
end

* STEPS AND ENDS
let steps = (vref_code[1,31]/vref_code[0,30] - 1)*100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let vref_c0_pct = (vref_code[0]/vref_code[16] - 1)*100
let vref_c31_pct = (vref_code[31]/vref_code[16] - 1)*100
if unhealthy gt 0
  echo "currents out of the working range at $&unhealthy codes"
  let step_min_pct = -1
  let step_max_pct = 100
  let vref_c0_pct = 0
  let vref_c31_pct = 0
end
echo "ibranch_ua = $&ibranch_ua"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "vref_c0_pct = $&vref_c0_pct"
echo "vref_c31_pct = $&vref_c31_pct"
.endc
.end
