
* SUPPLY AND PINS
vdd VDD 0 {vdd}
vss VSS 0 0
vpd PDSRC 0 pulse(0 0 0 1n 1n 1 2)
rpd PDSRC PD 1k
vtrim4 TRIM4SRC 0 pulse(0 {vdd} 0 1n 1n 1 2)
rtrim4 TRIM4SRC TRIM4 1k
vtrim3 TRIM3SRC 0 pulse(0 0 0 1n 1n 1 2)
rtrim3 TRIM3SRC TRIM3 1k
vtrim2 TRIM2SRC 0 pulse(0 0 0 1n 1n 1 2)
rtrim2 TRIM2SRC TRIM2 1k
vtrim1 TRIM1SRC 0 pulse(0 0 0 1n 1n 1 2)
rtrim1 TRIM1SRC TRIM1 1k
vtrim0 TRIM0SRC 0 pulse(0 0 0 1n 1n 1 2)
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
set branch_probe = "@m.xdut.xma.msky130_fd_pr__pfet_01v8[id]"
set bias_probe = "@m.xdut.xbp.msky130_fd_pr__pfet_01v8[id]"
set start_probe = "@m.xdut.xst.msky130_fd_pr__nfet_01v8[id]"

foreach tc 0 27 100
  option temp=$tc
  echo "temp_c = $tc"
  op
  print v(gpi) v(gpo) v(xdut.a) v(xdut.b) v(xdut.ta) v(xdut.tb) v(vref) v(xdut.xota.x)
  let ibranch_ua = abs($branch_probe)*1e6
  let ibias_ua = abs($bias_probe)*1e6
  let istart_ua = abs($start_probe)*1e6
  echo "ibranch_ua = $&ibranch_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "istart_ua = $&istart_ua"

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
  if ibranch_ua < 1
    let pm_deg = -999
  end
  if abs(dc_phase_deg) > 90
    let pm_deg = -999
  end
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "dc_gain_db = $&dc_gain_db"

  * SUPPLY REJECTION
  alter vdd acmag=1
  ac dec 10 100 1meg
  alter vdd acmag=0
  let psrr_db = -db(v(vref))
  meas ac psrr_1k_db find psrr_db at=1k
  meas ac psrr_100k_db find psrr_db at=100k
  echo "psrr_1k_db = $&psrr_1k_db"
  echo "psrr_100k_db = $&psrr_100k_db"
  destroy all
end
.endc
