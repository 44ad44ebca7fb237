ser8 and ser_dqs launch window of the write words and enable

* ----------------------------------------------------------------------------
* write_window.sp : write words and enable at swept launch times
* ----------------------------------------------------------------------------

* ---- models, corner and cells ----
.include @@HEADER@@
.include @@NETLIST@@
.include spice/ser8.sp
.include spice/ser_dqs.sp
.include spice/tx_dq.sp
.include spice/tx_dqs.sp
.include benches/clock_phases.sp

* ---- supplies ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}

* ---- 800 MHz phases, 50 ohm source, 50 ps edges ----
xck ck0 ck90 ck180 ck270 clock_phases

* ---- stimulus: reset, word data and write enable, 100 ohm sources (generated) ----
.include @@STIMULUS@@

* ---- unit codes at mid-range ----
vp4 p4 0 {vdd}
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0

* ---- write paths of one DQ and the strobe ----
xtxdq  d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck180 rstb dq wclk p4 p3 p2 p1 p0 vdd vddq 0 tx_dq
xtxdqs wen wclk ck90 ck270 rstb dqs_t dqs_c p4 p3 p2 p1 p0 vdd vddq 0 tx_dqs
cw_wclk wclk 0 10f                                       $ word clock route to the strobe column

* ---- DRAM termination on the pads, no channel ----
rdram_dq dq    vddq 60
rdram_t  dqs_t vddq 60
rdram_c  dqs_c vddq 60

* ---- analysis ----
.option noopiter trtol=12
.tran 5p @@TSTOP@@ 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata @@WAVES@@ v(dq) v(dqs_t) v(dqs_c) v(wclk)
.endc
.end
