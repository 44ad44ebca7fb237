* ----------------------------------------------------------------------------
* tx_pd_unit.sp : 240 ohm trimmed pull-down unit
* ----------------------------------------------------------------------------

.subckt tx_pd_unit pad d t4 t3 t2 t1 t0 vddq vss

* Every leg is ballast, data NMOS and a static trim NMOS at the foot. Gating the
* trim below the data device keeps the predriver load and the data edge the
* same at every code, and hides the trim device's channel from the pad while
* the leg is off. The base leg's trim device is held on so that every leg has
* the same stack and the ratios track over corners.
* Legs are 52:16:8:4:2:1 times one LSB leg, so a step is at most 1/52 of the
* conductance (1.9%). Ballast is about 85% of the resistance, which keeps the
* untrimmed spread near 0.89 to 1.15 against the trim's 0.78 to 1.25.
* Junction areas are the model's defaults for the finger counts given.

* base leg, weight 52
xrb   pad nrb vss rppd w=3.64u l=3.48u                     $ ballast widths near 0.5u*sqrt(weight) keep the pad load low
xmdb  nrb d    nmb vss sg13_lv_nmos w=26.00u l=0.13u ng=26
xmtb  nmb vddq vss vss sg13_lv_nmos w=78.00u l=0.13u ng=26   $ 3:1 over the data device, so d sees the smaller gate

* t4 leg, weight 16
xr4   pad nr4 vss rppd w=2.00u l=6.45u
xmd4  nr4 d  nm4 vss sg13_lv_nmos w=8.00u l=0.13u ng=8
xmt4  nm4 t4 vss vss sg13_lv_nmos w=24.00u l=0.13u ng=8

* t3 leg, weight 8
xr3   pad nr3 vss rppd w=1.41u l=9.23u
xmd3  nr3 d  nm3 vss sg13_lv_nmos w=4.00u l=0.13u ng=4
xmt3  nm3 t3 vss vss sg13_lv_nmos w=12.00u l=0.13u ng=4

* t2 leg, weight 4
xr2   pad nr2 vss rppd w=1.00u l=13.22u
xmd2  nr2 d  nm2 vss sg13_lv_nmos w=2.00u l=0.13u ng=2
xmt2  nm2 t2 vss vss sg13_lv_nmos w=6.00u l=0.13u ng=2

* t1 leg, weight 2
xr1   pad nr1 vss rppd w=0.71u l=18.96u
xmd1  nr1 d  nm1 vss sg13_lv_nmos w=1.00u l=0.13u ng=1
xmt1  nm1 t1 vss vss sg13_lv_nmos w=3.00u l=0.13u ng=1

* t0 leg, weight 1
xr0   pad nr0 vss rppd w=0.50u l=26.90u
xmd0  nr0 d  nm0 vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xmt0  nm0 t0 vss vss sg13_lv_nmos w=1.50u l=0.13u ng=1

* estimated wiring
cw_pad pad vss 4f
cw_d   d   vss 6f

.ends tx_pd_unit
