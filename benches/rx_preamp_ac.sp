rx_preamp gain, bandwidth and output common mode

* ---- supplies and bias ----
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
xbias en nbias vdd 0 rx_bias

* ---- differential input about a swept common mode ----
vcm   cm  0 0.84
vinp  srcp cm dc 0 ac 0.5
vinn  srcn cm dc 0 ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* ---- preamp loaded by the even and odd slicers ----
* Both slicers are held in reset, where their input pair sees its
* drains at vdd, as during most of the low clock phase.
xdut  inp inn en nbias outp outn vdd 0 rx_preamp
xeven outp outn 0 qe qeb 0 0 0 0 0 vdd 0 rx_slicer
xodd  outp outn 0 qo qob 0 0 0 0 0 vdd 0 rx_slicer
cwp   outp 0 10f                                        $ route to both slicers
cwn   outn 0 10f

.control
set num_threads=1

foreach cmv 0.60 0.84 1.08
  alter vcm dc = $cmv
  op
  let outcm_mv = 500*(v(outp)+v(outn))
  let itail_ua = -1e6*i(vvdd)
  let nbias_mv = 1000*v(nbias)
  let tail_mv = 1000*v(xdut.tail)
  let tail_vds_mv = 1000*@n.xdut.xmt.nsg13_lv_nmos[vds]
  let tail_vdsat_mv = 1000*@n.xdut.xmt.nsg13_lv_nmos[vdss]
  echo "cm_in_mv = $cmv"
  echo "outcm_mv = $&outcm_mv"
  echo "supply_ua = $&itail_ua"
  echo "nbias_mv = $&nbias_mv"
  echo "tail_mv = $&tail_mv"
  echo "tail_vds_mv = $&tail_vds_mv"
  echo "tail_vdsat_mv = $&tail_vdsat_mv"
  ac dec 50 1e6 20e9
  let gdiff = vm(outp,outn)
  let gain_db = db(gdiff[0])
  let gdb = db(gdiff)
  meas ac bw when gdb=gain_db-3 fall=1
  let bw_mhz = bw/1e6
  echo "gain_db = $&gain_db"
  echo "bw_mhz = $&bw_mhz"
  destroy all
end

* ---- output levels with the pad at its low and high level ----
alter vcm dc = 0.84
foreach padv -0.36 0.36
  alter vinp dc = $padv
  op
  let outp_mv = 1000*v(outp)
  let outn_mv = 1000*v(outn)
  let swing_mv = 1000*(v(outp)-v(outn))
  echo "pad_offset_mv = $padv"
  echo "outp_mv = $&outp_mv"
  echo "outn_mv = $&outn_mv"
  echo "out_diff_mv = $&swing_mv"
  destroy all
end
.endc
.end
