maycurv core with ideal mirrors, curvature sweep and offset sensitivity
.include ../../build/sim/tt.spice

* UNIT RESISTOR MODEL
* res_high_po_2p85 L=18.2 is 115.1 ohm of head without TC and 2101.1 ohm of body at 30 C.
.param unit=2216.2 headfrac={115.1/2216.2} stephead=58.77
.model rbody R tc1=0.514e-3 tc2=0.122e-5 tnom=30
.subckt polyres a b value=1k head=headfrac
Rhead a m {value*head}
Rbody m b rbody r={value*(1 - head)}
.ends

.param rzero=30k rone={120*unit} ratio13=5 kq3=2 tapfrac=0.897 vos=0
.param rout=257k rladder={rout*(1.003**16 - 1)} rswitch=31.5
.param rthree={rone/ratio13}

* PNP ARRAY
* Twelve units a group, repeated instead of m.
.subckt pnp12 e
X1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X9 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X11 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends

* CORE
XQ1 A pnp12
XQ2_1 E2 pnp12
XQ2_2 E2 pnp12
XQ2_3 E2 pnp12
XQ2_4 E2 pnp12
XQ2_5 E2 pnp12
XQ2_6 E2 pnp12
XQ2_7 E2 pnp12
XQ2_8 E2 pnp12
XQ3 C pnp12
XR0 B E2 polyres value={rzero}
XR1a A TA polyres value={rone*(1 - tapfrac)}
XR1b TA 0 polyres value={rone*tapfrac}
XR2a B TB polyres value={rone*(1 - tapfrac)}
XR2b TB 0 polyres value={rone*tapfrac}
XR3 A C polyres value={rthree}
XR4 B C polyres value={rthree}

* IDEAL MIRRORS AND AMPLIFIER
* The 3.5 V offset keeps the solver away from the zero-current state, and the gain of 1e5 leaves
* about 2 uV between the taps. A gain of 1e6 fails to converge with the taps at 0.9 of VBE.
* The floor stops the solver from landing on negative currents after a large step of a resistor.
Bctl ctl 0 V=max(0.5, 3.5 + 1e5*(V(TA) + vos - V(TB)))
BA 0 A I=1e-6*V(ctl)
BB 0 B I=1e-6*V(ctl)
BC 0 C I=kq3*1e-6*V(ctl)
BO 0 VREF I=1e-6*V(ctl)

* OUTPUT RESISTOR AT CODE 16
XRfix VREF LAD polyres value={rout}
XRlad LAD SW polyres value={rladder} head={16*stephead/rladder}
Rsw SW 0 {rswitch}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.nodeset v(ctl)=3.5 v(A)=0.62 v(B)=0.62 v(E2)=0.57 v(C)=0.65 v(TA)=0.54 v(TB)=0.54

.control
set num_threads=1

* CURVATURE SWEEP
* For each R1/R3, R0 is moved by the secant method until the fitted slope is +1 ppm/C.
echo "kq3 ratio13 rzero rfix_for_0.9V ibranch27_uA slope_ppm box_ppm"
foreach k 2
  foreach q 4 4.5 5 5.25 5.5 6 7
    alterparam kq3=$k
    alterparam ratio13=$q
    set rlo = 28e3
    set rhi = 33e3
    alterparam rzero=$rlo
    reset
    dc temp 0 100 5
    let t = vector(21)*5
    let sl = mean((t - 50)*(v(vref) - mean(v(vref))))/mean((t - 50)*(t - 50))/mean(v(vref))*1e6
    set slo = "$&sl"
    repeat 8
      alterparam rzero=$rhi
      reset
      dc temp 0 100 5
      let t = vector(21)*5
      let sl = mean((t - 50)*(v(vref) - mean(v(vref))))/mean((t - 50)*(t - 50))/mean(v(vref))*1e6
      let rnew = $rhi - (sl - 1)*($rhi - $rlo)/(sl - $slo)
      set rlo = $rhi
      set slo = "$&sl"
      set rhi = "$&rnew"
    end
    alterparam rzero=$rlo
    reset
    dc temp 0 100 5
    let t = vector(21)*5
    let sl = mean((t - 50)*(v(vref) - mean(v(vref))))/mean((t - 50)*(t - 50))/mean(v(vref))*1e6
    let v27 = v(vref)[5]*0.4 + v(vref)[6]*0.6
    let box = (vecmax(v(vref)) - vecmin(v(vref)))/0.9/100*1e6
    let routnew = 257e3*0.9/v27
    let i27 = v(ctl)[5]*0.4 + v(ctl)[6]*0.6
    echo "$k $q $rlo $&routnew $&i27 $&sl $&box"
  end
end

* CHOSEN UNIT COUNTS
* R0 12 units, R1 14 + 122 units, R3 27 units, Q3 at twice the branch current, R_OUT for 0.900 V.
alterparam kq3=2
alterparam rout=234500
alterparam rzero=26594.4
alterparam rone=301403.2
alterparam tapfrac=0.897059
alterparam ratio13=5.037037
reset
dc temp 0 100 5
let t = vector(21)*5
let sl = mean((t - 50)*(v(vref) - mean(v(vref))))/mean((t - 50)*(t - 50))/mean(v(vref))*1e6
let box = (vecmax(v(vref)) - vecmin(v(vref)))/mean(v(vref))/100*1e6
let v27 = v(vref)[5]*0.4 + v(vref)[6]*0.6
let i27 = v(ctl)[5]*0.4 + v(ctl)[6]*0.6
echo "chosen_vref27 = $&v27"
echo "chosen_branch_ua = $&i27"
echo "chosen_slope_ppm = $&sl"
echo "chosen_box_ppm = $&box"

* OFFSET SENSITIVITY
op
set vref0 = "$&v(vref)"
alterparam vos=1m
reset
op
let shift = (v(vref) - $vref0)*1e3
let shiftpct = shift/$vref0/10
echo "offset_1mV_vref_shift_mV = $&shift"
echo "offset_1mV_vref_shift_pct = $&shiftpct"
.endc
.end
