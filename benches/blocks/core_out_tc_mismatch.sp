maycurv_core, maycurv_bank and maycurv_ladder, end-point slope of 20 mismatch seeds at tt by mismatch group, ideal OTA and ideal bias
* The header comes from tools/corner_header.py tt build/sim/tt_mm.spice --mismatch, and the
* netlists from tools/split_netlist.py (make split).
.include ../../build/sim/tt_mm.spice
.include ../../build/sim/split/maycurv_core.spice
.include ../../build/sim/split/maycurv_bank.spice
.include ../../build/sim/split/maycurv_ladder.spice
.include core_out_circuit.sp

* MISMATCH GROUPS
* The kit scales each draw by 1/sqrt(mult), so a mult of 1e12 turns a group off and leaves its values.
.param mm_pnp=1 mm_tap=1 mm_res=1 mm_mos=1

.control
set num_threads=1

* SEEDS
* Each temperature is its own operating point, because a dc sweep of temp falls into the
* zero-current state of this bench. A seed that still falls there is counted and left out.
* Every group draws the same numbers for a seed, so the group slopes add up to the whole.
set groups = ( all pnp tap_resistors other_resistors mosfets )
foreach mode 1 2 3 4 5
  let off = 1e12
  let pnp_mult = (($mode eq 1) or ($mode eq 2)) ? 1 : off
  let tap_mult = (($mode eq 1) or ($mode eq 3)) ? 1 : off
  let res_mult = (($mode eq 1) or ($mode eq 4)) ? 1 : off
  let mos_mult = (($mode eq 1) or ($mode eq 5)) ? 1 : off
  alterparam mm_pnp=$&pnp_mult
  alterparam mm_tap=$&tap_mult
  alterparam mm_res=$&res_mult
  alterparam mm_mos=$&mos_mult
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
