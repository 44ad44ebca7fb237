Vref ripple at the preamp input with 1010 data on the pad, codes 32 and 63

* ----------------------------------------------------------------------------
* vref_ripple.sp : Vref ripple from the preamp and slicers, 1010 data
* ----------------------------------------------------------------------------

* ---- supplies and bias ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
ven   en   0 {vdd}
xbias en nbias vdd 0 rx_bias

* ---- ladder at code 32, then code 63 ----
vc5 c5 0 {vddq}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xladder c5 c4 c3 c2 c1 c0 vref vddq 0 vref_ladder
cw_vref vref 0 10f                                      $ route to the preamp

* ---- pad, 1010 at the POD levels ----
* DRAM pull-down against the termination (24 ohm Thevenin), 80 ps edges,
* no channel loss, so the pad swings fully at 800 MHz.
vpad  src 0 pulse({0.4*vddq} {vddq} 250p 80p 80p 545p 1.25n)
rpad  src pad 24
cpad  pad 0 240f                                        $ pad, ESD and wiring

* ---- preamp and both slicers, clocked mid-bit ----
* The gate cell held open splits the strobe into ck and ckb, as at the end of
* the strobe delay line, from a source with a delay stage's edge and output
* resistance. The source leads by the split's delay at typical (217 ps), so
* ck crosses mid-rail near 635 ps.
vdqs  dqss 0 pulse(0 {vdd} 395p 50p 50p 575p 1.25n)
rdqs  dqss dqs 1k                                       $ output resistance of a delay stage
cw_dqs dqs 0 2f
xsplit dqs vdd ck ckb vdd 0 dqs_gate
xpre  pad vref en nbias outp outn vdd 0 rx_preamp
xeven outp outn ck  qe qeb 0 0 0 0 0 vdd 0 rx_slicer
xodd  outp outn ckb qo qob 0 0 0 0 0 vdd 0 rx_slicer
cw_outp outp 0 5f
cw_outn outn 0 5f
cqe  qe  0 3f                                           $ deserialiser flops
cqeb qeb 0 3f
cqo  qo  0 3f
cqob qob 0 3f

* ---- analysis ----
* Each run starts from the operating point with the pad low. The ripple is
* the largest peak-to-peak of Vref within one data period over the last
* three periods, so the slow return of Vref's mean through the ladder
* (about 25 ns) adds little.
.control
set num_threads=1
let high = 0
let ripple = vector(3)

tran 5p 7.5n
let high = v(vddq)[0]
meas tran top1 max v(vref) from=3.75n to=5n
meas tran bot1 min v(vref) from=3.75n to=5n
meas tran top2 max v(vref) from=5n to=6.25n
meas tran bot2 min v(vref) from=5n to=6.25n
meas tran top3 max v(vref) from=6.25n to=7.5n
meas tran bot3 min v(vref) from=6.25n to=7.5n
meas tran level avg v(vref) from=3.75n to=7.5n
let ripple[0] = top1 - bot1
let ripple[1] = top2 - bot2
let ripple[2] = top3 - bot3
let vref_ripple_mv = 1000*vecmax(ripple)
let vref_mv = 1000*level
echo "vref_mv = $&vref_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"

* code 63
setplot const
alter vc4 dc = $&high
alter vc3 dc = $&high
alter vc2 dc = $&high
alter vc1 dc = $&high
alter vc0 dc = $&high
destroy all
tran 5p 7.5n
meas tran top1 max v(vref) from=3.75n to=5n
meas tran bot1 min v(vref) from=3.75n to=5n
meas tran top2 max v(vref) from=5n to=6.25n
meas tran bot2 min v(vref) from=5n to=6.25n
meas tran top3 max v(vref) from=6.25n to=7.5n
meas tran bot3 min v(vref) from=6.25n to=7.5n
meas tran level avg v(vref) from=3.75n to=7.5n
let ripple[0] = top1 - bot1
let ripple[1] = top2 - bot2
let ripple[2] = top3 - bot3
let vref_ripple_mv = 1000*vecmax(ripple)
let vref_mv = 1000*level
echo "vref_mv = $&vref_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"
.endc
.end
