* ----------------------------------------------------------------------------
* sel4.sp : 4:1 select, transmission gates and buffer
* ----------------------------------------------------------------------------

.subckt sel4 in0 in1 in2 in3 s1 s0 out vdd vss

* select complements
xmps0 s0b s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmns0 s0b s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmps1 s1b s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmns1 s1b s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* first level on s0
xmna0 in0 s0b x01 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpa0 in0 s0  x01 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmna1 in1 s0  x01 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpa1 in1 s0b x01 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmna2 in2 s0b x23 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpa2 in2 s0  x23 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmna3 in3 s0  x23 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpa3 in3 s0b x23 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1

* second level on s1
xmnb0 x01 s1b y vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpb0 x01 s1  y vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmnb1 x23 s1  y vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmpb1 x23 s1b y vdd sg13_lv_pmos w=0.9u l=0.13u ng=1

* output buffer
xmpy yb  y  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmny yb  y  vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmpo out yb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2     $ one flop clock pin, about 8 fF with wiring
xmno out yb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* estimated wiring
cw_x01 x01 vss 0.5f
cw_x23 x23 vss 0.5f
cw_y   y   vss 0.5f
cw_yb  yb  vss 0.5f
cw_out out vss 1.0f

.ends sel4
