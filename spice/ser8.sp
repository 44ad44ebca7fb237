* ----------------------------------------------------------------------------
* ser8.sp : 8:1 write serialiser with word clock
* ----------------------------------------------------------------------------

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb q wclk vdd vss

* reset release, retimed to ck so the dividers always start in the same phase
xsync1 vdd ck rstb rmeta vdd vss dff
xsync2 rmeta ck rstb rsync vdd vss dff

* 400 MHz and 200 MHz clocks
xdiv1 ck  ckb  rsync c400 c400b vdd vss div2
xdiv2 c400 c400b rsync wclk c200b vdd vss div2

* 200 MHz stage, words launched on the rising wclk edge
xmux1a d0 d4 wclk c200b e0 vdd vss mux2
xmux1b d2 d6 wclk c200b e2 vdd vss mux2
xmux1c d1 d5 wclk c200b e1 vdd vss mux2
xmux1d d3 d7 wclk c200b e3 vdd vss mux2

* 400 MHz stage, even and odd bits
xmux2a e0 e2 c400 c400b even vdd vss mux2
xmux2b e1 e3 c400 c400b odd  vdd vss mux2

* 800 MHz stage, d0 leaves on the falling ck edge
xmux3 even odd ck ckb q vdd vss mux2

* estimated wiring
cw_wclk  wclk  vss 10f                                  $ word clock spine to the four muxes
cw_c200b c200b vss 6f
cw_c400  c400  vss 6f
cw_c400b c400b vss 6f
cw_rsync rsync vss 4f
cw_even  even  vss 2f
cw_odd   odd   vss 2f

.ends ser8
