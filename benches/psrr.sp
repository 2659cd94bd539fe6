* maycurv supply rejection
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* SUPPLY WITH RIPPLE AND PINS
vdd vdd 0 dc {vdd} ac 1
vpd pd_source 0 0
rpd pd_source pd 1k
vtrim4 trim4_source 0 {vdd}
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
save v(vref) $branch_saves @m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id]
op
let ibranch_ua = abs($branch_current)*1e6
let ibias_ua = abs(@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
let istart_ua = abs(@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id])*1e6
echo "ibranch_ua = $&ibranch_ua"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
ac dec 20 10 10meg
let supply_gain = abs(v(vref))
wrdata psrr_ac.txt supply_gain
.endc
.end
