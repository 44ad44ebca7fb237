* ----------------------------------------------------------------------------
* zq_comp_ideal.sp : ideal zq_comp with a 1.234 mV offset, plain pad cells
* ----------------------------------------------------------------------------

* q is high when in is above VDDQ/2 plus the offset, whatever the clock does.
.subckt zq_comp in clk q vdd vddq vss
bq q vss v = v(vdd) * (v(in) > v(vddq) / 2 + 1.234m ? 1 : 0)
.ends zq_comp

* The pad cells carry no diodes here, so the search sees the comparator alone.
.subckt pad_esd pad vddq vss
rleak pad vss 1e12
.ends pad_esd

.subckt rx_esd pad gate vdd vss
rseries pad gate 242
.ends rx_esd
