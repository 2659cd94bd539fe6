maycurv_ota open loop, slow
.include ../../build/sim/slow.spice
.include ../../build/xschem/maycurv_ota.spice
* tap voltage of the core at this corner and 0 C
.param vcm=0.62
.include ota_open_common.sp
.end
