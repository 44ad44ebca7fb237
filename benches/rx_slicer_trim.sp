rx_slicer threshold against signed trim code

* ---- supplies and clock ----
vvdd  vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
rclk  clks clk 100                                      $ delay-line driver

* ---- triangle input through the preamp output resistance ----
* The input moves 3.2 mV each clock, up to +160 mV and back. The mean of
* the rising and falling flips is the threshold, their difference the
* hysteresis.
vcm   cm 0 0.90
vramp srcp cm pwl(0 -0.16 125n 0.16 250n -0.16)
rsrcp srcp inp 2.2k
rsrcn cm   inn 2.2k
cinp  inp 0 10f                                        $ preamp drain and wiring
cinn  inn 0 10f

* ---- trim bits ----
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* ---- slicer with a deserialiser input as load ----
xdut  inp inn clk q qb t4 t3 t2 t1 t0 vdd 0 rx_slicer
cq    q  0 5f
cqb   qb 0 5f

.tran 5p 250n
.control
set num_threads=1
op
let level = v(vdd)
set high = "$&level"
let halfway = level/2
set half = "$&halfway"

foreach code -15 -8 -1 0 1 8 15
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
  tran 5p 250n
  let trise = -1
  let tfall = -1
  meas tran trise when v(q)=$half rise=1 from=5n
  meas tran tfall when v(q)=$half fall=1 from=125n
  echo "trim_code = $code"
  if (trise > 0) & (tfall > 0)
    let up_mv = 1000*(-0.16 + 0.32*trise/125n)
    let down_mv = 1000*(0.16 - 0.32*(tfall-125n)/125n)
    let threshold_mv = (up_mv + down_mv)/2
    let hysteresis_mv = up_mv - down_mv
    echo "threshold_mv = $&threshold_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
  else
    echo "threshold_mv = no flip within 160 mV"
  end
  destroy all
end
.endc
.end
