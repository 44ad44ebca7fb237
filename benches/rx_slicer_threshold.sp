rx_slicer threshold at trim 0 from a slow triangle

* ---- supplies and clock ----
vvdd  vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
rclk  clks clk 100                                      $ delay-line driver

* ---- triangle of +-20 mV, 1 mV a clock, through the preamp output resistance ----
* The mean of the rising and falling flips is the threshold.
vcm   cm 0 0.90
vramp srcp cm pwl(0 -0.02 50n 0.02 100n -0.02)
rsrcp srcp inp 2.2k
rsrcn cm   inn 2.2k
cinp  inp 0 10f
cinn  inn 0 10f

* ---- trim at zero ----
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* ---- slicer with a deserialiser input as load ----
xdut  inp inn clk q qb t4 t3 t2 t1 t0 vdd 0 rx_slicer
cq    q  0 5f
cqb   qb 0 5f

.tran 5p 100n
.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran trise when v(q)=$&half rise=1 from=2n
meas tran tfall when v(q)=$&half fall=1 from=50n
let up_mv = 1000*(-0.02 + 0.04*trise/50n)
let down_mv = 1000*(0.02 - 0.04*(tfall-50n)/50n)
let thr_mv = (up_mv + down_mv)/2
echo "threshold_mv = $&thr_mv"
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
.endc
.end
