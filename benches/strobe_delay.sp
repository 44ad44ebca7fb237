strobe delay per code, dqs_rx input to the slicer clocks

* ---- supplies and stimulus ----
* DRAM strobe pair: 0.48 to 1.20 V POD levels behind 40 ohm pull-down and
* 60 ohm termination (24 ohm Thevenin), 80 ps edges, 800 MHz.
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
vst   srct 0 pulse(0.48 1.20 200p 80p 80p 545p 1.25n)
vsc   srcc 0 pulse(1.20 0.48 200p 80p 80p 545p 1.25n)
rst   srct dqs_t 24
rsc   srcc dqs_c 24
cpt   dqs_t 0 200f                                      $ pad and ESD
cpc   dqs_c 0 200f

* code bits, MSB first
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* ---- strobe path ----
xbias en nbias vdd 0 rx_bias
.include spice/dqs_rx.sp
.include spice/dqs_delay.sp
xrx   dqs_t dqs_c en nbias dqs vdd 0 dqs_rx
xgate dqs en gated gatedb vdd 0 dqs_gate
xdly  gated dqs_d dqs_db c5 c4 c3 c2 c1 c0 vdd 0 dqs_delay

* slicer clock, deserialiser clock and wiring on each phase
cld   dqs_d  0 45f
cldb  dqs_db 0 45f

* ---- analysis ----
.control
set num_threads=1
let delay  = vector(64)*0
let duty   = vector(64)*0
let skew   = vector(64)*0
let failed = 0
let tstop = 4.5n
let line0 = 0
let s0 = 0
let vlevel = 0
let code = 0
while code < 64
  let b5 = floor(code/32) % 2
  let b4 = floor(code/16) % 2
  let b3 = floor(code/8) % 2
  let b2 = floor(code/4) % 2
  let b1 = floor(code/2) % 2
  let b0 = code % 2
  let l5 = b5*vlevel
  let l4 = b4*vlevel
  let l3 = b3*vlevel
  let l2 = b2*vlevel
  let l1 = b1*vlevel
  let l0 = b0*vlevel
  alter vc5 dc = $&l5
  alter vc4 dc = $&l4
  alter vc3 dc = $&l3
  alter vc2 dc = $&l2
  alter vc1 dc = $&l1
  alter vc0 dc = $&l0
  tran 10p $&tstop

  * code 0 runs first, so the supply level is known before any bit is set
  let vlevel = v(vdd)[0]
  let vdiff = v(dqs_t) - v(dqs_c)
  let vmid  = 0.5*v(vdd)[0]

  * a failed measure leaves its preset, which the check below counts
  let t_in = -1
  let t_in2 = -1
  let t_gate = -1
  let t_amp = -1
  let t_rise = -1
  let t_fall = -1
  let t_bfal = -1
  meas tran t_in   when vdiff=0 rise=2
  meas tran t_in2  when vdiff=0 rise=3
  meas tran t_gate when v(gated)=$&vmid rise=2
  let vamp  = v(xrx.ampp) - v(xrx.ampn)
  meas tran t_amp  when vamp=0 rise=2
  meas tran t_rise when v(dqs_d)=$&vmid rise=2
  meas tran t_fall when v(dqs_d)=$&vmid fall=2
  meas tran t_bfal when v(dqs_db)=$&vmid fall=2
  let d = t_rise - t_in
  if t_in < 0 | t_in2 < 0 | t_gate < 0 | t_amp < 0 | t_rise < 0 | t_fall < 0 | t_bfal < 0
    let failed = failed + 1
  end
  let delay[code] = d*1e12
  let duty[code]  = (t_fall - t_rise - 0.5*(t_in2 - t_in))*1e12
  let skew[code]  = (t_bfal - t_rise)*1e12
  if code = 0
    let line0 = (t_rise - t_gate)*1e12
    let s0 = (t_rise - t_amp)*1e12
  end
  let cd = code
  let dc = delay[code]
  let du = duty[code]
  let sk = skew[code]
  echo "delay_ps_code$&cd = $&dc"
  echo "duty_ps_code$&cd = $&du"
  echo "skew_ps_code$&cd = $&sk"
  let tstop = 3.3e-9 + d
  setplot const
  let code = code + 1
  destroy all
end
let reversals = 0
let max_step  = 0
let min_step  = 1e6
let k = 1
while k < 64
  let step = delay[k] - delay[k-1]
  if step <= 0
    let reversals = reversals + 1
  end
  if step > max_step
    let max_step = step
  end
  if step < min_step
    let min_step = step
  end
  let k = k + 1
end
let range   = delay[63] - delay[0]
let delay0  = delay[0]
let dutymax = vecmax(abs(duty))
let skewmax = vecmax(abs(skew))
echo "failed_codes = $&failed"
echo "reversals = $&reversals"
echo "max_step_ps = $&max_step"
echo "min_step_ps = $&min_step"
echo "range_ps = $&range"
echo "delay0_ps = $&delay0"
echo "line0_ps = $&line0"
echo "s0_ps = $&s0"
echo "duty_error_max_ps = $&dutymax"
echo "out_outb_skew_max_ps = $&skewmax"
.endc
.end
