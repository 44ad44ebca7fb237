dff setup and clock-to-q, rising and falling data

* ----------------------------------------------------------------------------
* dff_timing.sp : dff setup and clock-to-q sweep
* ----------------------------------------------------------------------------

* ---- supplies and clock ----
vvdd vdd 0 {vdd}
vrst rstsrc 0 pwl(0 0 0.30n 0 0.35n {vdd})
rrst rstsrc rstb 200
vck  cksrc 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rck  cksrc ck 50                                          $ real source impedance

* ---- data sweep ----
* Instance k sees data rise before the clock edge at 2.52 ns and fall before the
* edge at 4.52 ns, by the setup in its source name (s150 = 150 ps, n20 = -20 ps).
.param tr=40p
.param ta=2.52n tb=4.52n
.subckt stage ck rstb vdd q setup=0
vd  dsrc 0 pwl(0 0 {ta-setup-tr/2} 0 {ta-setup+tr/2} {vdd} {tb-setup-tr/2} {vdd} {tb-setup+tr/2} 0)
rd  dsrc d 200
xff d ck rstb q vdd 0 dff
xld q ck rstb ql vdd 0 dff                               $ next stage is another flop
.ends stage
x1  ck rstb vdd q1 stage setup=150p
x2  ck rstb vdd q2 stage setup=100p
x3  ck rstb vdd q3 stage setup=80p
x4  ck rstb vdd q4 stage setup=60p
x5  ck rstb vdd q5 stage setup=50p
x6  ck rstb vdd q6 stage setup=40p
x7  ck rstb vdd q7 stage setup=30p
x8  ck rstb vdd q8 stage setup=20p
x9  ck rstb vdd q9 stage setup=10p
x10 ck rstb vdd q10 stage setup=0p
x11 ck rstb vdd q11 stage setup=-10p
x12 ck rstb vdd q12 stage setup=-20p

* ---- analysis ----
.tran 1p 5.5n
.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2
compose setups values 150 100 80 60 50 40 30 20 10 0 (-10) (-20)
let tcq_rise = vector(12)*0
let tcq_fall = vector(12)*0
let k = 0
meas tran tcka when v(ck)=$&vhalf rise=2
meas tran tckb when v(ck)=$&vhalf rise=3
foreach n 1 2 3 4 5 6 7 8 9 10 11 12
  let tcq_rise[k] = 1e6
  let tcq_fall[k] = 1e6
  meas tran qa find v(q$n) at=3.4n
  if qa > vhalf
    meas tran tq when v(q$n)=$&vhalf rise=1 from=2.4n to=3.5n
    let tcq_rise[k] = (tq - tcka)*1e12
  end
  meas tran qc find v(q$n) at=4.4n
  meas tran qb find v(q$n) at=5.4n
  if qb < vhalf and qc > vhalf
    meas tran tq when v(q$n)=$&vhalf fall=1 from=4.4n to=5.5n
    let tcq_fall[k] = (tq - tckb)*1e12
  end
  let k = k + 1
end

* clock-to-q at the longest setup, then the shortest setup within 10% of it
let tcq_ps = max(tcq_rise[0], tcq_fall[0])
let kstar = 0
let k = 0
let found = 1
while k < 12
  let s = setups[k]
  let r = tcq_rise[k]
  let f = tcq_fall[k]
  echo "sweep: setup $&s ps, clock-to-q rise $&r ps, fall $&f ps"
  if found > 0
    if tcq_rise[k] <= 1.1*tcq_rise[0]
      if tcq_fall[k] <= 1.1*tcq_fall[0]
        let kstar = k
      else
        let found = 0
      end
    else
      let found = 0
    end
  end
  let k = k + 1
end
let setup_ps = setups[kstar]
let total_ps = setup_ps + max(tcq_rise[kstar], tcq_fall[kstar])
echo "dff_tcq_ps = $&tcq_ps"
echo "dff_setup_ps = $&setup_ps"
echo "dff_setup_plus_tcq_ps = $&total_ps"
.endc
.end
