vref_ladder per code, settling and ripple under a preamp load

* ---- supplies and bias ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
ven   en   0 {vdd}
xbias en nbias vdd 0 rx_bias

* ---- code, 0 to 63 at 50 ns and back to 0 at 350 ns ----
vc5 s5 0 dc 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
vc4 s4 0 dc 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
vc3 s3 0 dc 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
vc2 s2 0 dc 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
vc1 s1 0 dc 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
vc0 s0 0 dc 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
rc5 s5 c5 200
rc4 s4 c4 200
rc3 s3 c3 200
rc2 s2 c2 200
rc1 s1 c1 200
rc0 s0 c0 200

xdut c5 c4 c3 c2 c1 c0 vref vddq 0 vref_ladder
cw_vref vref 0 10f                                      $ route to the preamp, as in rx_dq

* ---- preamp on vref, 1010 data on the pad ----
vpad  pads 0 dc 0.84 pulse(0.48 1.2 0 80p 80p 545p 1.25n)
rpad  pads pad 50
xpre  pad vref en nbias outp outn vdd 0 rx_preamp
clp   outp 0 20f
cln   outn 0 20f

.tran 20p 650n
.control
set num_threads=1

* ---- static level of every code ----
op
let level = v(vdd)
set high = "$&level"
let codes = vector(64)
let volts = vector(64)
let code = 0
while code < 64
  let b5 = $high*(floor(code/32) % 2)
  let b4 = $high*(floor(code/16) % 2)
  let b3 = $high*(floor(code/8) % 2)
  let b2 = $high*(floor(code/4) % 2)
  let b1 = $high*(floor(code/2) % 2)
  let b0 = $high*(code % 2)
  alter vc5 dc = $&b5
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  op
  let level_now = v(vref)
  set now = "$&level_now"
  setplot op1
  destroy op2
  let volts[code] = $now
  let code = code + 1
end
let vddq_level = v(vddq)
let lsb = (volts[63] - volts[0])/63
let steps = volts[1,63] - volts[0,62]
let reversals = 63*mean(steps <= 0)
let dnl_max = maximum(abs(steps/lsb - 1))
let vref0_mv = 1000*volts[0]
let vref32_mv = 1000*volts[32]
let vref63_mv = 1000*volts[63]
let lsb_mv = 1000*lsb
let span_low_pct = 100*volts[0]/vddq_level
let span_high_pct = 100*volts[63]/vddq_level
let ladder_ua = -1e6*i(vvddq)
echo "vref_code0_mv = $&vref0_mv"
echo "vref_code32_mv = $&vref32_mv"
echo "vref_code63_mv = $&vref63_mv"
echo "vref_lsb_mv = $&lsb_mv"
echo "vref_code0_pct_vddq = $&span_low_pct"
echo "vref_code63_pct_vddq = $&span_high_pct"
echo "vref_reversals = $&reversals"
echo "vref_dnl_max_lsb = $&dnl_max"
echo "ladder_ua = $&ladder_ua"
let vhigh = volts[63]
let vlow = volts[0]
set final_high = "$&vhigh"
set final_low = "$&vlow"
let half_lsb = lsb/2
set band = "$&half_lsb"

* ---- full-scale code steps ----
alter vc5 dc = 0
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
tran 20p 650n
let error_up = abs(v(vref) - $final_high)
let error_down = abs(v(vref) - $final_low)
let tup = -1
let tdown = -1
meas tran tup when error_up=$band cross=last from=50n to=350n
meas tran tdown when error_down=$band cross=last from=350n to=650n
let settle_up_ns = (tup - 50.1n)*1e9
let settle_down_ns = (tdown - 350.1n)*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
meas tran rip_max max v(vref) from=300n to=349n
meas tran rip_min min v(vref) from=300n to=349n
let ripple_mv = 1000*(rip_max - rip_min)
echo "vref_ripple_mv = $&ripple_mv"
.endc
.end
