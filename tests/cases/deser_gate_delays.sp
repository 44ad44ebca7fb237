* ----------------------------------------------------------------------------
* deser_gate_delays.sp : stand-in strobe split with known delays
* ----------------------------------------------------------------------------

* out follows in 80 ps later and outb is the inverse of in 130 ps later, each
* through a matched lossless line
.subckt dqs_gate in en out outb vdd vss
bck1  ck1  vss v = v(in)
rck1  ck1  ck2 50
tck   ck2  vss ck3 vss z0=50 td=80p
rck3  ck3  vss 50
bout  out  vss v = 2 * v(ck3)
bckb1 ckb1 vss v = v(in)
rckb1 ckb1 ckb2 50
tckb  ckb2 vss ckb3 vss z0=50 td=130p
rckb3 ckb3 vss 50
boutb outb vss v = v(vdd) - 2 * v(ckb3)
.ends dqs_gate
