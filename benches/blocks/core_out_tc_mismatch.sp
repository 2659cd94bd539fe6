maycurv_core and maycurv_out, end-point slope of 20 mismatch seeds at tt with an ideal OTA and ideal bias
* The header comes from tools/corner_header.py tt build/sim/tt_mm.spice --mismatch.
.include ../../build/sim/tt_mm.spice
.include core_out_circuit.sp

* MISMATCH GROUPS
* Redefining the kit's coefficient of the pnp IS switches that draw on or off while the others keep theirs.
.param mmis=1 mmrest=1
.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is={1.662e-02*mmis}
.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf={5.537e-02*mmrest}
.param sw_mm_sky130_fd_pr__res_high_po={2.060e-2*mmrest}
.param sw_mm_sky130_fd_pr__res_generic_po_head={6.300e-2*mmrest}
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8={5.856e-3*mmrest}
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8={3.356e-03*mmrest}
.param sw_mm_tox_lv={3.443e-03*sw_tox_lv_nom*mmrest}

.control
set num_threads=1

* SEEDS
* Each temperature is its own operating point, because a dc sweep of temp falls into the
* zero-current state of this bench. A seed that still falls there is counted and left out.
set groups = ( all pnp_is_only pnp_is_off )
foreach mode 1 2 3
  let is_on = ($mode ne 3)
  let rest_on = ($mode ne 2)
  alterparam mmis=$&is_on
  alterparam mmrest=$&rest_on
  set group = $groups[$mode]
  set slopes = ( )
  let lost = 0
  let seed = 1
  repeat 20
    setseed $&seed
    mc_source
    option temp=0
    op
    set v0 = "$&v(vref)"
    option temp=100
    op
    set v100 = "$&v(vref)"
    option temp=27
    op
    let slope = ($v100 - $v0)/v(vref)/100*1e6
    echo "seed_$&seed $group slope_ppm = $&slope"
    let fallen = ($v0 lt 0.5) or ($v100 lt 0.5) or (v(vref) lt 0.5)
    if fallen
      let lost = lost + 1
    else
      let shifted = slope + 1000
      set slopes = ( $slopes $&shifted )
    end
    let seed = seed + 1
  end
  * compose reads a minus sign between values as a subtraction, so the list holds slope + 1000.
  compose spread values $slopes
  let spread = spread - 1000
  let sigma = sqrt(mean((spread - mean(spread))^2)*length(spread)/(length(spread) - 1))
  let average = mean(spread)
  echo "$group slope_mean_ppm = $&average"
  echo "$group slope_sigma_ppm = $&sigma"
  echo "$group seeds_lost = $&lost"
end
.endc
.end
