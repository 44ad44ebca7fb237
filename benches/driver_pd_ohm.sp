tx_pd_unit resistance against trim code, pad at 0.6 V and at VDDQ/2

* ---- supplies ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vd    d    0 {vdd}

* ---- trim code steps 0 to 31, one code every 2 ns ----
vt0 t0 0 pulse(0 {vdd}  2n 20p 20p  1.98n  4n)
vt1 t1 0 pulse(0 {vdd}  4n 20p 20p  3.98n  8n)
vt2 t2 0 pulse(0 {vdd}  8n 20p 20p  7.98n 16n)
vt3 t3 0 pulse(0 {vdd} 16n 20p 20p 15.98n 32n)
vt4 t4 0 pulse(0 {vdd} 32n 20p 20p 31.98n 64n)

* ---- units under test ----
vpad06  pad06  0 0.6
vpadmid padmid 0 {vddq/2}
xlow  pad06  d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit
xmid  padmid d t4 t3 t2 t1 t0 vddq 0 tx_pd_unit

* ---- analysis ----
.tran 10p 64n
.control
set num_threads=1
run
linearize i(vpad06) i(vpadmid) v(padmid)
let vmid = v(padmid)[length(v(padmid))-1]
let rcode = vector(32)
let rcodemid = vector(32)
let code = 0
while code < 32
  let sample = (code + 1) * 200 - 20
  let rlow = -0.6 / i(vpad06)[sample]
  let rmid = -vmid / i(vpadmid)[sample]
  let rcode[code] = rlow
  let rcodemid[code] = rmid
  echo "r06_code$&code = $&rlow"
  echo "rmid_code$&code = $&rmid"
  let code = code + 1
end
* code nearest 240 ohm, steps and spread
let best = 0
let code = 0
while code < 32
  if abs(rcode[code] - 240) < abs(rcode[best] - 240)
    let best = code
  end
  let code = code + 1
end
let steps = 100 * (rcode[0,30] - rcode[1,31]) / rcode[1,31]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let r240 = rcode[best]
let ratio14 = rcode[14] / 240
echo "code_240 = $&best"
echo "r06_at_code_240 = $&r240"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "code14_over_240 = $&ratio14"
.endc
.end
