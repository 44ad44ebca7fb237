ser_dqs write strobe against ser8 data for a two-word burst

* ----------------------------------------------------------------------------
* ser_dqs_centre.sp : strobe centring, preamble and idle level
* ----------------------------------------------------------------------------

.include spice/ser8.sp
.include spice/ser_dqs.sp

* ---- supplies, four clock phases and reset ----
vvdd   vdd 0 {vdd}
vck    cksrc    0 pulse(0 {vdd} 0.3n    50p 50p 575p 1.25n)
vckb   ckbsrc   0 pulse({vdd} 0 0.3n    50p 50p 575p 1.25n)
vck90  ck90src  0 pulse(0 {vdd} 0.6125n 50p 50p 575p 1.25n)
vck270 ck270src 0 pulse({vdd} 0 0.6125n 50p 50p 575p 1.25n)
rck    cksrc    ck    50                                  $ real source impedance
rckb   ckbsrc   ckb   50
rck90  ck90src  ck90  50
rck270 ck270src ck270 50
vrst   rstsrc 0 pwl(0 0 2.1n 0 2.15n {vdd})
rrst   rstsrc rstb 200

* ---- two words and the write enable ----
* Words 0 and 1 carry PRBS7 bits 0 to 15, and wen is high for two words,
* launched one wclk edge ahead of them, as wr_pack announces a burst.
vb0 b0src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0)
rb0 b0src b0 200
vb1 b1src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0)
rb1 b1src b1 200
vb2 b2src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0)
rb2 b2src b2 200
vb3 b3src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0)
rb3 b3src b3 200
vb4 b4src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0)
rb4 b4src b4 200
vb5 b5src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n {vdd} 18.275n {vdd} 18.325n 0)
rb5 b5src b5 200
vb6 b6src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0)
rb6 b6src b6 200
vb7 b7src 0 pwl(0 0 8.275n 0 8.325n 0 13.275n 0 13.325n 0 18.275n 0 18.325n 0)
rb7 b7src b7 200
vwen wensrc 0 pwl(0 0 3.275n 0 3.325n {vdd} 13.275n {vdd} 13.325n 0)
rwen wensrc wenb 200

* ---- launch flops on wclk ----
xlaunch0 b0 wclk rstb d0 vdd 0 dff
xlaunch1 b1 wclk rstb d1 vdd 0 dff
xlaunch2 b2 wclk rstb d2 vdd 0 dff
xlaunch3 b3 wclk rstb d3 vdd 0 dff
xlaunch4 b4 wclk rstb d4 vdd 0 dff
xlaunch5 b5 wclk rstb d5 vdd 0 dff
xlaunch6 b6 wclk rstb d6 vdd 0 dff
xlaunch7 b7 wclk rstb d7 vdd 0 dff
xlaunchw wenb wclk rstb wen vdd 0 dff
cwclk wclk 0 20f                                          $ word clock wiring to the write logic

* ---- serialisers and their loads ----
xser  d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb q wclk vdd 0 ser8
xdqs  wen wclk ck90 ck270 rstb qt qc vdd 0 ser_dqs
cq    q  0 15f                                            $ one tx_predrv input each
cqt   qt 0 15f
cqc   qc 0 15f

* ---- analysis ----
.tran 5p 30n
.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2

* first data bit and the enable edges
meas tran twclk when v(wclk)=$&vhalf rise=2
meas tran tq0 when v(q)=$&vhalf rise=1 from=$&twclk
meas tran twen_rise when v(wen)=$&vhalf rise=1
meas tran twen_fall when v(wen)=$&vhalf fall=1

* preamble, first strobe edge and release
meas tran tpre when v(qt)=$&vhalf fall=1 from=$&twen_rise
meas tran tfirst when v(qt)=$&vhalf rise=1 from=$&tpre
meas tran tlastfall when v(qt)=$&vhalf fall=9 from=$&twen_rise
meas tran trelease when v(qt)=$&vhalf rise=9 from=$&twen_rise
meas tran tqc_first when v(qc)=$&vhalf fall=1 from=$&twen_rise

* centring of every strobe edge on the data UI
let worst_ps = 0
let j = 1
while j < 9
  meas tran tr when v(qt)=$&vhalf rise=$&j from=$&tpre
  let err = (tr - tq0 - 312.5e-12 - (j - 1)*1250e-12)*1e12
  if abs(err) > abs(worst_ps)
    let worst_ps = err
  end
  let k = j + 1
  meas tran tf when v(qt)=$&vhalf fall=$&k from=$&twen_rise
  let err = (tf - tq0 - 937.5e-12 - (j - 1)*1250e-12)*1e12
  if abs(err) > abs(worst_ps)
    let worst_ps = err
  end
  let j = j + 1
end

* both outputs high outside the write
let tidle_end = tpre - 100e-12
let tidle_start = trelease + 300e-12
meas tran qt_before min v(qt) from=1n to=$&tidle_end
meas tran qc_before min v(qc) from=1n to=$&tidle_end
meas tran qt_after  min v(qt) from=$&tidle_start to=30n
meas tran qc_after  min v(qc) from=$&tidle_start to=30n
let idle_min_mv = min(min(qt_before, qc_before), min(qt_after, qc_after))*1000

let first_edge_ps = (tpre - twen_rise)*1e12
let release_ps = (trelease - twen_fall)*1e12
let preamble_ps = (tfirst - tpre)*1e12
let postamble_ps = (trelease - tlastfall)*1e12
let centre_ps = (tfirst - tq0)*1e12
let qc_lead_ps = (tqc_first - tfirst)*1e12
echo "ser_dqs_first_edge_after_wen_ps = $&first_edge_ps"
echo "ser_dqs_release_after_wen_ps = $&release_ps"
echo "ser_dqs_preamble_ps = $&preamble_ps"
echo "ser_dqs_postamble_ps = $&postamble_ps"
echo "ser_dqs_first_rise_after_d0_ps = $&centre_ps"
echo "ser_dqs_centre_error_ps = $&worst_ps"
echo "ser_dqs_qc_to_qt_ps = $&qc_lead_ps"
echo "ser_dqs_idle_min_mv = $&idle_min_mv"
.endc
.end
