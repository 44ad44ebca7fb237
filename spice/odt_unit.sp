* ----------------------------------------------------------------------------
* odt_unit.sp : 240 ohm trimmed on-die termination unit
* ----------------------------------------------------------------------------

.subckt odt_unit pad en t4 t3 t2 t1 t0 vddq vss

* Each leg is one PMOS to vddq and its ballast to the pad. A NAND of en and the
* trim bit drives each gate, so a leg is on only when both are high, and one
* device per leg gives the least drain area on the pad for its resistance.
* Legs are 52:16:8:4:2:1 times one LSB leg, as in the pull-down unit. Ballast
* is about 85% of the resistance, which keeps the change from VDDQ/2 to 0.84 V
* under 1% and the untrimmed spread near 0.88 to 1.16.
* Junction areas are the model's defaults for the finger counts given.

* leg gate drive
xpb   gb en vddq vddq sg13_lv_pmos w=1.00u l=0.13u            $ base gate carries 47 um of PMOS
xnb   gb en vss  vss  sg13_lv_nmos w=0.50u l=0.13u
xp4a  g4 en vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xp4b  g4 t4 vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xn4a  g4 en n4  vss   sg13_lv_nmos w=0.50u l=0.13u
xn4b  n4 t4 vss vss   sg13_lv_nmos w=0.50u l=0.13u
xp3a  g3 en vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xp3b  g3 t3 vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xn3a  g3 en n3  vss   sg13_lv_nmos w=0.50u l=0.13u
xn3b  n3 t3 vss vss   sg13_lv_nmos w=0.50u l=0.13u
xp2a  g2 en vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xp2b  g2 t2 vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xn2a  g2 en n2  vss   sg13_lv_nmos w=0.50u l=0.13u
xn2b  n2 t2 vss vss   sg13_lv_nmos w=0.50u l=0.13u
xp1a  g1 en vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xp1b  g1 t1 vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xn1a  g1 en n1  vss   sg13_lv_nmos w=0.50u l=0.13u
xn1b  n1 t1 vss vss   sg13_lv_nmos w=0.50u l=0.13u
xp0a  g0 en vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xp0b  g0 t0 vddq vddq sg13_lv_pmos w=0.50u l=0.13u
xn0a  g0 en n0  vss   sg13_lv_nmos w=0.50u l=0.13u
xn0b  n0 t0 vss vss   sg13_lv_nmos w=0.50u l=0.13u

* base leg
xmb   nrb gb vddq vddq sg13_lv_pmos w=46.80u l=0.13u ng=26
xrb   pad nrb vss rppd w=3.64u l=3.45u                     $ ballast widths near 0.5u*sqrt(weight) keep the pad load low

* t4 leg, weight 16
xm4   nr4 g4 vddq vddq sg13_lv_pmos w=14.40u l=0.13u ng=8
xr4   pad nr4 vss rppd w=2.00u l=6.39u

* t3 leg, weight 8
xm3   nr3 g3 vddq vddq sg13_lv_pmos w=7.20u l=0.13u ng=4
xr3   pad nr3 vss rppd w=1.41u l=9.14u

* t2 leg, weight 4
xm2   nr2 g2 vddq vddq sg13_lv_pmos w=3.60u l=0.13u ng=2
xr2   pad nr2 vss rppd w=1.00u l=13.09u

* t1 leg, weight 2
xm1   nr1 g1 vddq vddq sg13_lv_pmos w=1.80u l=0.13u ng=1
xr1   pad nr1 vss rppd w=0.71u l=18.76u

* t0 leg, weight 1
xm0   nr0 g0 vddq vddq sg13_lv_pmos w=0.90u l=0.13u ng=1
xr0   pad nr0 vss rppd w=0.50u l=26.63u

* estimated wiring
cw_pad pad vss 4f
cw_gb  gb  vss 3f

.ends odt_unit
