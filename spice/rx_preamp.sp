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
* Minimum length keeps the gate charge that the pair takes from Vref as it
* switches small. Its higher threshold puts the tail in triode with the
* input common mode at 0.60 V, so the width is set by the gain there at slow.
xmn1 outn inp tail vss sg13_lv_nmos w=10.4u l=0.13u ng=6
xmn2 outp inn tail vss sg13_lv_nmos w=10.4u l=0.13u ng=6

* neutralisation
* Each input is tied to the opposite drain, so the charge that the reference
* side's gate gives up as the pad switches is drawn back as that drain falls.
xcn1 outp inp cap_cmim w=1.83u l=1.83u                   $ about 5 fF
xcn2 outn inn cap_cmim w=1.83u l=1.83u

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
