* ----------------------------------------------------------------------------
* zq_comp_ideal.sp : ideal stand-in of zq_comp with a 1.234 mV offset
* ----------------------------------------------------------------------------

* q is high when in is above VDDQ/2 plus the offset, whatever the clock does.
.subckt zq_comp in clk q vdd vddq vss
bq q vss v = v(vdd) * (v(in) > v(vddq) / 2 + 1.234m ? 1 : 0)
.ends zq_comp
