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
save v(vref) v(vdd) @m.xdut.xinner.xout.xma.msky130_fd_pr__pfet_01v8[id]
let vref_code = vector(32)
let ibranch_low = 0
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
  if abs(@m.xdut.xinner.xout.xma.msky130_fd_pr__pfet_01v8[id]) lt 2u
    let ibranch_low = ibranch_low + 1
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
if ibranch_low gt 0
  echo "zero-current state at $&ibranch_low codes"
  let step_min_pct = -1
  let step_max_pct = 100
end
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "vref_c0_pct = $&vref_c0_pct"
echo "vref_c31_pct = $&vref_c31_pct"
.endc
.end
