maycurv_ota open loop, slow
.include ../../build/sim/slow.spice
.include ../../build/xschem/maycurv_ota.spice
.include ota_open_common.sp
.end
