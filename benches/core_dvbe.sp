* maycurv_core emitter voltage difference at equal branch currents

* BRANCH CURRENTS
* The mirror bank's share at tt, 3.5 uA into each branch and twice that into Q3.
vdd vdd 0 dc {vdd}
ia vdd a dc 3.5u
ib vdd b dc 3.5u
ic vdd c dc 7u
xdut a b c ta tb 0 maycurv_core

.control
set num_threads=1
save v(a) v(b) v(c) v(xdut.e2)
op
let dvbe_mv = (v(a) - v(xdut.e2)) * 1e3
let vbe1_mv = v(a) * 1e3
let r0_drop_mv = (v(b) - v(xdut.e2)) * 1e3
echo "dvbe_mv = $&dvbe_mv"
echo "vbe1_mv = $&vbe1_mv"
echo "r0_drop_mv = $&r0_drop_mv"
.endc
.end
