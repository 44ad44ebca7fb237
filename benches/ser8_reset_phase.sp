ser8 word clock phase for four reset release times

* ----------------------------------------------------------------------------
* ser8_reset_phase.sp : wclk phase against reset release time
* ----------------------------------------------------------------------------

.include spice/ser8.sp

* ---- supplies and clocks ----
.param tr=50p
vvdd  vdd 0 {vdd}
vck   cksrc  0 pulse(0 {vdd} 0.3n {tr} {tr} 575p 1.25n)
vckb  ckbsrc 0 pulse({vdd} 0 0.3n {tr} {tr} 575p 1.25n)
rck   cksrc  ck  50                                       $ real source impedance
rckb  ckbsrc ckb 50

* ---- one serialiser per release time ----
.subckt release ck ckb vdd wclk trel=2n
vrst  rstsrc 0 pwl(0 0 {trel} 0 {trel+tr} {vdd})
rrst  rstsrc rstb 200
xlaunch0 0 wclk rstb d0 vdd 0 dff
xlaunch1 0 wclk rstb d1 vdd 0 dff
xlaunch2 0 wclk rstb d2 vdd 0 dff
xlaunch3 0 wclk rstb d3 vdd 0 dff
xlaunch4 0 wclk rstb d4 vdd 0 dff
xlaunch5 0 wclk rstb d5 vdd 0 dff
xlaunch6 0 wclk rstb d6 vdd 0 dff
xlaunch7 0 wclk rstb d7 vdd 0 dff
cwclk wclk 0 20f                                          $ word clock wiring to the write logic
xdut  d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb q wclk vdd 0 ser8
cload q 0 15f                                             $ one tx_predrv input
.ends release

* Releases fall in four successive ck cycles, each well away from a ck edge.
x1 ck ckb vdd wclk1 release trel=2.0n
x2 ck ckb vdd wclk2 release trel=3.3n
x3 ck ckb vdd wclk3 release trel=4.6n
x4 ck ckb vdd wclk4 release trel=5.9n

* ---- measurement check ----
* An ideal 200 MHz edge 400 ps after the fourth ck rise of each word must
* read back as 4150 ps.
vknown wclk5 0 pulse(0 {vdd} 4.45n {tr} {tr} 2.45n 5n)

* ---- analysis ----
.tran 5p 27n
.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2
let failures = 0
let tck0 = -1
meas tran tck0 when v(ck)=$&vhalf rise=1
if tck0 < 0
  let failures = failures + 1
end

* phase of the first wclk rise after 15 ns, modulo four ck cycles
let phase_ps = vector(5)
foreach n 1 2 3 4 5
  let tw = -1
  let tw_next = -1
  let tck = -1
  meas tran tw when v(wclk$n)=$&vhalf rise=1 from=15n
  meas tran tw_next when v(wclk$n)=$&vhalf rise=2 from=15n
  let tfrom = tw - 1.3n
  meas tran tck when v(ck)=$&vhalf rise=last from=$&tfrom to=$&tw
  let period_ps = (tw_next - tw)*1e12
  if tw < 0 | tw_next < 0 | tck < 0 | abs(period_ps - 5000) > 50
    echo "wclk$n has no 200 MHz edges after 15 ns"
    let failures = failures + 1
  end
  let cycle = floor((tck - tck0)/1.25n + 0.5)
  let index = $n - 1
  let phase_ps[index] = (cycle - 4*floor(cycle/4))*1250 + (tw - tck)*1e12
end

let known_error_ps = phase_ps[4] - 4150
if abs(known_error_ps) > 20
  echo "phase of the known edge is off by $&known_error_ps ps"
  let failures = failures + 1
end

* spread over the four serialisers
let phases = phase_ps[0,3]
let spread_ps = vecmax(phases) - vecmin(phases)
if failures > 0
  echo "reset_phase_spread_ps = failed"
else
  let phase1 = phase_ps[0]
  let phase2 = phase_ps[1]
  let phase3 = phase_ps[2]
  let phase4 = phase_ps[3]
  echo "reset_phase_ps_1 = $&phase1"
  echo "reset_phase_ps_2 = $&phase2"
  echo "reset_phase_ps_3 = $&phase3"
  echo "reset_phase_ps_4 = $&phase4"
  echo "reset_phase_known_error_ps = $&known_error_ps"
  echo "reset_phase_spread_ps = $&spread_ps"
end
.endc
.end
