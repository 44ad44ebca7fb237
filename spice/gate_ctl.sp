* ----------------------------------------------------------------------------
* gate_ctl.sp : read gate timing, capture, shift and phase
* ----------------------------------------------------------------------------

.subckt gate_ctl en ck0 ck90 ck180 ck270 rstb g3 g2 g1 g0 open restartb vdd vss

* capture of the logic's enable
* The enable leaves its word-clock flop after the ck0 edge that made wclk and
* the dividers' delay, which alone is longer than a quarter cycle, so it is
* taken on the ck90 edge 1.56 ns after that ck0 edge. Hold is then set by the
* dividers, and setup keeps about 0.5 ns at slow. One ck0 flop moves it into
* the shift register's clock.
xcap  en ck90 rstb cap vdd vss dff
xsh0  cap ck0 rstb c0 vdd vss dff

* shift of 0 to 3 cycles, g3 g2
xsh1  c0 ck0 rstb c1 vdd vss dff
xsh2  c1 ck0 rstb c2 vdd vss dff
xsh3  c2 ck0 rstb c3 vdd vss dff
xsft  c0 c1 c2 c3 g3 g2 t vdd vss sel4

* phase of ck0, ck90, ck180 or ck270, g1 g0
* Each phase samples a copy of t that changes well away from its own edges:
* t itself for ck0, t on ck180 for ck90, t on ck0 for ck180 and ck270. The
* last flop and its clock select are shared, so the steps are equal.
xhalf t  ck180 rstb a vdd vss dff
xfull t  ck0   rstb b vdd vss dff
xdata t  a b b g1 g0 d vdd vss sel4
xclk  ck0 ck90 ck180 ck270 g1 g0 ckp vdd vss sel4
xopen d  ckp rstb open vdd vss dff

* deserialiser restart, low for one cycle from the opening, and in reset
xlate open ckp rstb late vdd vss dff
xrst  rstb vdd vss vdd open late restartb vdd vss sel4

* estimated wiring
cw_cap cap vss 1f
cw_c0  c0  vss 2f
cw_t   t   vss 2f
cw_ckp ckp vss 2f
cw_open open vss 5f                                      $ route to the strobe gate

.ends gate_ctl
