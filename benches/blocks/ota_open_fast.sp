maycurv_ota open loop, fast
.include ../../build/sim/fast.spice
.include ../../build/xschem/maycurv_ota.spice
.include ota_open_common.sp
.end
