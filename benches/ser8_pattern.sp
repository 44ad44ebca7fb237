ser8 serialising eight PRBS7 words into a predriver load

* ----------------------------------------------------------------------------
* ser8_pattern.sp : ser8 bit order, errors and latency on 64 bits
* ----------------------------------------------------------------------------

.include spice/ser8.sp

* ---- supplies, clocks and reset ----
vvdd  vdd 0 {vdd}
vck   cksrc  0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
vckb  ckbsrc 0 pulse({vdd} 0 0.3n 50p 50p 575p 1.25n)
rck   cksrc  ck  50                                       $ real source impedance
rckb  ckbsrc ckb 50
vrst  rstsrc 0 pwl(0 0 2.1n 0 2.15n {vdd})
rrst  rstsrc rstb 200

* ---- word sources ----
* Word k (bits 8k to 8k+7 of PRBS7 from the all-ones seed, d0 first) is set up
* about 2.5 ns ahead of the second wclk rising edge after reset plus k words.
vb0 b0src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0 23.275n 0 23.325n 0 28.275n 0 28.325n {vdd} 33.275n {vdd} 33.325n 0 38.275n 0 38.325n {vdd} 43.275n {vdd} 43.325n {vdd} 48.275n {vdd} 48.325n 0)
rb0 b0src b0 200
vb1 b1src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0 23.275n 0 23.325n {vdd} 28.275n {vdd} 28.325n {vdd} 33.275n {vdd} 33.325n {vdd} 38.275n {vdd} 38.325n {vdd} 43.275n {vdd} 43.325n {vdd} 48.275n {vdd} 48.325n 0)
rb1 b1src b1 200
vb2 b2src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0 23.275n 0 23.325n 0 28.275n 0 28.325n {vdd} 33.275n {vdd} 33.325n 0 38.275n 0 38.325n 0 43.275n 0 43.325n {vdd} 48.275n {vdd} 48.325n 0)
rb2 b2src b2 200
vb3 b3src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n {vdd} 23.275n {vdd} 23.325n {vdd} 28.275n {vdd} 28.325n 0 33.275n 0 33.325n {vdd} 38.275n {vdd} 38.325n {vdd} 43.275n {vdd} 43.325n {vdd} 48.275n {vdd} 48.325n 0)
rb3 b3src b3 200
vb4 b4src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n {vdd} 23.275n {vdd} 23.325n 0 28.275n 0 28.325n 0 33.275n 0 33.325n {vdd} 38.275n {vdd} 38.325n 0 43.275n 0 43.325n {vdd} 48.275n {vdd} 48.325n 0)
rb4 b4src b4 200
vb5 b5src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n {vdd} 18.275n {vdd} 18.325n 0 23.275n 0 23.325n 0 28.275n 0 28.325n {vdd} 33.275n {vdd} 33.325n 0 38.275n 0 38.325n {vdd} 43.275n {vdd} 43.325n 0 48.275n 0 48.325n 0)
rb5 b5src b5 200
vb6 b6src 0 pwl(0 0 8.275n 0 8.325n {vdd} 13.275n {vdd} 13.325n 0 18.275n 0 18.325n 0 23.275n 0 23.325n 0 28.275n 0 28.325n 0 33.275n 0 33.325n 0 38.275n 0 38.325n 0 43.275n 0 43.325n {vdd} 48.275n {vdd} 48.325n 0)
rb6 b6src b6 200
vb7 b7src 0 pwl(0 0 8.275n 0 8.325n 0 13.275n 0 13.325n 0 18.275n 0 18.325n 0 23.275n 0 23.325n {vdd} 28.275n {vdd} 28.325n 0 33.275n 0 33.325n {vdd} 38.275n {vdd} 38.325n 0 43.275n 0 43.325n 0 48.275n 0 48.325n 0)
rb7 b7src b7 200

* ---- launch flops on wclk ----
xlaunch0 b0 wclk rstb d0 vdd 0 dff
xlaunch1 b1 wclk rstb d1 vdd 0 dff
xlaunch2 b2 wclk rstb d2 vdd 0 dff
xlaunch3 b3 wclk rstb d3 vdd 0 dff
xlaunch4 b4 wclk rstb d4 vdd 0 dff
xlaunch5 b5 wclk rstb d5 vdd 0 dff
xlaunch6 b6 wclk rstb d6 vdd 0 dff
xlaunch7 b7 wclk rstb d7 vdd 0 dff
cwclk wclk 0 20f                                          $ word clock wiring to the write logic

* ---- serialiser and its load ----
xdut  d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb q wclk vdd 0 ser8
cload q 0 15f                                             $ one tx_predrv input

* ---- analysis ----
.tran 5p 58n
.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2

* latency from the wclk edge that launches word 0 to its first bit at q
meas tran twclk when v(wclk)=$&vhalf rise=2
meas tran tq0 when v(q)=$&vhalf rise=1 from=$&twclk
let latency_ps = (tq0 - twclk)*1e12
let latency_ui = latency_ps/625

* bits read back at the centre of each UI
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let errors = 0
let i = 0
while i < 64
  let ts = tq0 + (i + 0.5)*625e-12
  meas tran vbit find v(q) at=$&ts
  let got = vbit > vhalf
  let want = expected[i]
  if abs(got - want) > 0.5
    let errors = errors + 1
  end
  let i = i + 1
end
echo "ser8_bits = 64"
echo "ser8_errors = $&errors"
echo "ser8_latency_ps = $&latency_ps"
echo "ser8_latency_ui = $&latency_ui"
.endc
.end
