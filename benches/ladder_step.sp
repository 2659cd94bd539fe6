maycurv_ladder trim step about mid-code with a fixed current into VREF

* SUPPLY, PINS AND LOAD
* The branch current at code 16 (0.9 V over R_OUT) is forced into VREF, and one select is high.
vdd vdd 0 dc {vdd}
iref 0 vref dc 3.75u
vpd pd 0 dc 0
vtrim4 trim4 0 dc {vdd}
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
xdut vdd 0 vref pd pdi pdb trim4 trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 maycurv_ladder
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc 0
vsel2 sel2 0 dc 0
vsel3 sel3 0 dc 0
vsel4 sel4 0 dc 0
vsel5 sel5 0 dc 0
vsel6 sel6 0 dc 0
vsel7 sel7 0 dc 0
vsel8 sel8 0 dc 0
vsel9 sel9 0 dc 0
vsel10 sel10 0 dc 0
vsel11 sel11 0 dc 0
vsel12 sel12 0 dc 0
vsel13 sel13 0 dc 0
vsel14 sel14 0 dc 0
vsel15 sel15 0 dc 0
vsel16 sel16 0 dc 0
vsel17 sel17 0 dc 0
vsel18 sel18 0 dc 0
vsel19 sel19 0 dc 0
vsel20 sel20 0 dc 0
vsel21 sel21 0 dc 0
vsel22 sel22 0 dc 0
vsel23 sel23 0 dc 0
vsel24 sel24 0 dc 0
vsel25 sel25 0 dc 0
vsel26 sel26 0 dc 0
vsel27 sel27 0 dc 0
vsel28 sel28 0 dc 0
vsel29 sel29 0 dc 0
vsel30 sel30 0 dc 0
vsel31 sel31 0 dc 0

.control
set num_threads=1
save v(vref) v(vdd)

* Control vectors belong to the plot of their run, so the levels are kept as variables, in uV.
op
let supply = v(vdd)
set high = "$&supply"
foreach code 15 16 17
  alter vsel{$code} dc=$high
  op
  let level = v(vref)*1e6
  set vref_uv{$code} = "$&level"
  alter vsel{$code} dc=0
end
let vref_code16 = $vref_uv16*1e-6
let step_down_pct = ($vref_uv16/$vref_uv15 - 1)*100
let step_up_pct = ($vref_uv17/$vref_uv16 - 1)*100
echo "vref_code16 = $&vref_code16"
echo "step_down_pct = $&step_down_pct"
echo "step_up_pct = $&step_up_pct"
.endc
.end
