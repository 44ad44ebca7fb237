* ----------------------------------------------------------------------------
* slicer_delayed.sp : stand-in slicer with a known clock-to-output delay
* ----------------------------------------------------------------------------

* The decision is taken while clk is high and held while it is low, and q
* follows it through a matched 300 ps line, so clock-to-q is the line's delay.
.subckt rx_slicer inp inn clk q qb t4 t3 t2 t1 t0 vdd vss
bsign sign vss v = v(vdd) * (v(inp) > v(inn) ? 1 : 0)
sgate sign held clk vss gate
.model gate sw(vt=0.6 vh=0 ron=1 roff=1e12)
chold held vss 10f
bdrive drive vss v = v(held)
rsend drive near 50
tline near vss far vss z0=50 td=300p
rend far vss 50
bq q vss v = 2 * v(far)
bqb qb vss v = v(vdd) - v(q)
.ends rx_slicer
