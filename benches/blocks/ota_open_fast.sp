maycurv_ota open loop, fast
.include ../../build/sim/fast.spice
.include ../../build/xschem/maycurv_ota.spice
* tap voltage of the core at this corner and 100 C
.param vcm=0.43
.include ota_open_common.sp
.end
