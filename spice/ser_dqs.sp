* ----------------------------------------------------------------------------
* ser_dqs.sp : write strobe pattern with preamble and postamble
* ----------------------------------------------------------------------------

.subckt ser_dqs wen wclk ck90 ck270 rstb qt qc vdd vss

* enable retiming
* The logic raises wen one word before the burst's first data word, anywhere
* in that word period, and xwk takes it on the rising wclk edge that launches
* the first word. Its output leaves 0.5 ns (fast) to 1.0 ns (slow) after the ck
* rising edge that made wclk, so it is sampled on the ck90 edge 1.56 ns after
* that edge, never on ck270. Two more ck90 stages line the first strobe edge
* up with the first bit out of ser8.
xwk wen wclk rstb wk vdd vss dff
xwa wk  ck90 rstb wa vdd vss dff
xw1 wa  ck90 rstb w1 vdd vss dff
xw2 w1  ck90 rstb w2 vdd vss dff

* enable complements
* The leaf cells include no plain inverter, so the predriver cell serves as one.
xinv1 w1 w1b vdd vss tx_predrv
xinv2 w2 w2b vdd vss tx_predrv

* qt data: low through the preamble and postamble, toggling in between
xgate0 w1b vdd w2 w2b qt0 vdd vss mux2
xgate1 w1b vss w2 w2b qt1 vdd vss mux2

* output muxes on the quarter phases, the same cell as the last data stage
xmuxt qt0 qt1 ck90 ck270 qt vdd vss mux2
xmuxc w2b vdd ck90 ck270 qc vdd vss mux2

* estimated wiring
cw_wk  wk  vss 2f
cw_w1b w1b vss 3f
cw_w2b w2b vss 4f
cw_qt0 qt0 vss 2f
cw_qt1 qt1 vss 2f

.ends ser_dqs
