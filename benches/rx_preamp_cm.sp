rx_preamp differential gain across the input common-mode range

* ----------------------------------------------------------------------------
* rx_preamp_cm.sp : rx_preamp DC gain at 0.60, 0.84 and 1.08 V common mode
* ----------------------------------------------------------------------------

* ---- supplies and bias ----
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
xbias en nbias vdd 0 rx_bias

* ---- inputs: the pad and the reference, each through its own source ----
* The pad side sees the DRAM driver against the termination (24 ohm Thevenin),
* the reference side the ladder's output resistance at code 32 (41 kohm,
* typical). The two sources are set apart by 20 mV either way about the common
* mode.
vinp  srcp 0 dc 0.84
rinp  srcp inp 24
cinp  inp  0 240f                                       $ pad, ESD and wiring
vinn  srcn 0 dc 0.84
rinn  srcn inn 41k
cinn  inn  0 10f                                        $ route from the ladder

* ---- preamp under test ----
xdut  inp inn en nbias outp outn vdd 0 rx_preamp

* ---- analysis ----
* The gain is the change of the differential output over a 40 mV change of
* the differential input, signed so that a positive gain means outp rises
* with inp.
.control
set num_threads=1
let step = vector(4)
foreach cmv 0.60 0.84 1.08
  let high = $cmv + 0.01
  let low = $cmv - 0.01
  alter vinp dc = $&high
  alter vinn dc = $&low
  op
  let step[0] = v(outp) - v(outn)
  let step[1] = v(inp) - v(inn)
  alter vinp dc = $&low
  alter vinn dc = $&high
  op
  let step[2] = v(outp) - v(outn)
  let step[3] = v(inp) - v(inn)
  let gain = (step[0] - step[2]) / (step[1] - step[3])
  let cm_mv = 1000 * $cmv
  echo "preamp_cm_mv = $&cm_mv"
  echo "preamp_gain = $&gain"
end
.endc
.end
