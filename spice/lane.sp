* ----------------------------------------------------------------------------
* lane.sp : one DQ bit and its strobe, drivers and read path
* ----------------------------------------------------------------------------

* The serialisers of DQ and DQS stay outside this level, so that each deck places
* what it needs of them: the read deck runs ser8 on its words between bursts and
* holds the strobe serialiser's idle outputs, which carry no read signal.
* Units in parallel that share every net are one instance with m, which ngspice
* evaluates once. A mismatch run must split them again.
.subckt lane ser ser_t ser_c ck0 ck90 ck180 ck270
+ odt rx_en gate_en rd_rstb
+ p4 p3 p2 p1 p0 o4 o3 o2 o1 o0 v5 v4 v3 v2 v1 v0
+ e4 e3 e2 e1 e0 f4 f3 f2 f1 f0 c5 c4 c3 c2 c1 c0 g3 g2 g1 g0
+ dq dqs_t dqs_c w0 w1 w2 w3 w4 w5 w6 w7 rclk
+ vdd_tx vdd_rx vdd_dqs vddq_dq vddq_dqs vss

* DQ driver, six 240 ohm units
xpre  ser drv vdd_tx vss tx_predrv
xu    dq drv p4 p3 p2 p1 p0 vddq_dq vss tx_pd_unit m=6

* DQS_t and DQS_c drivers, six 240 ohm units each
xpret ser_t drvt vdd_tx vss tx_predrv
xut   dqs_t drvt p4 p3 p2 p1 p0 vddq_dqs vss tx_pd_unit m=6
xprec ser_c drvc vdd_tx vss tx_predrv
xuc   dqs_c drvc p4 p3 p2 p1 p0 vddq_dqs vss tx_pd_unit m=6

* read gate timing
xgctl  gate_en ck0 ck90 ck180 ck270 rd_rstb g3 g2 g1 g0 gate_open restartb vdd_dqs vss gate_ctl

* read side
xrxdqs dqs_t dqs_c rx_en odt gate_open o4 o3 o2 o1 o0 c5 c4 c3 c2 c1 c0
+ dqs_d dqs_db vdd_dqs vddq_dqs vss rx_dqs
xrxdq  dq rx_en odt dqs_d dqs_db rd_rstb restartb o4 o3 o2 o1 o0 v5 v4 v3 v2 v1 v0
+ e4 e3 e2 e1 e0 f4 f3 f2 f1 f0 w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd_rx vddq_dq vss rx_dq

* estimated wiring
cw_ser    ser    vss 3f
cw_ser_t  ser_t  vss 3f
cw_ser_c  ser_c  vss 3f
cw_drv    drv    vss 15f                                 $ predriver bus across the six units
cw_drvt   drvt   vss 15f
cw_drvc   drvc   vss 15f
cw_dq     dq     vss 40f                                 $ pad metal and the route to the units
cw_dqs_t  dqs_t  vss 40f
cw_dqs_c  dqs_c  vss 40f
cw_dqs_d  dqs_d  vss 10f                                 $ 100 um from the delay line to the DQ column
cw_dqs_db dqs_db vss 10f
cw_rst    restartb vss 5f                                $ 100 um to the deserialiser's counter

.ends lane
