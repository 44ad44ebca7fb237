* ----------------------------------------------------------------------------
* rx_dqs.sp : read strobe path, pads to slicer clocks
* ----------------------------------------------------------------------------

.subckt rx_dqs pad_t pad_c en odt gate_en o4 o3 o2 o1 o0 c5 c4 c3 c2 c1 c0
+ dqs_d dqs_db vdd vddq vss

* pad protection
xesdt  pad_t vddq vss pad_esd
xesdc  pad_c vddq vss pad_esd
xesdrt pad_t gate_t vdd vss rx_esd
xesdrc pad_c gate_c vdd vss rx_esd

* terminations, four units on each pad
xodtt pad_t odt o4 o3 o2 o1 o0 vddq vss odt_unit m=4
xodtc pad_c odt o4 o3 o2 o1 o0 vddq vss odt_unit m=4

* receiver, gate and delay line
xbias  en nbias vdd vss rx_bias
xrx    gate_t gate_c en nbias dqs vdd vss dqs_rx
* gatedb is left open. The gate's complementary driver is kept in the cell
* because the delay line's output stage is the same cell and drives both phases.
xgate  dqs gate_en gated gatedb vdd vss dqs_gate
xdly   gated dqs_d dqs_db c5 c4 c3 c2 c1 c0 vdd vss dqs_delay

* estimated wiring
cw_pad_t pad_t vss 40f
cw_pad_c pad_c vss 40f

.ends rx_dqs
