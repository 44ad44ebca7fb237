* ----------------------------------------------------------------------------
* slicer_clocked.sp : stand-in slicer with a known threshold, deciding per clock
* ----------------------------------------------------------------------------

* The threshold is 5 mV a code of the signed trim (t4 the side, t3..t0 the
* size) plus 2 mV. The decision is held from each rising clock edge to the
* next, as a master tracking while clk is low and a slave passing it while
* clk is high.
.subckt rx_slicer inp inn clk q qb t4 t3 t2 t1 t0 vdd vss
bsize size vss v = 8 * (v(t3) > 0.6) + 4 * (v(t2) > 0.6) + 2 * (v(t1) > 0.6) + (v(t0) > 0.6)
bthr thr vss v = 2m + 5m * (v(t4) > 0.6 ? 1 : -1) * v(size)
bdec dec vss v = 0.5 * v(vdd) * (1 + tanh((v(inp) - v(inn) - v(thr)) / 0.1m))
smaster dec held vss clk open_high
cheld held vss 10f
bbuffer passed vss v = v(held)
sslave passed q clk vss open_low
cq q vss 10f
bqb qb vss v = v(vdd) - v(q)
.model open_high sw vt=-0.6 vh=0.05 ron=100 roff=1e12
.model open_low sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends rx_slicer
