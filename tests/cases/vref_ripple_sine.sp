* ----------------------------------------------------------------------------
* vref_ripple_sine.sp : stand-ins with a known Vref ripple
* ----------------------------------------------------------------------------

.subckt rx_bias en nbias vdd vss
rbias nbias vss 10k
.ends rx_bias

* 0.84 V at code 32 and 1.08 V at code 63, with an 800 MHz sine whose
* amplitude steps at 5 ns and 6.25 ns (1, 3, 2 mV), halved at code 63
.subckt vref_ladder c5 c4 c3 c2 c1 c0 vref vddq vss
bref vref vss v = (v(c0) > 0.6 ? 1.08 : 0.84)
+ + (v(c0) > 0.6 ? 0.5 : 1.0) * (time < 5n ? 1m : (time < 6.25n ? 3m : 2m))
+ * sin(2 * pi * 800e6 * time)
.ends vref_ladder

.subckt rx_preamp inp inn en nbias outp outn vdd vss
rlp vdd outp 2k
rln vdd outn 2k
.ends rx_preamp

.subckt rx_slicer inp inn clk q qb t4 t3 t2 t1 t0 vdd vss
rq  q  vss 1k
rqb qb vss 1k
.ends rx_slicer

.subckt dqs_gate in en out outb vdd vss
bout  out  vss v = v(in)
boutb outb vss v = v(vdd) - v(in)
.ends dqs_gate
