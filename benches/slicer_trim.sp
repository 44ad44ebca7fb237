rx_slicer threshold at trim codes -15, 0 and +15

* ----------------------------------------------------------------------------
* slicer_trim.sp : slicer threshold at both trim ends and at zero
* ----------------------------------------------------------------------------

* ---- supplies and clock ----
vvdd  vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
rclk  clks clk 100                                      $ delay-line driver

* ---- triangle of +-120 mV, 8 mV a clock, through the preamp output resistance ----
* The input moves 8 mV each clock, so each flip is known within 4 mV and the
* mean step over the 30 codes within 0.3 mV.
vcm   cm 0 0.90
vramp srcp cm pwl(0 -0.12 37.5n 0.12 75n -0.12)
rsrcp srcp inp 2.2k
rsrcn cm   inn 2.2k
cinp  inp 0 10f                                        $ preamp drain and wiring
cinn  inn 0 10f

* ---- trim bits, set per run ----
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* ---- slicer with a deserialiser input as load ----
xdut  inp inn clk q qb t4 t3 t2 t1 t0 vdd 0 rx_slicer
cq    q  0 5f
cqb   qb 0 5f

* ---- analysis ----
* The trim pins are written beside the waveforms, so the post script can
* check each run's bits against the training's own code mapping.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let level = v(vdd)
set high = "$&level"
destroy all

foreach code -15 0 15
  let magnitude = abs($code)
  let b4 = $high*($code >= 0)
  let b3 = $high*(floor(magnitude/8) % 2)
  let b2 = $high*(floor(magnitude/4) % 2)
  let b1 = $high*(floor(magnitude/2) % 2)
  let b0 = $high*(magnitude % 2)
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  tran 5p 75n 0 50p
  let vin = v(srcp) - v(cm)
  wrdata slicer_trim_code{$code}.txt v(clk) vin v(q) v(vdd) v(t4) v(t3) v(t2) v(t1) v(t0)
  destroy all
end
.endc
.end
