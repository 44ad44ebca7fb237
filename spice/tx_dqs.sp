* ----------------------------------------------------------------------------
* tx_dqs.sp : write strobe path, DQS_t and DQS_c drivers
* ----------------------------------------------------------------------------

.subckt tx_dqs wen wclk ck90 ck270 rstb pad_t pad_c p4 p3 p2 p1 p0 vdd vddq vss

* strobe pattern, both outputs high outside writes
xser  wen wclk ck90 ck270 rstb qt qc vdd vss ser_dqs

* DQS_t driver, six 240 ohm units
xpret qt drvt vdd vss tx_predrv
xut  pad_t drvt p4 p3 p2 p1 p0 vddq vss tx_pd_unit m=6

* DQS_c driver, six 240 ohm units
xprec qc drvc vdd vss tx_predrv
xuc  pad_c drvc p4 p3 p2 p1 p0 vddq vss tx_pd_unit m=6

* estimated wiring
cw_qt    qt    vss 3f
cw_qc    qc    vss 3f
cw_drvt  drvt  vss 15f
cw_drvc  drvc  vss 15f
cw_pad_t pad_t vss 40f
cw_pad_c pad_c vss 40f

.ends tx_dqs
