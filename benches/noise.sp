* maycurv output noise at code 16
.include ../spice/maycurv.spice
.include ../build/trimdec/maycurv_trimdec.spice

* KLU SOLVER OFF
* This ngspice is built with KLU as its default solver and stops a noise analysis under it
* ("Noise simulation is not (yet) supported with 'option KLU'"), so Sparse 1.3 is chosen.
.options sparse

* SUPPLY AND PINS
* The AC value only names the input of the noise analysis; the figures are output noise.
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
set filetype=ascii

* OPERATING POINT
op
let ibranch_ua = abs($branch_current)*1e6
let ibias_ua = abs(@m.xdut.xinner.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
let istart_ua = abs(@m.xdut.xinner.xstart.xm16.msky130_fd_pr__pfet_01v8[id])*1e6
echo "ibranch_ua = $&ibranch_ua"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
let healthy = (ibranch_ua ge 2) and (ibranch_ua le 6) and (ibias_ua ge 0.5) and (ibias_ua le 3) and (istart_ua le 0.05)
if healthy eq 0
  set wrong_state
end

* 10 HZ TO 1 MHZ
* One summary point keeps every device's integrated share in the second plot (noise2), which
* the post script groups by block. Twenty points a decade from 10 Hz put 1 kHz and 100 kHz
* at exact indices.
noise v(vref) vdd dec 20 10 1meg 1
write noise_parts.txt all
* The output density, for the datasheet's plot.
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2

* 0.1 TO 10 HZ
noise v(vref) vdd dec 20 0.1 10 1

* FIGURES
* Peak to peak is taken as 6.6 times the rms.
let density_10_nv = noise1.onoise_spectrum[0]*1e9
let density_1k_nv = noise1.onoise_spectrum[40]*1e9
let density_100k_nv = noise1.onoise_spectrum[80]*1e9
let frequency_1k = noise1.frequency[40]
let frequency_100k = noise1.frequency[80]
if (abs(frequency_1k - 1e3) gt 1) or (abs(frequency_100k - 1e5) gt 100)
  echo "noise: frequency grid is off"
  set wrong_state
end
let noise_rms_uv = noise2.onoise_total*1e6
let noise_pp_low_uv = 6.6*noise4.onoise_total*1e6

* FAIL THE ZERO-CURRENT STATE
if $?wrong_state
  echo "noise: zero-current or wrong operating point"
  let noise_rms_uv = 1e6
  let noise_pp_low_uv = 1e6
  let density_10_nv = 1e6
  let density_1k_nv = 1e6
  let density_100k_nv = 1e6
end
echo "density_10_nv = $&density_10_nv"
echo "density_1k_nv = $&density_1k_nv"
echo "density_100k_nv = $&density_100k_nv"
echo "noise_rms_uv = $&noise_rms_uv"
echo "noise_pp_low_uv = $&noise_pp_low_uv"
.endc
.end
