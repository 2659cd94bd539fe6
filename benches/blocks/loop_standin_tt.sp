maycurv loop gain on the stand-in circuit, tt
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_ota.spice
.include loop_standin.sp
.include loop_standin_common.sp
.end
