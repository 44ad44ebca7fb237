* ----------------------------------------------------------------------------
* rx_preamp.sp : NMOS-input resistor-loaded receive preamp
* ----------------------------------------------------------------------------

.subckt rx_preamp inp inn en nbias outp outn vdd vss

* enable
xmpi enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmns nbias en tailg vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmnd tailg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xct  tailg vss cap_cmim w=8u l=8u                        $ 96 fF holds the tail gate against kickback

* input pair
* L = 0.3 um gives the lowest threshold in this kit, which keeps the tail
* in saturation with the input common mode at 0.60 V and the slow corner.
xmn1 outn inp tail vss sg13_lv_nmos w=16u l=0.3u ng=8
xmn2 outp inn tail vss sg13_lv_nmos w=16u l=0.3u ng=8

* tail
xmt  tail tailg vss vss sg13_lv_nmos w=40u l=1.0u ng=16    $ 16 times the bias diode

* loads
xrl1 vdd outn vss rppd w=2.0u l=16u                         $ about 2.1 kohm
xrl2 vdd outp vss rppd w=2.0u l=16u

* estimated wiring
cw_tail tail vss 5f
cw_outp outp vss 6f
cw_outn outn vss 6f

.ends rx_preamp
