read gate timing: capture margin, opening and closing per gate code

* ---- cells above the leaves ----
.include spice/ser8.sp
.include spice/gate_ctl.sp

* ---- supplies ----
vvdd vdd 0 {vdd}

* ---- 800 MHz phases, 50 ps edges, 50 ohm into each timing cell ----
vck0   ck0s   0 pulse(0 {vdd} 0p     50p 50p 575p 1250p)
vck90  ck90s  0 pulse(0 {vdd} 312.5p 50p 50p 575p 1250p)
vck180 ck180s 0 pulse(0 {vdd} 625p   50p 50p 575p 1250p)
vck270 ck270s 0 pulse(0 {vdd} 937.5p 50p 50p 575p 1250p)
rck0   ck0s   ck0   50
rck180 ck180s ck180 50
rck0_0    ck0s    ck0_0     50
rck90_0   ck90s   ck90_0    50
rck180_0  ck180s  ck180_0   50
rck270_0  ck270s  ck270_0   50
rck0_1    ck0s    ck0_1     50
rck90_1   ck90s   ck90_1    50
rck180_1  ck180s  ck180_1   50
rck270_1  ck270s  ck270_1   50
rck0_2    ck0s    ck0_2     50
rck90_2   ck90s   ck90_2    50
rck180_2  ck180s  ck180_2   50
rck270_2  ck270s  ck270_2   50
rck0_3    ck0s    ck0_3     50
rck90_3   ck90s   ck90_3    50
rck180_3  ck180s  ck180_3   50
rck270_3  ck270s  ck270_3   50
rck0_4    ck0s    ck0_4     50
rck90_4   ck90s   ck90_4    50
rck180_4  ck180s  ck180_4   50
rck270_4  ck270s  ck270_4   50
rck0_5    ck0s    ck0_5     50
rck90_5   ck90s   ck90_5    50
rck180_5  ck180s  ck180_5   50
rck270_5  ck270s  ck270_5   50
rck0_6    ck0s    ck0_6     50
rck90_6   ck90s   ck90_6    50
rck180_6  ck180s  ck180_6   50
rck270_6  ck270s  ck270_6   50
rck0_7    ck0s    ck0_7     50
rck90_7   ck90s   ck90_7    50
rck180_7  ck180s  ck180_7   50
rck270_7  ck270s  ck270_7   50
rck0_8    ck0s    ck0_8     50
rck90_8   ck90s   ck90_8    50
rck180_8  ck180s  ck180_8   50
rck270_8  ck270s  ck270_8   50
rck0_9    ck0s    ck0_9     50
rck90_9   ck90s   ck90_9    50
rck180_9  ck180s  ck180_9   50
rck270_9  ck270s  ck270_9   50
rck0_10   ck0s    ck0_10    50
rck90_10  ck90s   ck90_10   50
rck180_10 ck180s  ck180_10  50
rck270_10 ck270s  ck270_10  50
rck0_11   ck0s    ck0_11    50
rck90_11  ck90s   ck90_11   50
rck180_11 ck180s  ck180_11  50
rck270_11 ck270s  ck270_11  50
rck0_12   ck0s    ck0_12    50
rck90_12  ck90s   ck90_12   50
rck180_12 ck180s  ck180_12  50
rck270_12 ck270s  ck270_12  50
rck0_13   ck0s    ck0_13    50
rck90_13  ck90s   ck90_13   50
rck180_13 ck180s  ck180_13  50
rck270_13 ck270s  ck270_13  50
rck0_14   ck0s    ck0_14    50
rck90_14  ck90s   ck90_14   50
rck180_14 ck180s  ck180_14  50
rck270_14 ck270s  ck270_14  50
rck0_15   ck0s    ck0_15    50
rck90_15  ck90s   ck90_15   50
rck180_15 ck180s  ck180_15  50
rck270_15 ck270s  ck270_15  50

* ---- reset released at 2 ns ----
vrstb rstbs 0 pwl(0 0 2n 0 2.05n {vdd})
rrstb rstbs rstb 100

* ---- word clock from the serialiser, data idle high ----
xser vdd vdd vdd vdd vdd vdd vdd vdd ck0 ck180 rstb q wclk vdd 0 ser8
cq    q    0 15f
cwclk wclk 0 20f

* ---- the logic's launch flops on wclk, enable high for two word-clock periods ----
* The request changes well away from the wclk edges at every corner, so each
* flop launches it cleanly on the next edge. Each timing cell has its own flop
* and route, as in the lane.
vreq reqs 0 pwl(0 0 8.9n 0 9n {vdd} 18.9n {vdd} 19n 0)
rreq reqs req 100
xlaunch0  req wclk rstb enq0 vdd 0 dff
xlaunch1  req wclk rstb enq1 vdd 0 dff
xlaunch2  req wclk rstb enq2 vdd 0 dff
xlaunch3  req wclk rstb enq3 vdd 0 dff
xlaunch4  req wclk rstb enq4 vdd 0 dff
xlaunch5  req wclk rstb enq5 vdd 0 dff
xlaunch6  req wclk rstb enq6 vdd 0 dff
xlaunch7  req wclk rstb enq7 vdd 0 dff
xlaunch8  req wclk rstb enq8 vdd 0 dff
xlaunch9  req wclk rstb enq9 vdd 0 dff
xlaunch10 req wclk rstb enq10 vdd 0 dff
xlaunch11 req wclk rstb enq11 vdd 0 dff
xlaunch12 req wclk rstb enq12 vdd 0 dff
xlaunch13 req wclk rstb enq13 vdd 0 dff
xlaunch14 req wclk rstb enq14 vdd 0 dff
xlaunch15 req wclk rstb enq15 vdd 0 dff
ren0  enq0 en0 100
ren1  enq1 en1 100
ren2  enq2 en2 100
ren3  enq3 en3 100
ren4  enq4 en4 100
ren5  enq5 en5 100
ren6  enq6 en6 100
ren7  enq7 en7 100
ren8  enq8 en8 100
ren9  enq9 en9 100
ren10 enq10 en10 100
ren11 enq11 en11 100
ren12 enq12 en12 100
ren13 enq13 en13 100
ren14 enq14 en14 100
ren15 enq15 en15 100
cen0  en0 0 20f
cen1  en1 0 20f
cen2  en2 0 20f
cen3  en3 0 20f
cen4  en4 0 20f
cen5  en5 0 20f
cen6  en6 0 20f
cen7  en7 0 20f
cen8  en8 0 20f
cen9  en9 0 20f
cen10 en10 0 20f
cen11 en11 0 20f
cen12 en12 0 20f
cen13 en13 0 20f
cen14 en14 0 20f
cen15 en15 0 20f

* ---- one timing cell at each gate code, loaded by a strobe gate ----
xctl0  en0 ck0_0 ck90_0 ck180_0 ck270_0 rstb 0 0 0 0 open0 restartb0 vdd 0 gate_ctl
xctl1  en1 ck0_1 ck90_1 ck180_1 ck270_1 rstb 0 0 0 vdd open1 restartb1 vdd 0 gate_ctl
xctl2  en2 ck0_2 ck90_2 ck180_2 ck270_2 rstb 0 0 vdd 0 open2 restartb2 vdd 0 gate_ctl
xctl3  en3 ck0_3 ck90_3 ck180_3 ck270_3 rstb 0 0 vdd vdd open3 restartb3 vdd 0 gate_ctl
xctl4  en4 ck0_4 ck90_4 ck180_4 ck270_4 rstb 0 vdd 0 0 open4 restartb4 vdd 0 gate_ctl
xctl5  en5 ck0_5 ck90_5 ck180_5 ck270_5 rstb 0 vdd 0 vdd open5 restartb5 vdd 0 gate_ctl
xctl6  en6 ck0_6 ck90_6 ck180_6 ck270_6 rstb 0 vdd vdd 0 open6 restartb6 vdd 0 gate_ctl
xctl7  en7 ck0_7 ck90_7 ck180_7 ck270_7 rstb 0 vdd vdd vdd open7 restartb7 vdd 0 gate_ctl
xctl8  en8 ck0_8 ck90_8 ck180_8 ck270_8 rstb vdd 0 0 0 open8 restartb8 vdd 0 gate_ctl
xctl9  en9 ck0_9 ck90_9 ck180_9 ck270_9 rstb vdd 0 0 vdd open9 restartb9 vdd 0 gate_ctl
xctl10 en10 ck0_10 ck90_10 ck180_10 ck270_10 rstb vdd 0 vdd 0 open10 restartb10 vdd 0 gate_ctl
xctl11 en11 ck0_11 ck90_11 ck180_11 ck270_11 rstb vdd 0 vdd vdd open11 restartb11 vdd 0 gate_ctl
xctl12 en12 ck0_12 ck90_12 ck180_12 ck270_12 rstb vdd vdd 0 0 open12 restartb12 vdd 0 gate_ctl
xctl13 en13 ck0_13 ck90_13 ck180_13 ck270_13 rstb vdd vdd 0 vdd open13 restartb13 vdd 0 gate_ctl
xctl14 en14 ck0_14 ck90_14 ck180_14 ck270_14 rstb vdd vdd vdd 0 open14 restartb14 vdd 0 gate_ctl
xctl15 en15 ck0_15 ck90_15 ck180_15 ck270_15 rstb vdd vdd vdd vdd open15 restartb15 vdd 0 gate_ctl
xgate0  0 open0 gated0 gatedb0 vdd 0 dqs_gate
xgate1  0 open1 gated1 gatedb1 vdd 0 dqs_gate
xgate2  0 open2 gated2 gatedb2 vdd 0 dqs_gate
xgate3  0 open3 gated3 gatedb3 vdd 0 dqs_gate
xgate4  0 open4 gated4 gatedb4 vdd 0 dqs_gate
xgate5  0 open5 gated5 gatedb5 vdd 0 dqs_gate
xgate6  0 open6 gated6 gatedb6 vdd 0 dqs_gate
xgate7  0 open7 gated7 gatedb7 vdd 0 dqs_gate
xgate8  0 open8 gated8 gatedb8 vdd 0 dqs_gate
xgate9  0 open9 gated9 gatedb9 vdd 0 dqs_gate
xgate10 0 open10 gated10 gatedb10 vdd 0 dqs_gate
xgate11 0 open11 gated11 gatedb11 vdd 0 dqs_gate
xgate12 0 open12 gated12 gatedb12 vdd 0 dqs_gate
xgate13 0 open13 gated13 gatedb13 vdd 0 dqs_gate
xgate14 0 open14 gated14 gatedb14 vdd 0 dqs_gate
xgate15 0 open15 gated15 gatedb15 vdd 0 dqs_gate
crst0  restartb0 0 10f
crst1  restartb1 0 10f
crst2  restartb2 0 10f
crst3  restartb3 0 10f
crst4  restartb4 0 10f
crst5  restartb5 0 10f
crst6  restartb6 0 10f
crst7  restartb7 0 10f
crst8  restartb8 0 10f
crst9  restartb9 0 10f
crst10 restartb10 0 10f
crst11 restartb11 0 10f
crst12 restartb12 0 10f
crst13 restartb13 0 10f
crst14 restartb14 0 10f
crst15 restartb15 0 10f

* ---- analysis ----
.tran 5p 30n 0 20p
.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]

* launch and capture on ck90
meas tran t_en when v(en0)=$&vmid rise=1
let t_search = t_en - 4n
meas tran t_wclk when v(wclk)=$&vmid rise=1 td=$&t_search
meas tran t_ck0 when v(ck0_0)=$&vmid rise=1
meas tran t_ck90 when v(ck90_0)=$&vmid rise=1
let capture = t_ck90 + 1.25n*ceil((t_en - t_ck90)/1.25n)
let made_wclk = t_ck0 + 1.25n*floor((t_wclk - t_ck0)/1.25n)
let wclk_after_ck0_ps = (t_wclk - made_wclk)*1e12
let en_after_wclk_ps = (t_en - t_wclk)*1e12
let capture_setup_ps = (capture - t_en)*1e12
let capture_hold_ps = (t_en - capture + 1.25n)*1e12
let capture_edge_after_ck0_ps = (capture - made_wclk)*1e12
echo "wclk_after_ck0_ps = $&wclk_after_ck0_ps"
echo "en_after_wclk_ps = $&en_after_wclk_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
let wclk_ns = t_wclk*1e9
echo "capture_edge_after_ck0_ps = $&capture_edge_after_ck0_ps"
echo "launch_wclk_ns = $&wclk_ns"

* opening, closing and counter restart against the ck0 edge that made the launching wclk edge
let step_min_ps = 1e6
let step_max_ps = -1e6
let close_error_max_ps = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * a failed measure keeps its last value, so each starts from zero
  let t_open = 0
  let t_close = 0
  let t_rst = 0
  let t_rst_end = 0
  meas tran t_open when v(open$code)=$&vmid rise=1
  meas tran t_close when v(open$code)=$&vmid fall=1
  meas tran t_rst when v(restartb$code)=$&vmid fall=1 td=$&t_wclk
  meas tran t_rst_end when v(restartb$code)=$&vmid rise=1 td=$&t_wclk
  let open_ps = (t_open - made_wclk)*1e12
  let close_error_ps = (t_close - t_open - 10n)*1e12
  let restart_ps = (t_rst_end - t_rst)*1e12
  let restart_lag_ps = (t_rst - t_open)*1e12
  echo "open_ps_g$code = $&open_ps"
  echo "close_error_ps_g$code = $&close_error_ps"
  echo "restart_ps_g$code = $&restart_ps"
  echo "restart_lag_ps_g$code = $&restart_lag_ps"
  if abs(close_error_ps) > close_error_max_ps
    let close_error_max_ps = abs(close_error_ps)
  end
  if $code > 0
    let step_ps = open_ps - previous_ps
    if step_ps < step_min_ps
      let step_min_ps = step_ps
    end
    if step_ps > step_max_ps
      let step_max_ps = step_ps
    end
  end
  let previous_ps = open_ps
end
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "close_error_max_ps = $&close_error_max_ps"
.endc
.end
