mux2 last stage at 800 MHz into a predriver load

* ----------------------------------------------------------------------------
* mux2_edges.sp : mux2 data order and edge matching at 800 MHz
* ----------------------------------------------------------------------------

* ---- supplies and clock ----
vvdd  vdd 0 {vdd}
vck   cksrc  0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
vckb  ckbsrc 0 pulse({vdd} 0 0.3n 50p 50p 575p 1.25n)
rck   cksrc  ck  50                                       $ real source impedance
rckb  ckbsrc ckb 50

* ---- data, changing 250 ps after each rising ck edge ----
* Eight cycles carry the bits 1011001110001010 (d0 takes the even ones), then
* four cycles of d0 = 1 and d1 = 0 give a clock pattern for the edge figures.
vd0   d0src 0 pwl(0 0 0.525n 0 0.575n {vdd} 1.775n {vdd} 1.825n {vdd} 3.025n {vdd} 3.075n 0 4.275n 0 4.325n {vdd} 5.525n {vdd} 5.575n {vdd} 6.775n {vdd} 6.825n 0 8.025n 0 8.075n {vdd} 9.275n {vdd} 9.325n {vdd} 10.525n {vdd} 10.575n {vdd} 11.775n {vdd} 11.825n {vdd} 13.025n {vdd} 13.075n {vdd} 14.275n {vdd} 14.325n {vdd})
vd1   d1src 0 pwl(0 0 0.525n 0 0.575n 0 1.775n 0 1.825n {vdd} 3.025n {vdd} 3.075n 0 4.275n 0 4.325n {vdd} 5.525n {vdd} 5.575n 0 6.775n 0 6.825n 0 8.025n 0 8.075n 0 9.275n 0 9.325n 0 10.525n 0 10.575n 0 11.775n 0 11.825n 0 13.025n 0 13.075n 0 14.275n 0 14.325n 0)
rd0   d0src d0 200                                        $ previous mux stage output
rd1   d1src d1 200

* ---- mux under test and its load ----
xdut  d0 d1 ck ckb q vdd 0 mux2
cload q 0 15f                                             $ one tx_predrv input

* ---- analysis ----
.tran 2p 15.5n
.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.2
let vhi = v(vdd)[0]*0.8

* bit order: d0 of cycle k shows from the falling ck edge, d1 from the next rising edge
compose expected values 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0
let errors = 0
let i = 0
while i < 16
  let ts = 0.95e-9 + 0.3125e-9 + 0.625e-9*i + 0.15e-9
  meas tran vbit find v(q) at=$&ts
  let got = vbit > vhalf
  let want = expected[i]
  if abs(got - want) > 0.5
    let errors = errors + 1
  end
  let i = i + 1
end

* edges in the clock pattern, cycles 9 to 11
meas tran trise trig v(q) val=$&vlo rise=1 from=11.3n targ v(q) val=$&vhi rise=1 from=11.3n
meas tran tfall trig v(q) val=$&vhi fall=1 from=11.3n targ v(q) val=$&vlo fall=1 from=11.3n
meas tran tck_fall when v(ck)=$&vhalf fall=1 from=11.3n
meas tran tq_rise  when v(q)=$&vhalf rise=1 from=11.3n
meas tran tck_rise when v(ck)=$&vhalf rise=1 from=$&tq_rise
meas tran tq_fall  when v(q)=$&vhalf fall=1 from=$&tck_rise
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let edge_mismatch_ps = abs(rise_ps - fall_ps)
let delay_rise_ps = (tq_rise - tck_fall)*1e12
let delay_fall_ps = (tq_fall - tck_rise)*1e12
let delay_mismatch_ps = abs(delay_rise_ps - delay_fall_ps)
echo "mux2_bits = 16"
echo "mux2_errors = $&errors"
echo "mux2_rise_ps = $&rise_ps"
echo "mux2_fall_ps = $&fall_ps"
echo "mux2_edge_mismatch_ps = $&edge_mismatch_ps"
echo "mux2_delay_rise_ps = $&delay_rise_ps"
echo "mux2_delay_fall_ps = $&delay_fall_ps"
echo "mux2_delay_mismatch_ps = $&delay_mismatch_ps"
.endc
.end
