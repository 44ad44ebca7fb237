* ----------------------------------------------------------------------------
* slicer_ideal.sp : stand-in slicer with a known threshold per trim code
* ----------------------------------------------------------------------------

* The threshold is 5 mV a code of the signed trim (t4 the side, t3..t0 the
* size) plus 2 mV, and q follows the input without a clock.
.subckt rx_slicer inp inn clk q qb t4 t3 t2 t1 t0 vdd vss
bsize size vss v = 8 * (v(t3) > 0.6) + 4 * (v(t2) > 0.6) + 2 * (v(t1) > 0.6) + (v(t0) > 0.6)
bthr thr vss v = 2m + 5m * (v(t4) > 0.6 ? 1 : -1) * v(size)
bq q vss v = 0.5 * v(vdd) * (1 + tanh((v(inp) - v(inn) - v(thr)) / 0.1m))
bqb qb vss v = v(vdd) - v(q)
.ends rx_slicer
