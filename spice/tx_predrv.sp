* ----------------------------------------------------------------------------
* tx_predrv.sp : inverting predriver for six pull-down units
* ----------------------------------------------------------------------------

.subckt tx_predrv in out vdd vss

* input stage
xmp1 n1 in vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1        $ light load on the mux2 output
xmn1 n1 in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* second stage
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
xmn2 n2 n1 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1

* output stage
* This stage is deliberately weak. The ballast takes most of the drop, so the
* pad moves only while d passes through the lower half of its swing, and a
* stronger stage would give pad edges under 60 ps.
* The pull-up drives through poly, so the pad fall follows the resistor's
* 10% spread more than the PMOS corner (109 to 64 ps from slow to fast).
xmp3 pu  n2 vdd vdd sg13_lv_pmos w=20.0u l=0.13u ng=8       $ strong, the resistor sets the edge
xrp3 pu  out vss rppd w=2.0u l=1.1u                         $ about 180 ohm
xmn3 out n2 vss vss sg13_lv_nmos w=8.0u l=0.13u ng=4        $ pad edges about 85 ps into 250 um of gate

* estimated wiring
cw_n1  n1  vss 1f
cw_n2  n2  vss 3f

.ends tx_predrv
