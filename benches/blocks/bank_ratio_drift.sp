Bank ratio drift: threshold error of one stack against a reference stack, 0 to 100 C
* Run from benches/blocks with the header of tools/corner_header.py (tt by default).
.include ../../build/sim/tt.spice

* BRANCH CURRENT
* The loop sets the branch current to VREF over R_OUT, so the reference current is 0.9 V over
* 124 core units (3.5 uA at 27 C), which follows the strips' own temperature coefficient.
.param units_out=124 vgap=0.9
vset set 0 {vgap}
vsense set rout 0
xrout rout 0 0 sky130_fd_pr__res_high_po_2p85 l={units_out*18.2} mult=1
vdd vdd 0 1.8
.param dvth=1m  $ the ratio error below is per this 1 mV

* CANDIDATE STACKS
* Each subcircuit is one bank stack from VDD to its drain: degeneration strips of the core's unit, then the devices.
* The copy sees its gate moved by dvth (a threshold error) and its drain held at the reference's, and the
* ratio error is read per mV. The reference is a diode fed with the branch current.
* today: two 78/12.2 in series. review: one 150/12.2 over 12 units. singleN: one 156/12.2 over N units
* (the bank as drawn has N = 10). pairN: two 78/12.2 over N units. wide12: one 200/9.5 over 12 units.
.subckt today d g vdd
xm1 m1 g vdd vdd sky130_fd_pr__pfet_01v8 l=12.2 w=78 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
xm2 d g m1 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=78 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt review d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr10 r9 r10 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr11 r10 r11 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr12 r11 r12 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 d g r12 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=150 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt single10 d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr10 r9 r10 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 d g r10 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=156 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt single12 d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr10 r9 r10 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr11 r10 r11 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr12 r11 r12 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 d g r12 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=156 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt single14 d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr10 r9 r10 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr11 r10 r11 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr12 r11 r12 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr13 r12 r13 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr14 r13 r14 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 d g r14 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=156 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt pair12 d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr10 r9 r10 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr11 r10 r11 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr12 r11 r12 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 m1 g r12 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=78 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
xm2 d g m1 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=78 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt pair8 d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 m1 g r8 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=78 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
xm2 d g m1 vdd sky130_fd_pr__pfet_01v8 l=12.2 w=78 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends
.subckt wide12 d g vdd
xr1 vdd r1 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr2 r1 r2 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr3 r2 r3 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr4 r3 r4 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr5 r4 r5 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr6 r5 r6 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr7 r6 r7 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr8 r7 r8 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr9 r8 r9 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr10 r9 r10 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr11 r10 r11 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xr12 r11 r12 0 sky130_fd_pr__res_high_po_2p85 l=18.2 mult=1
xm1 d g r12 vdd sky130_fd_pr__pfet_01v8 l=9.5 w=200 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1
.ends

ftoday g_today 0 vsense 1
xtoday_ref g_today g_today vdd today
vtoday_shift g_today gs_today {dvth}
etoday dc_today 0 g_today 0 1
vtoday dc_today d_today 0
xtoday_copy d_today gs_today vdd today

freview g_review 0 vsense 1
xreview_ref g_review g_review vdd review
vreview_shift g_review gs_review {dvth}
ereview dc_review 0 g_review 0 1
vreview dc_review d_review 0
xreview_copy d_review gs_review vdd review

fsingle10 g_single10 0 vsense 1
xsingle10_ref g_single10 g_single10 vdd single10
vsingle10_shift g_single10 gs_single10 {dvth}
esingle10 dc_single10 0 g_single10 0 1
vsingle10 dc_single10 d_single10 0
xsingle10_copy d_single10 gs_single10 vdd single10

fsingle12 g_single12 0 vsense 1
xsingle12_ref g_single12 g_single12 vdd single12
vsingle12_shift g_single12 gs_single12 {dvth}
esingle12 dc_single12 0 g_single12 0 1
vsingle12 dc_single12 d_single12 0
xsingle12_copy d_single12 gs_single12 vdd single12

fsingle14 g_single14 0 vsense 1
xsingle14_ref g_single14 g_single14 vdd single14
vsingle14_shift g_single14 gs_single14 {dvth}
esingle14 dc_single14 0 g_single14 0 1
vsingle14 dc_single14 d_single14 0
xsingle14_copy d_single14 gs_single14 vdd single14

fpair12 g_pair12 0 vsense 1
xpair12_ref g_pair12 g_pair12 vdd pair12
vpair12_shift g_pair12 gs_pair12 {dvth}
epair12 dc_pair12 0 g_pair12 0 1
vpair12 dc_pair12 d_pair12 0
xpair12_copy d_pair12 gs_pair12 vdd pair12

fpair8 g_pair8 0 vsense 1
xpair8_ref g_pair8 g_pair8 vdd pair8
vpair8_shift g_pair8 gs_pair8 {dvth}
epair8 dc_pair8 0 g_pair8 0 1
vpair8 dc_pair8 d_pair8 0
xpair8_copy d_pair8 gs_pair8 vdd pair8

fwide12 g_wide12 0 vsense 1
xwide12_ref g_wide12 g_wide12 vdd wide12
vwide12_shift g_wide12 gs_wide12 {dvth}
ewide12 dc_wide12 0 g_wide12 0 1
vwide12 dc_wide12 d_wide12 0
xwide12_copy d_wide12 gs_wide12 vdd wide12

.control
set num_threads=1
foreach celsius 0 27 100
  option temp=$celsius
  op
  let branch = i(vsense)*1e6
  echo "t = $celsius branch_ua = $&branch"
  foreach name today review single10 single12 single14 pair12 pair8 wide12
    let error = (-i(v$name)/i(vsense) - 1)*100
    let gp = 1.8 - v(g_$name)
    echo "t = $celsius $name pct_per_mv = $&error vsg = $&gp"
  end
end
.endc
.end
