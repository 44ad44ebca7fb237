lane DQS pull-down gates in a read, strobe serialiser idle on the running phases

* ---- models, corner and cells ----
.include @@HEADER@@
.include @@NETLIST@@
.include spice/ser8.sp
.include spice/ser_dqs.sp
.include spice/tx_dqs.sp
.include spice/dqs_rx.sp
.include channel/channel.sp
.include benches/clock_phases.sp

* ---- supplies ----
vvdd_tx   vdd_tx   0 {vdd}
vvdd_dqs  vdd_dqs  0 {vdd}
vvddq_dqs vddq_dqs 0 {vddq}

* ---- the serialiser's 800 MHz phases, 50 ohm source, 50 ps edges ----
xck ck0 ck90 ck180 ck270 clock_phases

* ---- stimulus: serialiser reset, enables, the logic's idle words, DRAM strobe drivers (generated) ----
.include @@STIMULUS@@

* ---- write enable low from the packing logic ----
rwen 0 wen 1k

* ---- word clock from the DQ serialiser on the logic's words between bursts ----
xser d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck180 rstb q wclk vdd_tx 0 ser8
cq   q 0 15f                                             $ the DQ predriver's input

* ---- codes (generated) ----
.include @@CODES@@

* ---- write strobe path, idle ----
xtxdqs wen wclk ck90 ck270 rstb dqs_t dqs_c p4 p3 p2 p1 p0 vdd_tx vddq_dqs 0 tx_dqs
cw_wclk wclk 0 10f                                       $ word clock route to the strobe column

* ---- read side on the strobe pads: protection, terminations, receiver, closed gate ----
xesdt  dqs_t vddq_dqs 0 pad_esd
xesdc  dqs_c vddq_dqs 0 pad_esd
xesdrt dqs_t gate_t vdd_dqs 0 rx_esd
xesdrc dqs_c gate_c vdd_dqs 0 rx_esd
xodtt dqs_t odt o4 o3 o2 o1 o0 vddq_dqs 0 odt_unit m=4
xodtc dqs_c odt o4 o3 o2 o1 o0 vddq_dqs 0 odt_unit m=4
xbias rx_en nbias vdd_dqs 0 rx_bias
xrx   gate_t gate_c rx_en nbias dqs vdd_dqs 0 dqs_rx
xgate dqs gate_en gated gatedb vdd_dqs 0 dqs_gate
cw_pad_t dqs_t 0 40f                                     $ pad metal of the read side
cw_pad_c dqs_c 0 40f

* ---- strobe pair ----
xcht dqs_t dqs_t_dram channel_line
xchc dqs_c dqs_c_dram channel_line

* ---- analysis ----
.option noopiter trtol=12
.tran 5p @@TSTOP@@ 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage
wrdata @@WAVES@@ v(xtxdqs.drvt) v(xtxdqs.drvc) v(dqs_t) v(dqs_c) v(ck90)
.endc
.end
