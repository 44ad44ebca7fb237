* ----------------------------------------------------------------------------
* rx_preamp.sp : NMOS-input resistor-loaded receive preamp
* ----------------------------------------------------------------------------

.subckt rx_preamp inp inn en nbias outp outn vdd vss

* enable
xmpi enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmni enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail bias
* The tail is mirrored from a local diode at a quarter of the current density
* of the rx_bias diode, which halves its saturation voltage. The tail then
* stays saturated at a 0.84 V input common mode at slow, where a mirror taken
* straight from nbias leaves it in triode.
xmns nbias en    mirg vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmng mirg  enb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr  pr    mirg  vss vss sg13_lv_nmos w=2.5u l=1.0u ng=1      $ copy of the bias diode
xmpr pr    pr    vdd vdd sg13_lv_pmos w=4.0u l=0.5u ng=2
xmpm tailg pr    vdd vdd sg13_lv_pmos w=4.0u l=0.5u ng=2
xmd  tailg tailg vss vss sg13_lv_nmos w=10u  l=1.0u ng=4      $ four times the bias diode's width
xmnd tailg enb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xct  tailg vss cap_cmim w=8u l=8u                             $ 96 fF holds the tail gate against kickback

* input pair
* Minimum length keeps the gate charge that the pair takes from Vref as it
* switches small. Its higher threshold leaves the tail in triode with the
* input common mode at 0.60 V, so the width is set by the gain there at
* slow_cold.
xmn1 outn inp tail vss sg13_lv_nmos w=16.8u l=0.13u ng=8
xmn2 outp inn tail vss sg13_lv_nmos w=16.8u l=0.13u ng=8

* neutralisation
* Each input is tied to the opposite drain, so the charge that the reference
* side's gate gives up as the pad switches is drawn back as that drain falls.
xcn1 outp inp cap_cmim w=2.18u l=2.18u                        $ about 7 fF, least Vref ripple at fast
xcn2 outn inn cap_cmim w=2.18u l=2.18u

* tail
* Its current is 12 times the diode's, below the 16 of a direct mirror, to
* keep the load drop within the pair's headroom at a 1.08 V input common mode
* at fast_hot_low, where more current also raises the Vref ripple.
xmt  tail tailg vss vss sg13_lv_nmos w=120u l=1.0u ng=60

* loads
xrl1 vdd outn vss rppd w=2.0u l=16u                           $ about 2.1 kohm
xrl2 vdd outp vss rppd w=2.0u l=16u

* estimated wiring
cw_tail tail vss 8f
cw_outp outp vss 6f
cw_outn outn vss 6f

.ends rx_preamp
