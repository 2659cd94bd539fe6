maycurv_ota open loop, tt
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_ota.spice
.include ota_open_common.sp
.end
