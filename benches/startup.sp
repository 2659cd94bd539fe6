* maycurv start-up from a supply ramp
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* SUPPLY RAMP AND PINS
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_source 0 0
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
save v(vdd) v(vref) $branch_saves @m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id]
tran 20n 80u 0 50n
wrdata startup_tran.txt v(vdd) v(vref)

* SETTLING
let last = length(time) - 1
let vfinal = v(vref)[last]
let outside = abs(v(vref) - vfinal) gt 0.01*vfinal
let settle_us = vecmax(outside*time)*1e6

* FINAL STATE
* A seed stuck at zero current, or with the injection still on, settles early at a wrong
* level, so the settling time only counts when the final state is the working one.
let branch = abs($branch_current)
let ibranch_ua = branch[last]*1e6
let ibias_ua = abs(@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id][last])*1e6
let istart_ua = abs(@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id][last])*1e6
let vfinal_dev_pct = (vfinal/0.9 - 1)*100
echo "vfinal_v = $&vfinal"
echo "ibranch_ua = $&ibranch_ua"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"

* RELEASE OF THE CORE DETECTOR
* The injection has stopped when its current last falls through 0.5 uA, against 1 to 2.5 uA
* while it is on. The branch current at that moment, against the final one, is the release
* point of the detector. A start-up without injection prints -1.
let inject = abs(@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id])
let release_pct = -1
if vecmax(inject) gt 0.5e-6
  meas tran release_s when inject=0.5e-6 fall=last
  meas tran branch_release find branch at=release_s
  let release_pct = 100*branch_release/branch[last]
end
echo "release_pct = $&release_pct"
let healthy = (abs(vfinal_dev_pct) le 4.5) and (ibranch_ua ge 2) and (ibranch_ua le 6) and (ibias_ua ge 0.5) and (ibias_ua le 3) and (abs(istart_ua) le 0.05)
if healthy eq 0
  echo "start-up failed: final state is not the working one"
  let settle_us = 999
end
echo "settle_us = $&settle_us"
.endc
.end
