* BIAS EMULATION
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp VBP VSS 1u
vcp VBP VCP 0.25
xbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn VDD VBN 1u
vcn VCN VBN 0.25

* SUPPLY AND POWER-DOWN
vdd VDD 0 {vdd} ac 0
vss VSS 0 0
vpdi PDI VSS 0
vpdb PDB VSS {vdd}

* INPUTS
* INM is held by a servo through a 1 GOhm, 1 F filter, so OUT sits at VDD - 1.0 V at DC
* while the AC response is open loop from well below 1 Hz.
vcm CM VSS {vcm}
vinp INP CM 0 ac 1
eservo ERR VSS OUT VDD 100
vtarget ERR ERRS -100
rservo ERRS SLOW 1G
cservo SLOW VSS 1
einm INM CM SLOW VSS 1

* DEVICE UNDER TEST
x1 VDD VSS INP INM OUT VBP VBN VCP VCN PDI PDB VDD maycurv_ota
cload OUT VSS 15p

.control
set num_threads=1
set wr_singlescale
foreach tc 0 27 100
  option temp=$tc
  op
  echo "temp_c = $tc"
  print v(out) v(vdd)-v(out) v(x1.x) v(x1.tail) v(x1.fp) v(x1.y) v(x1.sp) v(x1.px)
  let offset_uv = (v(inp)-v(inm))*1e6
  let idd_ua = -i(vdd)*1e6
  print offset_uv idd_ua
  let m1_ua = @m.x1.xm1.msky130_fd_pr__pfet_01v8[id]*1e6
  let m1_sat_mv = (abs(@m.x1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let m2_ua = @m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let m2_sat_mv = (abs(@m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  let m3_ua = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let m3_sat_mv = (abs(@m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  let m4_ua = @m.x1.xm4.msky130_fd_pr__nfet_01v8[id]*1e6
  let m4_sat_mv = (abs(@m.x1.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  let m5_ua = @m.x1.xm5.msky130_fd_pr__nfet_01v8[id]*1e6
  let m5_sat_mv = (abs(@m.x1.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  let m6_ua = @m.x1.xm6.msky130_fd_pr__nfet_01v8[id]*1e6
  let m6_sat_mv = (abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  let m7_ua = @m.x1.xm7.msky130_fd_pr__nfet_01v8[id]*1e6
  let m7_sat_mv = (abs(@m.x1.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm7.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  let m8_ua = @m.x1.xm8c.msky130_fd_pr__pfet_01v8[id]*1e6
  let m8_sat_mv = (abs(@m.x1.xm8c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm8c.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let m9_ua = @m.x1.xm9c.msky130_fd_pr__pfet_01v8[id]*1e6
  let m9_sat_mv = (abs(@m.x1.xm9c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm9c.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let m10_ua = @m.x1.xm10.msky130_fd_pr__pfet_01v8[id]*1e6
  let m10_sat_mv = (abs(@m.x1.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm10.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let m11_ua = @m.x1.xm11.msky130_fd_pr__pfet_01v8[id]*1e6
  let m11_sat_mv = (abs(@m.x1.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm11.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let m12_ua = @m.x1.xm12.msky130_fd_pr__pfet_01v8[id]*1e6
  let m12_sat_mv = (abs(@m.x1.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm12.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let m13_ua = @m.x1.xm13.msky130_fd_pr__nfet_01v8[id]*1e6
  let m13_sat_mv = (abs(@m.x1.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm13.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  print m1_ua m2_ua m3_ua m4_ua m5_ua m6_ua m7_ua m8_ua m9_ua m10_ua m11_ua m12_ua m13_ua
  print m1_sat_mv m2_sat_mv m3_sat_mv m4_sat_mv m5_sat_mv m6_sat_mv m7_sat_mv m8_sat_mv m9_sat_mv m10_sat_mv m11_sat_mv m12_sat_mv m13_sat_mv

  ac dec 20 0.1 100meg
  let gain = v(out)
  let gain_db = db(gain)
  let gain_deg = cph(gain)*180/pi
  meas ac dc_gain_db find gain_db at=1
  meas ac gbw_hz when gain_db=0
  meas ac phase_gbw find gain_deg at=gbw_hz
  let ota_pm_deg = 180 + phase_gbw
  print ota_pm_deg

  alter vinp acmag=0
  alter vdd acmag=1
  ac dec 10 100 1meg
  let ripple_db = db(v(out))
  let vsg_db = db(v(vdd)-v(out))
  meas ac vdd_to_out_db find ripple_db at=1k
  meas ac psr_vsg_1k_db find vsg_db at=1k
  meas ac psr_vsg_100k_db find vsg_db at=100k
  alter vinp acmag=1
  alter vdd acmag=0
end
.endc
