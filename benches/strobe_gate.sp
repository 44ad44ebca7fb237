strobe gate opening and closing around a read burst

* ---- supplies and stimulus ----
* Both pads idle at VDDQ with a 20 mV wiggle on DQS_t, so the receiver output
* is undefined there. Preamble from 2.0 ns (one tCK of DQS_t low), four strobe
* cycles from 3.25 ns, postamble of half a tCK, then idle again. The 24 ohm
* source is the DRAM's 40 ohm pull-down against the 60 ohm termination.
vvdd  vdd 0 {vdd}
vrxen rxen 0 {vdd}
vst   srct 0 pwl(0p {vddq} 300p {vddq} 380p {vddq-0.01} 600p {vddq-0.01} 680p {vddq+0.01}
+ 900p {vddq+0.01} 980p {vddq-0.01} 1200p {vddq-0.01} 1280p {vddq+0.01} 1500p {vddq+0.01}
+ 1580p {vddq-0.01} 1800p {vddq-0.01} 1880p {vddq+0.01} 2000p {vddq+0.01} 2080p {0.4*vddq}
+ 3210p {0.4*vddq} 3290p {vddq} 3835p {vddq} 3915p {0.4*vddq} 4460p {0.4*vddq} 4540p {vddq}
+ 5085p {vddq} 5165p {0.4*vddq} 5710p {0.4*vddq} 5790p {vddq} 6335p {vddq} 6415p {0.4*vddq}
+ 6960p {0.4*vddq} 7040p {vddq} 7585p {vddq} 7665p {0.4*vddq} 8210p {0.4*vddq} 8410p {vddq}
+ 8800p {vddq} 8880p {vddq-0.01} 9100p {vddq-0.01} 9180p {vddq+0.01} 9400p {vddq+0.01}
+ 9480p {vddq-0.01} 9700p {vddq-0.01} 9780p {vddq+0.01} 10000p {vddq+0.01} 10080p {vddq-0.01})
vsc   srcc 0 pwl(0p {vddq} 3210p {vddq} 3290p {0.4*vddq} 3835p {0.4*vddq} 3915p {vddq}
+ 4460p {vddq} 4540p {0.4*vddq} 5085p {0.4*vddq} 5165p {vddq} 5710p {vddq} 5790p {0.4*vddq}
+ 6335p {0.4*vddq} 6415p {vddq} 6960p {vddq} 7040p {0.4*vddq} 7585p {0.4*vddq} 7665p {vddq})
rst   srct dqs_t 24
rsc   srcc dqs_c 24
cpt   dqs_t 0 200f                                      $ pad and ESD
cpc   dqs_c 0 200f

* gate enable: rises mid-preamble, falls mid-postamble
vgen  gsrc 0 pwl(0 0 2600p 0 2660p {vdd} 7900p {vdd} 7960p 0)
rgen  gsrc gate_en 200

* ---- strobe path, delay line at code 0 and at code 63 ----
xbias rxen nbias vdd 0 rx_bias
.include spice/dqs_rx.sp
.include spice/dqs_delay.sp
xrx   dqs_t dqs_c rxen nbias dqs vdd 0 dqs_rx
xgate dqs gate_en gated gatedb vdd 0 dqs_gate
xdly  gated dqs_d dqs_db 0 0 0 0 0 0 vdd 0 dqs_delay
xdlyf gated dqsf_d dqsf_db vdd vdd vdd vdd vdd vdd vdd 0 dqs_delay
cld   dqs_d   0 45f
cldb  dqs_db  0 45f
cldf  dqsf_d  0 45f
cldfb dqsf_db 0 45f

* ---- analysis ----
.tran 5p 13.5n
.control
set num_threads=1
run
let vlo  = 0.1*v(vdd)[0]
let vmid = 0.5*v(vdd)[0]
let vhi  = 0.9*v(vdd)[0]
let npts = length(time)
let expected = 4
echo "expected_pulses = $&expected"

* count rising crossings at three levels, a runt shows as unequal counts
let sig  = v(gated)
let g_lo  = (sig[1,npts-1] gt vlo) - (sig[0,npts-2] gt vlo)
let g_mid = (sig[1,npts-1] gt vmid) - (sig[0,npts-2] gt vmid)
let g_hi  = (sig[1,npts-1] gt vhi) - (sig[0,npts-2] gt vhi)
let gate_rises_10pct = mean(g_lo gt 0)*length(g_lo)
let gate_rises_50pct = mean(g_mid gt 0)*length(g_mid)
let gate_rises_90pct = mean(g_hi gt 0)*length(g_hi)
let sig  = v(dqs_d)
let d_lo  = (sig[1,npts-1] gt vlo) - (sig[0,npts-2] gt vlo)
let d_mid = (sig[1,npts-1] gt vmid) - (sig[0,npts-2] gt vmid)
let d_hi  = (sig[1,npts-1] gt vhi) - (sig[0,npts-2] gt vhi)
let out_rises_10pct = mean(d_lo gt 0)*length(d_lo)
let out_rises_50pct = mean(d_mid gt 0)*length(d_mid)
let out_rises_90pct = mean(d_hi gt 0)*length(d_hi)
let sig  = v(dqsf_d)
let f_lo  = (sig[1,npts-1] gt vlo) - (sig[0,npts-2] gt vlo)
let f_mid = (sig[1,npts-1] gt vmid) - (sig[0,npts-2] gt vmid)
let f_hi  = (sig[1,npts-1] gt vhi) - (sig[0,npts-2] gt vhi)
let out63_rises_10pct = mean(f_lo gt 0)*length(f_lo)
let out63_rises_50pct = mean(f_mid gt 0)*length(f_mid)
let out63_rises_90pct = mean(f_hi gt 0)*length(f_hi)
echo "gate_rises_10pct = $&gate_rises_10pct"
echo "gate_rises_50pct = $&gate_rises_50pct"
echo "gate_rises_90pct = $&gate_rises_90pct"
echo "out_rises_10pct = $&out_rises_10pct"
echo "out_rises_50pct = $&out_rises_50pct"
echo "out_rises_90pct = $&out_rises_90pct"
echo "out63_rises_10pct = $&out63_rises_10pct"
echo "out63_rises_50pct = $&out63_rises_50pct"
echo "out63_rises_90pct = $&out63_rises_90pct"

* receiver output toggles while idle, which the gate must hold off
meas tran rx_idle_max max v(dqs) from=0 to=1.9n
meas tran rx_idle_min min v(dqs) from=0 to=1.9n
let rx_idle_swing_mv = (rx_idle_max - rx_idle_min)*1e3
echo "rx_idle_swing_mv = $&rx_idle_swing_mv"

* closed gate, before the preamble and after the postamble
meas tran gate_pre_max  max v(gated) from=0 to=2.6n
meas tran gate_post_max max v(gated) from=9.0n to=11n
meas tran out_pre_max   max v(dqs_d) from=0 to=3.0n
meas tran out_post_max  max v(dqs_d) from=10.2n to=13.5n
meas tran out63_pre_max  max v(dqsf_d) from=0 to=3.0n
meas tran out63_post_max max v(dqsf_d) from=12.8n to=13.5n
let a = gate_pre_max
let b = gate_post_max
let c = out_pre_max
let e = out_post_max
let closed_max = a
if b > closed_max
  let closed_max = b
end
if c > closed_max
  let closed_max = c
end
if e > closed_max
  let closed_max = e
end
if out63_pre_max > closed_max
  let closed_max = out63_pre_max
end
if out63_post_max > closed_max
  let closed_max = out63_post_max
end
let closed_max_mv = closed_max*1e3
echo "closed_max_mv = $&closed_max_mv"

* narrowest pulse at the slicer clock, high and low, over the burst
let narrowest = 1
let k = 1
while k <= out_rises_50pct
  meas tran tr when v(dqs_d)=$&vmid rise=$&k
  meas tran tf when v(dqs_d)=$&vmid fall=$&k
  let high = tf - tr
  if high < narrowest
    let narrowest = high
  end
  if k < out_rises_50pct
    let kn = k + 1
    meas tran tn when v(dqs_d)=$&vmid rise=$&kn
    let low = tn - tf
    if low < narrowest
      let narrowest = low
    end
  end
  let k = k + 1
end
let narrowest_pulse_ps = narrowest*1e12
echo "narrowest_pulse_ps = $&narrowest_pulse_ps"

let narrowest = 1
let k = 1
while k <= out63_rises_50pct
  meas tran tr when v(dqsf_d)=$&vmid rise=$&k
  meas tran tf when v(dqsf_d)=$&vmid fall=$&k
  let high = tf - tr
  if high < narrowest
    let narrowest = high
  end
  if k < out63_rises_50pct
    let kn = k + 1
    meas tran tn when v(dqsf_d)=$&vmid rise=$&kn
    let low = tn - tf
    if low < narrowest
      let narrowest = low
    end
  end
  let k = k + 1
end
let narrowest_pulse63_ps = narrowest*1e12
echo "narrowest_pulse63_ps = $&narrowest_pulse63_ps"
.endc
.end
