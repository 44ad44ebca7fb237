odt_unit resistance against trim code, pad at 0.84 V and at VDDQ/2

* ---- supplies ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
ven   en   0 {vdd}

* ---- trim code steps 0 to 31, one code every 2 ns ----
vt0 t0 0 pulse(0 {vdd}  2n 20p 20p  1.98n  4n)
vt1 t1 0 pulse(0 {vdd}  4n 20p 20p  3.98n  8n)
vt2 t2 0 pulse(0 {vdd}  8n 20p 20p  7.98n 16n)
vt3 t3 0 pulse(0 {vdd} 16n 20p 20p 15.98n 32n)
vt4 t4 0 pulse(0 {vdd} 32n 20p 20p 31.98n 64n)

* ---- units under test ----
vpad084 pad084 0 0.84
vpadmid padmid 0 {vddq/2}
xhigh pad084 en t4 t3 t2 t1 t0 vddq 0 odt_unit
xmid  padmid en t4 t3 t2 t1 t0 vddq 0 odt_unit

* ---- analysis ----
.tran 10p 64n
.control
set num_threads=1
run
linearize i(vpad084) i(vpadmid) v(padmid) v(vddq)
let vq = v(vddq)[length(v(vddq))-1]
let vmid = v(padmid)[length(v(padmid))-1]
let rcode = vector(32)
let rcodemid = vector(32)
let code = 0
while code < 32
  let sample = (code + 1) * 200 - 20
  let rhigh = (vq - 0.84) / i(vpad084)[sample]
  let rmid = (vq - vmid) / i(vpadmid)[sample]
  let rcode[code] = rhigh
  let rcodemid[code] = rmid
  echo "r084_code$&code = $&rhigh"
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
echo "r084_at_code_240 = $&r240"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "code14_over_240 = $&ratio14"
let shift = 100 * abs(rcode / rcodemid - 1)
let shift_max = vecmax(shift)
echo "r084_vs_mid_max_pct = $&shift_max"
.endc
.end
