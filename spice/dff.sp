* ----------------------------------------------------------------------------
* dff.sp : static rising-edge flip-flop, async reset to zero
* ----------------------------------------------------------------------------

.subckt dff d ck rstb q vdd vss

* local clock phase
xmpc ckn ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2     $ one stage only, ck itself is the other phase
xmnc ckn ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* master, transparent while ck is low
xmnm1 d  ckn m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmpm1 d  ck m1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmpm2 m2 m1   vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xmpm3 m2 rstb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xmnm2 m2 m1   mx  vss sg13_lv_nmos w=2.4u l=0.13u ng=1   $ stacked pair sized for equal edges
xmnm3 mx rstb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xmpm4 mf m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ keeper, kept weak so d wins
xmnm4 mf m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnm5 mf ck m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpm5 mf ckn m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, transparent while ck is high
xmns1 m2 ck s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmps1 m2 ckn s1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xmps2 s2 s1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xmns2 s2 s1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmps3 sf s2   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ reset also holds s1 high through this NAND
xmps4 sf rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmns3 sf s2   sx  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmns4 sx rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmns5 sf ckn s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmps5 sf ck s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output
xmpo q s1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1       $ a mux or flop data pin plus wiring
xmno q s1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* estimated wiring, junction areas from the model defaults
cw_ckn ckn vss 0.5f
cw_m1  m1  vss 0.3f
cw_m2  m2  vss 0.5f
cw_s1  s1  vss 0.5f
cw_q   q   vss 1.0f

.ends dff
