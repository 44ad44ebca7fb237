* ----------------------------------------------------------------------------
* mux2.sp : half-rate 2:1 mux with retiming latch on d1
* ----------------------------------------------------------------------------

.subckt mux2 d0 d1 ck ckb q vdd vss

* d0 input
xmpa a0 d0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmna a0 d0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* d1 latch, transparent while ck is low
xmnl1 d1 ckb l1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpl1 d1 ck  l1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmpl2 l2 l1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ same drive as the d0 inverter
xmnl2 l2 l1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpl3 lf l2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ keeper
xmnl3 lf l2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnl4 lf ck  l1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpl4 lf ckb l1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* select, d0 while ck is low and the held d1 while ck is high
xmns0 a0 ckb x vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmps0 a0 ck  x vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmns1 l2 ck  x vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmps1 l2 ckb x vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

* output
xmpo q x vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2        $ 15 fF predriver input, p/n set for equal edges
xmno q x vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2

* estimated wiring, junction areas from the model defaults
cw_a0 a0 vss 0.5f
cw_l1 l1 vss 0.3f
cw_l2 l2 vss 0.5f
cw_x  x  vss 1.0f
cw_q  q  vss 2.0f

.ends mux2
