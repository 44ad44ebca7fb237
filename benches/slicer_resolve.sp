slicer clock-to-output for a 5 mV input of alternating sign

* ---- supplies and clock ----
vvdd  vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
rclk  clks clk 100                                      $ delay-line driver

* ---- input of +-5 mV, changing while clk is low ----
vcm   cm 0 0.90
vdif  srcp cm pulse(0.005 -0.005 0.4n 20p 20p 1.23n 2.5n)
rsrcp srcp inp 2.2k
rsrcn cm   inn 2.2k
cinp  inp 0 10f                                        $ preamp drain and wiring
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

* A 5 ps step limit moved each clock-to-q by 0.2 ps or less against 1 ps, at
* all three corners, for a quarter of the CPU time.
.tran 1p 11n 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let vin = v(srcp) - v(cm)
wrdata slicer_resolve.txt v(clk) vin v(q) v(vdd)
.endc
.end
