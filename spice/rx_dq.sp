* ----------------------------------------------------------------------------
* rx_dq.sp : DQ read path, termination to word output
* ----------------------------------------------------------------------------

.subckt rx_dq pad en odt dqs_d dqs_db rstb restartb
+ o4 o3 o2 o1 o0 v5 v4 v3 v2 v1 v0 e4 e3 e2 e1 e0 f4 f3 f2 f1 f0
+ w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd vddq vss

* pad protection
xesd  pad vddq vss pad_esd
xesdr pad gate vdd vss rx_esd

* four 240 ohm terminations, 60 ohm in all
xodt  pad odt o4 o3 o2 o1 o0 vddq vss odt_unit m=4

* bias, reference and preamp
xbias  en nbias vdd vss rx_bias
xvref  v5 v4 v3 v2 v1 v0 vref vddq vss vref_ladder
xpre   gate vref en nbias outp outn vdd vss rx_preamp

* even and odd slicers
xeven  outp outn dqs_d  de deb e4 e3 e2 e1 e0 vdd vss rx_slicer
xodd   outp outn dqs_db do dob f4 f3 f2 f1 f0 vdd vss rx_slicer

* 2:8 deserialiser
xdes   de do dqs_d dqs_db rstb restartb w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd vss rx_deser

* estimated wiring
cw_pad  pad  vss 40f
cw_vref vref vss 10f                                     $ 100 um of M2 from the ladder
cw_outp outp vss 5f
cw_outn outn vss 5f

.ends rx_dq
