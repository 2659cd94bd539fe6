maycurv_core, maycurv_bank and maycurv_ladder, 40 mismatch seeds at tt with an ideal OTA and ideal bias
* The header comes from tools/corner_header.py tt build/sim/tt_mm.spice --mismatch.
.include ../../build/sim/tt_mm.spice
.include ../../build/xschem/maycurv_core.spice
.include ../../build/xschem/maycurv_bank.spice
.include ../../build/xschem/maycurv_ladder.spice
.include core_out_circuit.sp

* MISMATCH GROUPS
* Redefining the kit's mismatch coefficients switches one group off while the others keep their draws.
* The PMOS group holds the bank and its cascodes, and the pnp units and the tap switch keep their mismatch throughout.
.param mmres=1 mmfet=1
.param sw_mm_sky130_fd_pr__res_high_po={2.060e-2*mmres}
.param sw_mm_sky130_fd_pr__res_generic_po_head={6.300e-2*mmres}
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8={5.856e-3*mmfet}

.control
set num_threads=1

* SEEDS
* setseed followed by mc_source draws the same values as a run with .option seed=k.
set groups = ( all resistors_off mirrors_off )
foreach mode 1 2 3
  let resistors_on = ($mode ne 2)
  let mirrors_on = ($mode ne 3)
  alterparam mmres=$&resistors_on
  alterparam mmfet=$&mirrors_on
  set group = $groups[$mode]
  set values = ( )
  set ratios = ( )
  let seed = 1
  repeat 40
    setseed $&seed
    mc_source
    op
    let ratio = @m.xbank.xmout.msky130_fd_pr__pfet_01v8[id]/@m.xbank.xmb.msky130_fd_pr__pfet_01v8[id]
    echo "seed_$&seed $group vref = $&v(vref) out_over_b = $&ratio"
    set values = ( $values $&v(vref) )
    set ratios = ( $ratios $&ratio )
    let seed = seed + 1
  end
  compose sweep values $values
  compose mirror values $ratios
  let mean_v = mean(sweep)
  let sigma_pct = sqrt(mean((sweep - mean_v)^2)*40/39)/mean_v*100
  let ratio_sigma_pct = sqrt(mean((mirror - mean(mirror))^2)*40/39)/mean(mirror)*100
  echo "$group vref_mean = $&mean_v"
  echo "$group vref_sigma_pct = $&sigma_pct"
  echo "$group out_over_b_sigma_pct = $&ratio_sigma_pct"
end
.endc
.end
