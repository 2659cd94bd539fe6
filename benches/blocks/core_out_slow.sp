maycurv_core, maycurv_bank and maycurv_ladder with an ideal OTA and ideal bias, slow corner
.include ../../build/sim/slow.spice
.include ../../build/xschem/maycurv_core.spice
.include ../../build/xschem/maycurv_bank.spice
.include ../../build/xschem/maycurv_ladder.spice
.include core_out_circuit.sp
* The control stays in each deck, because ngspice drops unquoted $ words in an included control block.
.control
set num_threads=1

* OPERATING POINT AT CODE 16
op
print v(vref) v(a) v(b) v(c) v(ta) v(tb) v(gp) v(vcp) v(pdi) v(pdb)
print i(via) i(vib) i(vic) i(vdd)
set vref16 = "$&v(vref)"
let deviation = (v(vref)/0.9 - 1)*100
let supply = -i(vdd)*1e6
echo "vref_code16 = $vref16"
echo "vref_dev_pct = $&deviation"
echo "idd_out_ua = $&supply"
let pins = (abs(i(vpd)) + abs(i(vt4)) + abs(i(vt3)) + abs(i(vt2)) + abs(i(vt1)) + abs(i(vt0)))*1e9
echo "pin_default_na = $&pins"

* SATURATION MARGINS
foreach name xma xmca xmb xmcb xmc1 xmcc1 xmc2 xmcc2 xmout xmcout
  let margin = abs(@m.xbank.{$name}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbank.{$name}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_$name = $&margin"
end

* GATE LOAD ON GP
let cgp = 0
foreach name xma_upper xma xmb_upper xmb xmc1_upper xmc1 xmc2_upper xmc2 xmout_upper xmout
  let cgp = cgp + abs(@m.xbank.{$name}.msky130_fd_pr__pfet_01v8[cgg])
end
let cgp_pf = cgp*1e12
echo "gp_gate_pf = $&cgp_pf"

* TEMPERATURE SWEEP
* A dc sweep of temp falls into the zero-current state of this bench, so each point is its own operating point.
set values = ( )
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  option temp=$celsius
  op
  set values = ( $values $&v(vref) )
  echo "vref_at_$celsius = $&v(vref) branch_ua = $&i(via)"
end
compose sweep values $values
let box = (vecmax(sweep) - vecmin(sweep))/(0.9*100)*1e6
let t = vector(21)*5
let slope = mean((t - 50)*(sweep - mean(sweep)))/mean((t - 50)*(t - 50))/0.9*1e6
echo "tc_box_ppm = $&box"
echo "slope_ppm = $&slope"
option temp=27

* CODE ENDS
alterparam code=0
reset
op
let ratio = (v(vref)/$vref16 - 1)*100
echo "code0_pct = $&ratio"
alterparam code=31
reset
op
let ratio = (v(vref)/$vref16 - 1)*100
echo "code31_pct = $&ratio"
foreach name xmout xmcout
  let margin = abs(@m.xbank.{$name}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbank.{$name}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "code31_margin_$name = $&margin"
end
.endc
.end
