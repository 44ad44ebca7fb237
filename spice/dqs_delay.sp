* ----------------------------------------------------------------------------
* dqs_delay.sp : 6-bit strobe delay line with complementary clocks
* ----------------------------------------------------------------------------

* Every stage carries c5, c4 and c3 on its weight 4, 2 and 1 selects, and the
* low bits share out the fourth select (c2 on four stages, c1 on two, c0 on
* one). A carry into c3 then swaps units within the same stages and leaves one
* net unit, so the step stays one unit at every bit boundary.

.subckt dqs_delay in out outb c5 c4 c3 c2 c1 c0 vdd vss

* loaded stages
xst1 in  n1  c5 c4 c3 c2  vdd vss dqs_dly_stage
xst2 n1  n2  c5 c4 c3 c2  vdd vss dqs_dly_stage
xst3 n2  n3  c5 c4 c3 c2  vdd vss dqs_dly_stage
xst4 n3  n4  c5 c4 c3 c2  vdd vss dqs_dly_stage
xst5 n4  n5  c5 c4 c3 c1  vdd vss dqs_dly_stage
xst6 n5  n6  c5 c4 c3 c1  vdd vss dqs_dly_stage
xst7 n6  n7  c5 c4 c3 c0  vdd vss dqs_dly_stage
xst8 n7  n8  c5 c4 c3 vss vdd vss dqs_dly_stage   $ spare unit held off, so every stage has the same fixed load

* clock split and drivers
* The gate cell, held open, gives the matched out and outb pair.
xdrv n8  vdd out outb vdd vss dqs_gate

* estimated wiring
cw_n8 n8 vss 2f

.ends dqs_delay
