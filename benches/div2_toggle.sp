div2 toggling at 1.6 GHz into a second divider

* ----------------------------------------------------------------------------
* div2_toggle.sp : div2 division, clock-to-q and q/qb skew at 1.6 GHz
* ----------------------------------------------------------------------------

* ---- supplies and stimulus ----
.param period=625p tr=50p
vvdd  vdd 0 {vdd}
vrst  rstsrc 0 pwl(0 0 1.0n 0 1.05n {vdd})
rrst  rstsrc rstb 200
vck   cksrc  0 pulse(0 {vdd} {period/2} {tr} {tr} {period/2-tr} {period})
vckb  ckbsrc 0 pulse({vdd} 0 {period/2} {tr} {tr} {period/2-tr} {period})
rck   cksrc  ck  50                                       $ real source impedance
rckb  ckbsrc ckb 50

* ---- divider under test and its load ----
xdut  ck ckb rstb q qb vdd 0 div2
xnext q qb rstb q2 qb2 vdd 0 div2                         $ next divider, as in ser8
cload q  0 8f                                             $ two mux2 clock pins and wiring
cloadb qb 0 8f

* ---- analysis ----
.tran 1p 20n
.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2

* q must stay low in reset and divide by two after it
meas tran q_reset_max max v(q) from=0.2n to=1.0n
let q_reset_mv = q_reset_max*1000

let t2 = -1
let t14 = -1
meas tran t2  when v(q)=$&vhalf rise=2
meas tran t14 when v(q)=$&vhalf rise=14
let period_ps = (t14 - t2)/12*1e12
if t2 < 0
  let period_ps = 0
end
if t14 < 0
  let period_ps = 0
end

let q_high = -1
let q_low = -1
meas tran q_high max v(q) from=5n to=20n
meas tran q_low  min v(q) from=5n to=20n
let q_swing_mv = (q_high - q_low)*1000

* clock-to-q and q/qb skew after the tenth q edge
let tq = -1
let tqb = -1
meas tran tq  when v(q)=$&vhalf rise=10
meas tran tqb when v(qb)=$&vhalf fall=10
let tck = -1
let tfrom = tq - 400p
meas tran tck when v(ck)=$&vhalf rise=1 from=$&tfrom to=$&tq
let tcq_ps = (tq - tck)*1e12
let skew_ps = (tqb - tq)*1e12

* q2 of the next divider at a quarter of the input
let u2 = -1
let u6 = -1
meas tran u2 when v(q2)=$&vhalf rise=2
meas tran u6 when v(q2)=$&vhalf rise=6
let period2_ps = (u6 - u2)/4*1e12

let fin_mhz = 1e6/625
echo "div2_fin_mhz = $&fin_mhz"
echo "div2_q_reset_mv = $&q_reset_mv"
echo "div2_period_ps = $&period_ps"
echo "div2_next_period_ps = $&period2_ps"
echo "div2_q_swing_mv = $&q_swing_mv"
echo "div2_tcq_ps = $&tcq_ps"
echo "div2_q_qb_skew_ps = $&skew_ps"
.endc
.end
