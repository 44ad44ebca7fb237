Vref settling after a one-code step from 31 to 32, pad idle

* ----------------------------------------------------------------------------
* vref_step.sp : Vref settling after the Vref sweep's code step
* ----------------------------------------------------------------------------

* ---- supplies and bias ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
ven   en   0 {vdd}
xbias en nbias vdd 0 rx_bias

* ---- code 31 to 32 at 2 ns, every bit switching ----
* Each source holds code 32 as its DC value and code 31 as its transient start,
* so the operating point gives the settled level and the transient the step.
* The step is the major carry at the middle of the string, where the tap tree
* switches every rank and the string's source resistance is highest.
vc5 cs5 0 dc {vddq} pulse(0 {vddq} 2n 50p 50p 1u 2u)
vc4 cs4 0 dc 0 pulse({vddq} 0 2n 50p 50p 1u 2u)
vc3 cs3 0 dc 0 pulse({vddq} 0 2n 50p 50p 1u 2u)
vc2 cs2 0 dc 0 pulse({vddq} 0 2n 50p 50p 1u 2u)
vc1 cs1 0 dc 0 pulse({vddq} 0 2n 50p 50p 1u 2u)
vc0 cs0 0 dc 0 pulse({vddq} 0 2n 50p 50p 1u 2u)
rc5 cs5 c5 200
rc4 cs4 c4 200
rc3 cs3 c3 200
rc2 cs2 c2 200
rc1 cs1 c1 200
rc0 cs0 c0 200
xladder c5 c4 c3 c2 c1 c0 vref vddq 0 vref_ladder
cw_vref vref 0 10f                                      $ route to the preamp

* ---- pad idle at VDDQ between reads, preamp on, slicers in reset ----
vpad  src 0 {vddq}
rpad  src pad 24
cpad  pad 0 240f                                        $ pad, ESD and wiring
xpre  pad vref en nbias outp outn vdd 0 rx_preamp
xeven outp outn 0 qe qeb 0 0 0 0 0 vdd 0 rx_slicer
xodd  outp outn 0 qo qob 0 0 0 0 0 vdd 0 rx_slicer
cw_outp outp 0 5f
cw_outn outn 0 5f

* ---- analysis ----
* The band is half the design LSB, 0.4 VDDQ over 63 codes. The figure is the
* last time Vref is outside it, from the code edge. A step still outside at
* the end of the 50 ns window prints the whole window, above the 40 ns limit.
.control
set num_threads=1
op
let settled = v(vref)
let band = 0.5 * 0.4 * v(vddq) / 63
tran 20p 52n 0 100p
let error = abs(v(vref) - op1.settled)
let outside = error gt op1.band
let last_outside = vecmax(time * outside)
let settle_ns = 1e9 * (last_outside - 2e-9)
let step_mv = 1000 * (op1.settled - v(vref)[0])
let band_mv = 1000 * op1.band
echo "step_mv = $&step_mv"
echo "band_mv = $&band_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
