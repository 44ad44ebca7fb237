lane read burst from the bench DRAM through the channel

* ---- models, corner and cells ----
.include @@HEADER@@
.include @@NETLIST@@
.include spice/ser8.sp
.include spice/ser_dqs.sp
.include spice/rx_deser.sp
.include spice/dqs_delay.sp
.include spice/dqs_rx.sp
.include spice/tx_dqs.sp
.include spice/gate_ctl.sp
.include spice/rx_dq.sp
.include spice/rx_dqs.sp
.include spice/lane.sp
.include channel/channel.sp
.include benches/clock_phases.sp

* ---- supplies ----
vvdd_tx   vdd_tx   0 {vdd}
vvdd_rx   vdd_rx   0 {vdd}
vvdd_dqs  vdd_dqs  0 {vdd}
vvddq_dq  vddq_dq  0 {vddq}
vvddq_dqs vddq_dqs 0 {vddq}
vvddq_b   vddq_b   0 {vddq}
vvdd_b    vdd_b    0 {vdd}

* ---- 800 MHz phases keep running during reads, 50 ohm source, 50 ps edges ----
xck ck0 ck90 ck180 ck270 clock_phases

* ---- stimulus: resets, enables, the logic's gate enable and idle words, DRAM drivers (generated) ----
.include @@STIMULUS@@

* ---- DQ serialiser on the running phases, fed the words that the logic sends between bursts ----
xser d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck180 rstb ser wclk vdd_tx 0 ser8

* ---- DQS serialiser outputs held at their idle level ----
* The strobe serialiser's outputs are static during reads, so it is left out
* and its outputs are held high through 100 ohm. With the phases running it
* has its own deck (lane_dqs_idle.sp).
rser_t vdd_b ser_t 100
rser_c vdd_b ser_c 100

* ---- codes (generated) ----
.include @@CODES@@

* ---- the lane: ODT and receivers on ----
xlane ser ser_t ser_c ck0 ck90 ck180 ck270
+ odt rx_en gate_en rd_rstb
+ p4 p3 p2 p1 p0 o4 o3 o2 o1 o0 v5 v4 v3 v2 v1 v0
+ e4 e3 e2 e1 e0 f4 f3 f2 f1 f0 c5 c4 c3 c2 c1 c0 g3 g2 g1 g0
+ dq dqs_t dqs_c w0 w1 w2 w3 w4 w5 w6 w7 rclk
+ vdd_tx vdd_rx vdd_dqs vddq_dq vddq_dqs 0 lane

* ---- idle state: strobe gate closed ----
* The gate's enable latch has no reset, so the operating point can leave it
* open, and the strobe receiver's output on the floating strobe then passes one
* edge to the deserialiser before the read. The latch is held closed for the
* operating point only, as the previous read's postamble leaves it.
.ic v(xlane.xrxdqs.xgate.lat)=0

* ---- channel, neighbours and strobe pair ----
xchdq  dq dq_dram n1 n1_dram n2 n2_dram channel_dq
xcht   dqs_t dqs_t_dram channel_line
xchc   dqs_c dqs_c_dram channel_line

* ---- neighbours: 60 ohm and the pad protection at the controller end ----
rctl_n1 n1 vddq_b 60
rctl_n2 n2 vddq_b 60
xesd_n1 n1 vddq_b 0 pad_esd
xesd_n2 n2 vddq_b 0 pad_esd

* ---- analysis ----
* Solver options, measured on the typical read deck (failure entry 4.7): noopiter
* goes straight to gmin stepping, which the flip-flops' operating point needs
* anyway (20 s less, the same states); trtol=12 widens the truncation-error
* estimate, 8% fewer CPU seconds, with the slicer-input crossings within 0.4 ps
* of the default's over a 30 ns part of the burst.
.option noopiter trtol=12
.tran 5p @@TSTOP@@ 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
listing expand > @@LISTING@@
run
rusage all
wrdata @@WAVES@@ @@SAVE@@
.endc
.end
