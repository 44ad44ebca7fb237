* ----------------------------------------------------------------------------
* preamp_linear.sp : linear stand-ins with a known preamp gain
* ----------------------------------------------------------------------------

.subckt rx_bias en nbias vdd vss
rbias nbias vss 10k
.ends rx_bias

* differential gain 2.5 below a 1.0 V common mode and 1.0 above it
.subckt rx_preamp inp inn en nbias outp outn vdd vss
rlp  vdd outp 2.5k
rln  vdd outn 2.5k
gout outn outp cur='0.5m * (v(inp) - v(inn)) * ((v(inp) + v(inn)) < 2.0 ? 1.0 : 0.4)'
ibp  outp vss 100u
ibn  outn vss 100u
.ends rx_preamp
