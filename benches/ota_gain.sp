* maycurv_ota open-loop gain with ideal bias and the inputs at the tap voltage

* BIAS
* Diode devices on ideal currents, with the cascode gates 0.25 V inside their rails.
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp VBP 0 1u
vcp VBP VCP 0.25
xbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn VDD VBN 1u
vcn VCN VBN 0.25

* SUPPLY AND CONTROLS
vdd VDD 0 {vdd}
vpdi PDI 0 0
vpdb PDB 0 {vdd}
vboostb BOOSTB 0 {vdd}

* INPUTS
* The tap voltage of the core, 0.62 V at 0 C, 0.57 V at 27 C and 0.43 V at 100 C. A servo
* through 1 GOhm and 1 F holds OUT where the mirror gate rail sits in the whole circuit, 1.25 V
* below VDD at 0 C and 1.09 V below at 100 C. The gain is taken against the input difference,
* so what is left of the servo at low frequency drops out.
bcm CM 0 V = 0.57 - 1.92e-3 * (temper - 27)
vinp INP CM 0 ac 1
bservo ERRS 0 V = 100 * (v(OUT) - v(VDD) + 1.252 - 1.58e-3 * temper)
rservo ERRS SLOW 1G
cservo SLOW 0 1
einm INM CM SLOW 0 1

* DEVICE UNDER TEST
xdut VDD 0 INP INM OUT VBP VBN VCP VCN PDI PDB BOOSTB maycurv_ota
cload OUT 0 15p

.control
set num_threads=1
save v(out) v(inp) v(inm) v(cm)
op
let offset_uv = (v(inp) - v(inm)) * 1e6
let out_v = v(out)
echo "offset_uv = $&offset_uv"
echo "out_v = $&out_v"
ac dec 10 1m 100meg
let gain_db = db(v(out) / (v(inp) - v(inm)))
meas ac dc_gain_db find gain_db at=1m
meas ac gbw_hz when gain_db=0
echo "dc_gain_db = $&dc_gain_db"
let gbw_khz = gbw_hz / 1e3
echo "gbw_khz = $&gbw_khz"
.endc
.end
