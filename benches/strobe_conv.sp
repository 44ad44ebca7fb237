dqs_conv duty error from a differential strobe

* ---- supplies and stimulus ----
* 800 MHz strobe, 0.25 V differential about 0.80 V, 60 ps edges
vvdd  vdd 0 {vdd}
ven   ensrc 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)          $ disabled for the last 2 ns
ren   ensrc en 200
vsp   srcp 0 pulse(0.675 0.925 200p 60p 60p 565p 1.25n)
vsn   srcn 0 pulse(0.925 0.675 200p 60p 60p 565p 1.25n)
rsp   srcp inp 2.2k                                     $ preamp load resistance
rsn   srcn inn 2.2k
cinp  inp 0 20f                                         $ preamp drain and wiring
cinn  inn 0 20f

* ---- bias on its own supply, so vvdd carries the converter alone ----
vvddb vddb 0 {vdd}
xbias en nbias vddb 0 rx_bias

xdut  inp inn en nbias out vdd 0 dqs_conv
cout  out  0 8f                                         $ gate input

* ---- analysis ----
.tran 1p 9n
.control
set num_threads=1
run
let vdiff = v(inp) - v(inn)
let vmid = 0.5*v(vdd)[0]
meas tran t_in_r   when vdiff=0 rise=4
meas tran t_in_f   when vdiff=0 fall=4
meas tran t_out_r  when v(out)=$&vmid rise=4
meas tran t_out_f  when v(out)=$&vmid fall=4
meas tran t_out_r2 when v(out)=$&vmid rise=5
let tpd_rise_ps = (t_out_r - t_in_r)*1e12
let tpd_fall_ps = (t_out_f - t_in_f)*1e12
let period = t_out_r2 - t_out_r
let high = t_out_f - t_out_r
let duty_error_ps = (high - period/2)*1e12
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "duty_error_ps = $&duty_error_ps"

* supply current over three enabled strobe cycles
meas tran conv_current avg i(vvdd) from=2.5n to=6.25n
let conv_supply_ua = -1e6*conv_current
echo "conv_supply_ua = $&conv_supply_ua"

* parked level once disabled: out low
meas tran out_parked  find v(out)  at=8.9n
let out_parked_mv  = out_parked*1e3
echo "out_parked_mv = $&out_parked_mv"
.endc
.end
