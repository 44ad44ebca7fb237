rx_bias start-up from en and power-down current

* ---- supplies and enable ----
vvdd  vdd 0 {vdd}
vens  ens 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
rens  ens en 200
xbias en nbias vdd 0 rx_bias

* ---- both receivers on one bias line, data and strobe ----
vcm   cm 0 0.84
xdq   cm cm en nbias dqp dqn vdd 0 rx_preamp
xdqs  cm cm en nbias dsp dsn vdd 0 rx_preamp
xconv dsp dsn en nbias dso vdd 0 dqs_conv
cdqp  dqp 0 30f
cdqn  dqn 0 30f
cdsp  dsp 0 30f
cdsn  dsn 0 30f
cdso  dso 0 8f

* ---- Vref ladder at code 32, on through idle ----
vvddq vddq 0 {vddq}
vc5   c5 0 {vddq}
xvref c5 0 0 0 0 0 vref vddq 0 vref_ladder

.tran 50p 400n
.control
set num_threads=1
run
meas tran idle_current avg i(vvdd) from=5n to=19n
meas tran ladder_current avg i(vvddq) from=5n to=19n
meas tran nbias_final find v(nbias) at=390n
let low_band = 0.99*nbias_final
let high_band = 1.01*nbias_final
let error = abs(v(nbias) - nbias_final)
let band = 0.01*nbias_final
set band_v = "$&band"
let tready = -1
meas tran tready when error=$band_v cross=last from=20n to=390n
meas tran tail_final find v(xdq.tailg) at=390n
let tail_error = abs(v(xdq.tailg) - tail_final)
let tail_band = 0.01*tail_final
set tail_band_v = "$&tail_band"
let ttail = -1
meas tran ttail when tail_error=$tail_band_v cross=last from=20n to=390n
let tail_start_ns = (ttail - 20n)*1e9
let ladder_idle_ua = -1e6*ladder_current
let start_ns = (tready - 20n)*1e9
let idle_na = -1e9*idle_current
let nbias_mv = 1000*nbias_final
meas tran on_current avg i(vvdd) from=350n to=390n
let on_ua = -1e6*on_current
echo "bias_start_ns = $&start_ns"
echo "nbias_mv = $&nbias_mv"
echo "supply_on_ua = $&on_ua"
echo "supply_off_na = $&idle_na"
echo "preamp_tail_start_ns = $&tail_start_ns"
echo "ladder_idle_ua = $&ladder_idle_ua"
.endc
.end
