* ----------------------------------------------------------------------------
* vref_step_rc.sp : stand-ins with a known Vref step and time constant
* ----------------------------------------------------------------------------

.subckt rx_bias en nbias vdd vss
rbias nbias vss 10k
.ends rx_bias

* 0.836 V at code 31, one design LSB (7.619 mV at 1.2 V) higher at code 32,
* through 10 kohm into 1 pF, so the step settles with a 10 ns time constant
.subckt vref_ladder c5 c4 c3 c2 c1 c0 vref vddq vss
btarget target vss v = 0.836 + (v(c5) > 0.6 ? 0.4 * v(vddq) / 63 : 0)
rsettle target vref 10k
csettle vref vss 1p
.ends vref_ladder

.subckt rx_preamp inp inn en nbias outp outn vdd vss
rlp vdd outp 2k
rln vdd outn 2k
.ends rx_preamp

.subckt rx_slicer inp inn clk q qb t4 t3 t2 t1 t0 vdd vss
rq  q  vss 1k
rqb qb vss 1k
.ends rx_slicer
