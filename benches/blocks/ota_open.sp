maycurv_ota open loop, tt
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_ota.spice
* tap voltage of the core at this corner and 27 C
.param vcm=0.57
.include ota_open_common.sp
.end
