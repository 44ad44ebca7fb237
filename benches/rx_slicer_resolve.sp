rx_slicer resolution time and clk-to-q for a 5 mV input

* ---- supplies and clock ----
vvdd  vdd 0 {vdd}
vclk  clks 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
rclk  clks clk 100                                      $ delay-line driver

* ---- input alternating between +5 mV and -5 mV each clock ----
* The input changes while clk is low, half a cycle before each evaluation.
vcm   cm 0 0.90
vdif  srcp cm pulse(0.005 -0.005 0.4n 20p 20p 1.23n 2.5n)
rsrcp srcp inp 2.2k
rsrcn cm   inn 2.2k
cinp  inp 0 10f                                        $ preamp drain and wiring
cinn  inn 0 10f

* ---- trim at zero ----
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* ---- slicer with a deserialiser input as load ----
xdut  inp inn clk q qb t4 t3 t2 t1 t0 vdd 0 rx_slicer
cq    q  0 5f
cqb   qb 0 5f

.tran 1p 12n
.control
set num_threads=1
run
let half = v(vdd)[0]/2

* evaluations at 4.75 ns (input +5 mV) and 6 ns (input -5 mV)
meas tran tq_rise trig v(clk) val=$&half rise=4 targ v(q)  val=$&half rise=1 td=4.5n
meas tran tq_fall trig v(clk) val=$&half rise=5 targ v(q)  val=$&half fall=1 td=5.8n
let split = abs(v(xdut.outp) - v(xdut.outn))
meas tran tsplit_p trig v(clk) val=$&half rise=4 targ split val=$&half rise=1 td=4.5n
meas tran tsplit_n trig v(clk) val=$&half rise=5 targ split val=$&half rise=1 td=5.8n
let clk_to_q_rise_ps = tq_rise*1e12
let clk_to_q_fall_ps = tq_fall*1e12
let resolve_p_ps = tsplit_p*1e12
let resolve_n_ps = tsplit_n*1e12
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "resolve_pos_ps = $&resolve_p_ps"
echo "resolve_neg_ps = $&resolve_n_ps"

* clk input capacitance from the charge of one rising edge
meas tran qclk integ i(vclk) from=4.7n to=5.2n
let cclk_ff = abs(qclk)/(2*half)*1e15
echo "clk_cap_ff = $&cclk_ff"
.endc
.end
