maycurv_ladder resistance from VREF to VSS at codes 0, 16 and 31
.include ../../build/sim/tt.spice
.include ../../build/xschem/maycurv_ladder.spice

* VREF held at its working level, one select high at a time
vdd vdd 0 dc 1.8
vref vref 0 dc 0.9
vpd pd 0 dc 0
xdut vdd 0 vref pd pdi pdb t4 t3 t2 t1 t0
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 maycurv_ladder
vs0 s0 0 dc 0
vs16 s16 0 dc 0
vs31 s31 0 dc 0
vlow low 0 dc 0
rt4 t4 low 1
rt3 t3 low 1
rt2 t2 low 1
rt1 t1 low 1
rt0 t0 low 1
rs1 s1 low 1
rs2 s2 low 1
rs3 s3 low 1
rs4 s4 low 1
rs5 s5 low 1
rs6 s6 low 1
rs7 s7 low 1
rs8 s8 low 1
rs9 s9 low 1
rs10 s10 low 1
rs11 s11 low 1
rs12 s12 low 1
rs13 s13 low 1
rs14 s14 low 1
rs15 s15 low 1
rs17 s17 low 1
rs18 s18 low 1
rs19 s19 low 1
rs20 s20 low 1
rs21 s21 low 1
rs22 s22 low 1
rs23 s23 low 1
rs24 s24 low 1
rs25 s25 low 1
rs26 s26 low 1
rs27 s27 low 1
rs28 s28 low 1
rs29 s29 low 1
rs30 s30 low 1

.control
set num_threads=1
set numdgt=9
foreach code 0 16 31
  alter vs{$code} dc=1.8
  op
  let r_code{$code}_kohm = -0.9/i(vref)/1000
  print r_code{$code}_kohm
  alter vs{$code} dc=0
end
.endc
.end
