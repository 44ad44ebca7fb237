* ----------------------------------------------------------------------------
* div2.sp : static divide-by-two, async reset to zero
* ----------------------------------------------------------------------------

.subckt div2 ck ckb rstb q qb vdd vss

* master, transparent while ck is low
xmnm1 sf ckb m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpm1 sf ck  m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmpm2 m2 m1   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmpm3 m2 rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmnm2 m2 m1   mx  vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmnm3 mx rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmpm4 mf m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ keeper
xmnm4 mf m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnm5 mf ck  m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpm5 mf ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, transparent while ck is high
xmns1 m2 ck  s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmps1 m2 ckb s1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmps2 s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmns2 s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmps3 sf s2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ also feeds the master, so the toggle needs no extra inverter
xmps4 sf rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmns3 sf s2   sx  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmns4 sx rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmns5 sf ckb s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmps5 sf ck  s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output buffers, kept off the loop nodes
xmpa  qa  s2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmna  qa  s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpb  qba s1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmnb  qba s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpq  q  qa  vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2    $ drives the next divider, muxes and eight launch flops
xmnq  q  qa  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xmnt  qba vdd qbt vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ always-on gate stands in for the s2 inverter of the q path
xmpt  qba vss qbt vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmpqb qb qbt vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
xmnqb qb qbt vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2

* estimated wiring, junction areas from the model defaults
cw_m1 m1 vss 0.3f
cw_m2 m2 vss 0.5f
cw_s1 s1 vss 0.5f
cw_s2 s2 vss 0.5f
cw_sf sf vss 0.5f
cw_qa qa vss 0.5f
cw_qba qba vss 0.5f
cw_qbt qbt vss 0.5f
cw_q  q  vss 2.0f
cw_qb qb vss 2.0f

.ends div2
