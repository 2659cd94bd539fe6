* maycurv pin defaults with PD and TRIM driven through 1 GOhm
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* SUPPLIES
vopen vdd_open 0 pwl(0 0 10u {vdd})
vrun vdd_run 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* EVERY PIN OPEN
* 1 GOhm to mid-rail stands for an open pin with board leakage, the worst level for the
* input stages behind it.
rpd_open mid pd_open 1g
rtrim4_open mid trim4_open 1g
rtrim3_open mid trim3_open 1g
rtrim2_open mid trim2_open 1g
rtrim1_open mid trim1_open 1g
rtrim0_open mid trim0_open 1g
cload_open vref_open 0 10p
xopen vdd_open 0 vref_open pd_open trim4_open trim3_open trim2_open trim1_open trim0_open maycurv

* PD DRIVEN LOW, TRIM OPEN
vpd pd_source 0 0
rpd_run pd_source pd_run 1k
rtrim4_run mid trim4_run 1g
rtrim3_run mid trim3_run 1g
rtrim2_run mid trim2_run 1g
rtrim1_run mid trim1_run 1g
rtrim0_run mid trim0_run 1g
cload_run vref_run 0 10p
xrun vdd_run 0 vref_run pd_run trim4_run trim3_run trim2_run trim1_run trim0_run maycurv

.control
set num_threads=1
save i(vopen) v(vdd_open) v(vref_open) v(vref_run) v(pd_open) v(trim4_run) v(trim3_run) v(trim2_run) v(trim1_run) v(trim0_run)
tran 50n 60u 0 100n

* OPEN PINS IN POWER-DOWN
meas tran ipd_avg avg i(vopen) from=50u to=60u
let ipd_open_ua = -ipd_avg*1e6
if ipd_open_ua lt 0
  echo "open pins: supply current flows back into VDD"
  let ipd_open_ua = 1000
end
* Parameters are not expanded inside the control block, so the supply is read back.
meas tran supply find v(vdd_open) at=60u
meas tran pd_level find v(pd_open) at=60u
let pd_open_pct = pd_level/supply*100
meas tran voff find v(vref_open) at=60u
let vref_off_open_mv = voff*1e3
echo "ipd_open_ua = $&ipd_open_ua"
echo "pd_open_pct = $&pd_open_pct"
echo "vref_off_open_mv = $&vref_off_open_mv"

* CODE OF OPEN TRIM PINS
* Each pin must sit within 10% of a rail; a pin in between counts as a wrong code.
let open_code = 0
let floating = 0
let weight = 16
foreach pin trim4_run trim3_run trim2_run trim1_run trim0_run
  meas tran level find v($pin) at=60u
  let share = level/supply
  if share gt 0.9
    let open_code = open_code + weight
  end
  if (share ge 0.1) and (share le 0.9)
    echo "open pins: $pin floats at $&level V"
    let floating = floating + 1
  end
  let weight = weight/2
end
if floating gt 0
  let open_code = -1
end
meas tran von find v(vref_run) at=60u
let vref_open_dev_pct = (von/0.9 - 1)*100
echo "open_code = $&open_code"
echo "vref_open_dev_pct = $&vref_open_dev_pct"
.endc
.end
