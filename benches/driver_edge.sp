driver pad edges, six pull-down units into 60 ohm to VDDQ

* ---- supplies ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}

* ---- data from a mux2-sized source, two-UI runs ----
vdata src 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
rsrc  src in 400                                        $ output resistance of the mux2 stage

* ---- trim code, set from the supply level in the control block ----
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* ---- predriver and six pull-down units ----
xpre in d vdd 0 tx_predrv
cw_d d 0 15f                                            $ predriver bus across the six units, as in the lane
xpd1 pad d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit
xpd2 pad d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit
xpd3 pad d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit
xpd4 pad d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit
xpd5 pad d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit
xpd6 pad d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit

* ---- one unit at a 0.6 V pad, for the trim search ----
vr4 r4 0 0
vr3 r3 0 0
vr2 r2 0 0
vr1 r1 0 0
vr0 r0 0 0
vref06 pad06 0 0.6
xref pad06 vdd r4 r3 r2 r1 r0 vddq 0 tx_pd_unit

* ---- termination disabled on this side, far-end 60 ohm and channel load ----
voff off 0 0
xodt1 pad off t4 t3 t2 t1 t0 vddq 0 odt_unit
xodt2 pad off t4 t3 t2 t1 t0 vddq 0 odt_unit
xodt3 pad off t4 t3 t2 t1 t0 vddq 0 odt_unit
xodt4 pad off t4 t3 t2 t1 t0 vddq 0 odt_unit
vterm vddq term 0
rterm term pad 60
cpad  pad 0 200f                                        $ channel share of the pad load

* ---- analysis ----
.control
set num_threads=1

* trim code nearest 240 ohm at 0.6 V, searched at the corner
op
let vq = v(vddq)
let code = 0
let best = 1e9
let code_ohm = 0
let trial = 0
while trial < 32
  let lvl4 = vq * floor(trial / 16)
  let lvl3 = vq * (floor(trial / 8) - 2 * floor(trial / 16))
  let lvl2 = vq * (floor(trial / 4) - 2 * floor(trial / 8))
  let lvl1 = vq * (floor(trial / 2) - 2 * floor(trial / 4))
  let lvl0 = vq * (trial - 2 * floor(trial / 2))
  alter vr4 dc = $&lvl4
  alter vr3 dc = $&lvl3
  alter vr2 dc = $&lvl2
  alter vr1 dc = $&lvl1
  alter vr0 dc = $&lvl0
  op
  let ohm_now = abs(0.6 / i(vref06))
  set ohm = "$&ohm_now"
  setplot op1
  destroy op2
  if abs($ohm - 240) < best
    let best = abs($ohm - 240)
    let code = trial
    let code_ohm = $ohm
  end
  let trial = trial + 1
end
let bit4 = floor(code / 16)
let bit3 = floor(code / 8) - 2 * bit4
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
let lvl4 = bit4 * vq
let lvl3 = bit3 * vq
let lvl2 = bit2 * vq
let lvl1 = bit1 * vq
let lvl0 = bit0 * vq
alter vt4 dc = $&lvl4
alter vt3 dc = $&lvl3
alter vt2 dc = $&lvl2
alter vt1 dc = $&lvl1
alter vt0 dc = $&lvl0
echo "trim_code = $&code"
echo "trim_ohm = $&code_ohm"
tran 1p 9n
linearize v(pad) v(vddq) i(vterm)
let vhigh = v(pad)[4700]
let vlow  = v(pad)[3450]
let ilow  = i(vterm)[3450]
let v20 = vlow + 0.2 * (vhigh - vlow)
let v80 = vlow + 0.8 * (vhigh - vlow)
meas tran tfall trig v(pad) val=$&v80 fall=2 targ v(pad) val=$&v20 fall=2 > meas.log
meas tran trise trig v(pad) val=$&v20 rise=2 targ v(pad) val=$&v80 rise=2 >> meas.log
let fall_ps = tfall * 1e12
let rise_ps = trise * 1e12
let high_mv = vhigh * 1000
let low_mv  = vlow * 1000
let low_ma  = ilow * 1000
echo "pad_fall_ps = $&fall_ps"
echo "pad_rise_ps = $&rise_ps"
echo "pad_high_mv = $&high_mv"
echo "pad_low_mv = $&low_mv"
echo "low_current_ma = $&low_ma"
.endc
.end
