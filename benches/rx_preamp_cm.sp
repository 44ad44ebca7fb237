rx_preamp differential gain across the input common-mode range

* ----------------------------------------------------------------------------
* rx_preamp_cm.sp : rx_preamp DC gain at 0.60, 0.84 and 1.08 V common mode
* ----------------------------------------------------------------------------

* ---- supplies and bias ----
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
xbias en nbias vdd 0 rx_bias

* ---- differential input about the common mode ----
vcm   cm   0 0.84
vinp  inp  cm dc 0
einn  inn  cm inp cm -1                                 $ mirror of inp about cm

* ---- preamp under test ----
xdut  inp inn en nbias outp outn vdd 0 rx_preamp

* ---- analysis ----
* The gain is the slope of the differential output over a 40 mV differential
* step, signed so that a positive gain means outp rises with inp.
.control
set num_threads=1
foreach cmv 0.60 0.84 1.08
  alter vcm dc = $cmv
  dc vinp -0.01 0.01 0.02
  let vod = v(outp) - v(outn)
  let gain = (vod[1] - vod[0]) / 0.04
  let cm_mv = 1000 * $cmv
  echo "preamp_cm_mv = $&cm_mv"
  echo "preamp_gain = $&gain"
  destroy all
end
.endc
.end
