maycurv loop gain at the OTA output
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* SUPPLY AND PINS
vdd VDD 0 {vdd}
vss VSS 0 0
vpd PDSRC 0 0
rpd PDSRC PD 1k
vtrim4 TRIM4SRC 0 {vdd}
rtrim4 TRIM4SRC TRIM4 1k
vtrim3 TRIM3SRC 0 0
rtrim3 TRIM3SRC TRIM3 1k
vtrim2 TRIM2SRC 0 0
rtrim2 TRIM2SRC TRIM2 1k
vtrim1 TRIM1SRC 0 0
rtrim1 TRIM1SRC TRIM1 1k
vtrim0 TRIM0SRC 0 0
rtrim0 TRIM0SRC TRIM0 1k
cvref VREF VSS 10p

* LOOP BREAK
* A series voltage source and a shunt current source at the break give the voltage and
* current loop gains, which combine into the exact loop gain with the DC loop closed.
vinj GPI GPO dc 0 ac 0
iinj VSS GPI dc 0 ac 0

xdut VDD VSS VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GPO GPI maycurv_inner

.control
set num_threads=1

* DEVICE PROBES
* The paths must match the instance names in the top netlist, or op prints an error. Stack A's
* mirror device is one instance in the bank's schematic and numbered devices in its extracted
* netlist; tools/branch_probe.py finds them in this run's netlist.
shell python3 $ROOT/tools/branch_probe.py cells.spice xdut.xbank branch_probe.cir
source branch_probe.cir
set bias_probe = "@m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[id]"
set start_probe = "@m.xdut.xstart.xm16.msky130_fd_pr__pfet_01v8[id]"

op
let ibranch_ua = abs($branch_current)*1e6
let ibias_ua = abs($bias_probe)*1e6
let istart_ua = abs($start_probe)*1e6
echo "ibranch_ua = $&ibranch_ua"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
* The op plot is left behind by the AC runs, so its verdict is kept in a variable.
let healthy = (ibranch_ua ge 2) and (ibranch_ua le 6) and (ibias_ua ge 0.5) and (ibias_ua le 3) and (istart_ua le 0.05)
if healthy eq 0
  set wrong_state
end

alter vinj acmag=1
ac dec 20 1m 100meg
let tv = -v(gpo)/v(gpi)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1m 100meg
alter iinj acmag=0
let ti = i(vinj)/(1 - i(vinj))
let loop = ({ac1.tv}*ti - 1)/({ac1.tv} + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
wrdata loop_ac.txt loop_db loop_deg

let ugf_hz = -1
let pm_deg = -999
meas ac dc_gain_db find loop_db at=1m
meas ac dc_phase_deg find loop_deg at=1m
meas ac ugf_hz when loop_db=0 fall=1
if ugf_hz > 0
  meas ac phase_deg find loop_deg at=ugf_hz
  let pm_deg = 180 + phase_deg
end
let ugf_khz = ugf_hz/1e3

* FAIL THE ZERO-CURRENT STATE AND POSITIVE FEEDBACK
if $?wrong_state
  echo "loop: zero-current or wrong operating point"
  let pm_deg = -999
end
if abs(dc_phase_deg) > 90
  let pm_deg = -999
end
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
