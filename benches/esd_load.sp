pad and receiver-input load of the ESD cells

* ---- supplies and bias ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
xbias vdd nbias vdd 0 rx_bias
vvref vref 0 0.846

* ---- primary cell alone, pad at 0.84 V ----
vpad1 pad1 0 dc 0.84 ac 1
xesd1 pad1 vddq 0 pad_esd

* ---- preamp loaded by both slicers, gate driven directly ----
vpad2 pad2 0 dc 0.84 ac 1
xpre2 pad2 vref vdd nbias outp2 outn2 vdd 0 rx_preamp
xev2  outp2 outn2 0 qe2 qeb2 0 0 0 0 0 vdd 0 rx_slicer
xod2  outp2 outn2 0 qo2 qob2 0 0 0 0 0 vdd 0 rx_slicer

* ---- the same behind the secondary cell ----
vpad3 pad3 0 dc 0.84 ac 1
xesd3 pad3 gate3 vdd 0 rx_esd
xpre3 gate3 vref vdd nbias outp3 outn3 vdd 0 rx_preamp
xev3  outp3 outn3 0 qe3 qeb3 0 0 0 0 0 vdd 0 rx_slicer
xod3  outp3 outn3 0 qo3 qob3 0 0 0 0 0 vdd 0 rx_slicer

* ---- secondary cell's series resistance ----
vres  res 0 dc 0.1
xesd4 res open4 vdd 0 rx_esd
vsh   open4 0 0

.control
set num_threads=1
op
let rx_esd_ohm = -0.1 / i(vres)
let leak_na = 1e9 * abs(i(vpad1))
echo "rx_esd_ohm = $&rx_esd_ohm"
echo "pad_esd_leak_na = $&leak_na"

* capacitance and delay at 800 MHz
ac lin 1 800meg 800meg
let omega = 2 * pi * 800e6
let pad_esd_ff = -1e15 * imag(i(vpad1)) / omega
let gate_ff = -1e15 * imag(i(vpad2)) / omega
let rx_input_ff = -1e15 * imag(i(vpad3)) / omega
let rx_esd_ff = rx_input_ff - gate_ff
let rx_esd_tau_ps = -1e12 * ph(v(gate3)) / omega
echo "pad_esd_ff = $&pad_esd_ff"
echo "gate_ff = $&gate_ff"
echo "rx_esd_ff = $&rx_esd_ff"
echo "rx_esd_tau_ps = $&rx_esd_tau_ps"
.endc
.end
