* ----------------------------------------------------------------------------
* dqs_conv.sp : differential strobe to complementary CMOS levels
* ----------------------------------------------------------------------------

.subckt dqs_conv inp inn en nbias out vdd vss

* enable
xmpe enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmne enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* mirror supplies
* The disabled preamp leaves both inputs at vdd, and each pair then passes
* its diode's current into the parked output (136 uA at typical into ob).
* The mirrors are cut from vdd while disabled.
xmha va  enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xmhb vb  enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* tail gate from the receivers' nbias
xmns nbias en  tailg vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmnd tailg enb vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* true amplifier, oa low when inp is above inn
xmna1 da  inn sa vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xmna2 oa  inp sa vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xmpa1 da  da  va  vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xmpa2 oa  da  va  vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xmta  sa  tailg vss vss sg13_lv_nmos w=30u l=1.0u ng=12  $ twelve times the bias diode

* complement amplifier, ob low when inn is above inp
xmnb1 db  inp sb vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xmnb2 ob  inn sb vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xmpb1 db  db  vb  vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xmpb2 ob  db  vb  vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xmtb  sb  tailg vss vss sg13_lv_nmos w=30u l=1.0u ng=12

* parking while disabled
* Park oa high and ob low, so out rests low with no fight in the
* cross-coupled pair.
xmpka oa  en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnkb ob  enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* level restore
xmpa3 ta  oa  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmna3 ta  oa  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpb3 tb  ob  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmnb3 tb  ob  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled pair, pulls the two edges together
* Its strength sets how far the duty error at the slicer clocks spreads
* between slow_cold and fast_hot_low.
xmpx1 ta  tb  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmnx1 ta  tb  vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmpx2 tb  ta  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmnx2 tb  ta  vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* output buffer
xmpa4 ua  ta  vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xmna4 ua  ta  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpa5 out ua  vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
xmna5 out ua  vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* matching load on tb
* The strobe path uses out alone, so tb carries only the first buffer stage
* to keep its load equal to that of ta.
xmpb4 ub  tb  vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xmnb4 ub  tb  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* estimated wiring
cw_oa  oa  vss 1f
cw_ob  ob  vss 1f
cw_out out vss 3f

.ends dqs_conv
