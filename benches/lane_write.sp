lane write burst through the channel into the bench DRAM

* ---- models, corner and cells ----
.include @@HEADER@@
.include @@NETLIST@@
.include spice/ser8.sp
.include spice/ser_dqs.sp
.include spice/tx_dq.sp
.include spice/tx_dqs.sp
.include channel/channel.sp
.include benches/clock_phases.sp

* ---- supplies ----
vvdd_tx   vdd_tx   0 {vdd}
vvdd_rx   vdd_rx   0 {vdd}
vvddq_dq  vddq_dq  0 {vddq}
vvddq_dqs vddq_dqs 0 {vddq}
vvddq_b   vddq_b   0 {vddq}

* ---- 800 MHz phases, 50 ohm source, 50 ps edges ----
xck ck0 ck90 ck180 ck270 clock_phases

* ---- stimulus: reset, word data and write enable, 100 ohm sources (generated) ----
.include write_stimulus.sp

* ---- codes (generated) ----
.include @@CODES@@

* ---- write side of the lane ----
xtxdq  d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck180 rstb dq wclk p4 p3 p2 p1 p0 vdd_tx vddq_dq 0 tx_dq
xtxdqs wen wclk ck90 ck270 rstb dqs_t dqs_c p4 p3 p2 p1 p0 vdd_tx vddq_dqs 0 tx_dqs
cw_wclk wclk 0 10f                                       $ word clock route to the strobe column

* ---- read side held off: its terminations load the pads, four units a pad ----
xodtd  dq    0 o4 o3 o2 o1 o0 vddq_dq  0 odt_unit m=4
xodtt  dqs_t 0 o4 o3 o2 o1 o0 vddq_dqs 0 odt_unit m=4
xodtc  dqs_c 0 o4 o3 o2 o1 o0 vddq_dqs 0 odt_unit m=4

* ---- pad protection of the read side ----
* The receivers' input gates behind the secondary cells are left out with the
* receivers, so each gate node carries only its cell's diodes.
xesdd  dq    vddq_dq  0 pad_esd
xesdt  dqs_t vddq_dqs 0 pad_esd
xesdc  dqs_c vddq_dqs 0 pad_esd
xesdrd dq    gate_d vdd_rx 0 rx_esd
xesdrt dqs_t gate_t vdd_rx 0 rx_esd
xesdrc dqs_c gate_c vdd_rx 0 rx_esd
cw_dq    dq    0 40f                                     $ pad metal of the read side
cw_dqs_t dqs_t 0 40f
cw_dqs_c dqs_c 0 40f

* ---- channel, neighbours and strobe pair ----
xchdq  dq dq_dram n1 n1_dram n2 n2_dram channel_dq
xcht   dqs_t dqs_t_dram channel_line
xchc   dqs_c dqs_c_dram channel_line

* ---- neighbours: bench POD drivers and the pad protection at the controller end ----
.include write_neighbours.sp
xesd_n1 n1 vddq_b 0 pad_esd
xesd_n2 n2 vddq_b 0 pad_esd

* ---- DRAM: 60 ohm termination to VDDQ on every line ----
rdram_dq  dq_dram    vddq_b 60
rdram_t   dqs_t_dram vddq_b 60
rdram_c   dqs_c_dram vddq_b 60
rdram_n1  n1_dram    vddq_b 60
rdram_n2  n2_dram    vddq_b 60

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
wrdata write_waves.txt v(dq_dram) v(dqs_t_dram) v(dqs_c_dram) v(dq) v(wclk)
wrdata write_stress.txt @@STRESS@@
.endc
.end
