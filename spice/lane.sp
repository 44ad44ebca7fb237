* ----------------------------------------------------------------------------
* lane.sp : one DQ bit and its strobe, write and read
* ----------------------------------------------------------------------------

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck90 ck270 rstb wen wclk
+ odt rx_en gate_en rd_rstb
+ p4 p3 p2 p1 p0 o4 o3 o2 o1 o0 v5 v4 v3 v2 v1 v0
+ e4 e3 e2 e1 e0 f4 f3 f2 f1 f0 c5 c4 c3 c2 c1 c0
+ dq dqs_t dqs_c w0 w1 w2 w3 w4 w5 w6 w7 rclk
+ vdd_tx vdd_rx vdd_dqs vddq_dq vddq_dqs vss

* write side
xtxdq  d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb dq wclk p4 p3 p2 p1 p0 vdd_tx vddq_dq vss tx_dq
xtxdqs wen ck90 ck270 rstb dqs_t dqs_c p4 p3 p2 p1 p0 vdd_tx vddq_dqs vss tx_dqs

* read side
xrxdqs dqs_t dqs_c rx_en odt gate_en o4 o3 o2 o1 o0 c5 c4 c3 c2 c1 c0
+ dqs_d dqs_db vdd_dqs vddq_dqs vss rx_dqs
xrxdq  dq rx_en odt dqs_d dqs_db rd_rstb o4 o3 o2 o1 o0 v5 v4 v3 v2 v1 v0
+ e4 e3 e2 e1 e0 f4 f3 f2 f1 f0 w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd_rx vddq_dq vss rx_dq

* strobe route to the slicers and deserialiser
cw_dqs_d  dqs_d  vss 10f                                 $ 100 um from the delay line to the DQ column
cw_dqs_db dqs_db vss 10f

.ends lane
