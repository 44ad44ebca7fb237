* ----------------------------------------------------------------------------
* rx_bias.sp : constant-gm bias for the receive preamps
* ----------------------------------------------------------------------------

.subckt rx_bias en nbias vdd vss

* enable inverter
xmpi enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* beta multiplier
* The reference sets gm of its diode to about 1/rs, so the preamp gain,
* gm times an rppd load, holds across corners.
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=4.0u l=0.5u ng=2
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=4.0u l=0.5u ng=2
xmn1 nbias nbias vss vss sg13_lv_nmos w=2.5u l=1.0u ng=1   $ reference of the receivers, each preamp tail 12 times its current
xmn2 pbias nbias src vss sg13_lv_nmos w=10u l=1.0u ng=4    $ K = 4
xrs  src vss vss rppd w=1.0u l=24u                          $ about 6.3 kohm sets 20 uA

* start-up
* The weak pull-up holds kick high until nbias rises, and kick then pulls
* pbias down only while the loop sits in its zero-current state.
xmps kick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmns kick nbias vss vss sg13_lv_nmos w=2.0u l=0.5u ng=1 
xmnk pbias kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down
xmpd pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnd nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnq kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* estimated wiring
cw_nbias nbias vss 20f                                      $ bias line to the receivers
cw_pbias pbias vss 3f

.ends rx_bias
