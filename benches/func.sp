* maycurv power-down, wake and supply current
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* SUPPLY AND PINS
* PD is held high through the ramp, released at 30 us and asserted again at 90 us.
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0 90u 0 90.01u {vdd})
rpd pd_source pd 1k
vtrim4 trim4_source 0 pwl(0 0 10u {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
cload vref 0 10p
xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 maycurv

.control
set num_threads=1
* BRANCH-CURRENT PROBE
* Stack A's mirror device is one instance in the bank's schematic and numbered devices in its
* extracted netlist; tools/branch_probe.py finds them in this run's netlist.
shell python3 $ROOT/tools/branch_probe.py cells.spice xdut.xinner.xbank branch_probe.cir
source branch_probe.cir
save v(vref) i(vdd) $branch_saves
tran 20n 100u 0 50n

* POWER-DOWN CURRENT
meas tran ipd_avg avg i(vdd) from=25u to=30u
let ipd_ua = -ipd_avg*1e6
* The row is a lone maximum, so a supply current of the wrong sign must not pass it.
if ipd_ua lt 0
  echo "power-down: supply current flows back into VDD"
  let ipd_ua = 1000
end
echo "ipd_ua = $&ipd_ua"

* WAKE
let awake = (time gt 30u) and (time lt 89.9u)
meas tran vwake find v(vref) at=89.9u
let outside = abs(v(vref) - vwake) gt 0.01*vwake
let wake_us = vecmax(outside*awake*time)*1e6 - 30
let branch = $branch_current
meas tran ibranch find branch at=89.9u
let ibranch_ua = abs(ibranch)*1e6
echo "ibranch_ua = $&ibranch_ua"
if ibranch_ua lt 2
  echo "wake failed: no branch current"
  let wake_us = 999
end
echo "wake_us = $&wake_us"

* SUPPLY CURRENT AND SETTLED VALUE
meas tran iq_avg avg i(vdd) from=80u to=89.9u
let iq_ua = -iq_avg*1e6
if iq_ua lt 0
  echo "supply current flows back into VDD"
  let iq_ua = 1000
end
echo "iq_ua = $&iq_ua"
let vref_dev_pct = (vwake/0.9 - 1)*100
echo "vref_dev_pct = $&vref_dev_pct"

* POWER-DOWN AGAIN
meas tran voff find v(vref) at=100u
let vref_off_mv = voff*1e3
echo "vref_off_mv = $&vref_off_mv"
.endc
.end
