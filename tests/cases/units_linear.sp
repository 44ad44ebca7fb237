* ----------------------------------------------------------------------------
* units_linear.sp : stand-in units whose resistance grows with the code
* ----------------------------------------------------------------------------

* Pull-down: 100 ohm plus 10 ohm a code to ground, at 0.6 V and 0.84 V alike.
.subckt tx_pd_unit pad d t4 t3 t2 t1 t0 vddq vss
bcode code vss v = 16 * (v(t4) > 0.6) + 8 * (v(t3) > 0.6) + 4 * (v(t2) > 0.6) + 2 * (v(t1) > 0.6) + (v(t0) > 0.6)
bdown pad vss i = v(pad, vss) / (100 + 10 * v(code))
.ends tx_pd_unit

* ODT: 300 ohm less 5 ohm a code to VDDQ.
.subckt odt_unit pad en t4 t3 t2 t1 t0 vddq vss
bcode code vss v = 16 * (v(t4) > 0.6) + 8 * (v(t3) > 0.6) + 4 * (v(t2) > 0.6) + 2 * (v(t1) > 0.6) + (v(t0) > 0.6)
bup vddq pad i = v(vddq, pad) / (300 - 5 * v(code))
.ends odt_unit
