* maycurv_bank stack currents against stack A at the circuit's drain voltages

* BIAS
* Drains and VCP at the whole circuit's values at tt, 27 C and code 16. GP is servoed so that
* stack A carries 3.75 uA, so the stacks keep the circuit's current at every corner.
vdd vdd 0 dc {vdd}
vpdb pdb 0 dc {vdd}
vvcp vcp 0 dc 0.1995
va a 0 dc 0.6339
vb b 0 dc 0.6339
vc c 0 dc 0.6637
vvref vref 0 dc 0.9
vsense sense 0 dc 0.6339
bgp gp 0 v = {vdd} - 1.2095 + 1e8 * (i(va) - 3.75e-6)
xdut vdd 0 gp vcp pdb a b c vref sense maycurv_bank

.control
set num_threads=1
save v(gp) i(va) i(vb) i(vc) i(vvref) i(vsense)
op
let ia_ua = i(va) * 1e6
let out_a = i(vvref) / i(va)
let b_a = i(vb) / i(va)
let c_a = i(vc) / (2 * i(va))
* The start-up's sense copy is four fingers against a stack's twenty, with no cascode.
let sense_a = 5 * i(vsense) / i(va)
let worst = max(abs(out_a - 1), max(abs(b_a - 1), abs(c_a - 1)))
let ratio_error_pct = worst * 100
let gp_v = v(gp)
echo "ia_ua = $&ia_ua"
echo "gp_v = $&gp_v"
echo "out_a = $&out_a"
echo "b_a = $&b_a"
echo "c_a = $&c_a"
echo "sense_a = $&sense_a"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
