* ----------------------------------------------------------------------------
* dqs_dly_stage.sp : strobe delay stage, inverter pair with switched cmim
* ----------------------------------------------------------------------------

* Select weights in unit pairs: s3 = 4, s2 = 2, s1 = 1, s0 = 1. A unit pair is
* one cmim unit on mid and one on out, so every code loads a rising and a
* falling node alike. Junction areas are left to the model defaults.

.subckt dqs_dly_stage in out s3 s2 s1 s0 vdd vss

* first inverter
xmp1 mid in vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2   $ p/n 2.33 for equal rise and fall under load
xmn1 mid in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1   $ with the unit below sets about 12 ps per pair at fast

* second inverter
xmp2 out mid vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
xmn2 out mid vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* unit loads on mid
* An unselected unit has its bottom plate tied to the top plate through the
* pmos. Left floating, the plate would be driven below ground by the first
* falling edge after idle, turn its own switch on and delay that edge.
xcm0 mid bm0 cap_cmim w=1.9u l=1.9u   $ 5.7 fF unit, one drawn cell for every bit
xsm0 bm0 s0  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1   $ on-resistance times the unit well under the node edge
xhm0 bm0 s0  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ holds the plate only, carries no signal current
xcm1 mid bm1 cap_cmim w=1.9u l=1.9u
xsm1 bm1 s1  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm1 bm1 s1  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcm2 mid bm2 cap_cmim w=1.9u l=1.9u
xsm2 bm2 s2  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm2 bm2 s2  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcm3 mid bm3 cap_cmim w=1.9u l=1.9u
xsm3 bm3 s2  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm3 bm3 s2  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcm4 mid bm4 cap_cmim w=1.9u l=1.9u
xsm4 bm4 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm4 bm4 s3  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcm5 mid bm5 cap_cmim w=1.9u l=1.9u
xsm5 bm5 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm5 bm5 s3  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcm6 mid bm6 cap_cmim w=1.9u l=1.9u
xsm6 bm6 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm6 bm6 s3  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcm7 mid bm7 cap_cmim w=1.9u l=1.9u
xsm7 bm7 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xhm7 bm7 s3  mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* unit loads on out
xco0 out bo0 cap_cmim w=1.9u l=1.9u
xso0 bo0 s0  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho0 bo0 s0  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco1 out bo1 cap_cmim w=1.9u l=1.9u
xso1 bo1 s1  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho1 bo1 s1  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco2 out bo2 cap_cmim w=1.9u l=1.9u
xso2 bo2 s2  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho2 bo2 s2  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco3 out bo3 cap_cmim w=1.9u l=1.9u
xso3 bo3 s2  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho3 bo3 s2  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco4 out bo4 cap_cmim w=1.9u l=1.9u
xso4 bo4 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho4 bo4 s3  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco5 out bo5 cap_cmim w=1.9u l=1.9u
xso5 bo5 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho5 bo5 s3  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco6 out bo6 cap_cmim w=1.9u l=1.9u
xso6 bo6 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho6 bo6 s3  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xco7 out bo7 cap_cmim w=1.9u l=1.9u
xso7 bo7 s3  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xho7 bo7 s3  out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* estimated wiring
cw_mid mid vss 1.5f                                     $ 20 um strap over the unit array
cw_out out vss 2.5f                                     $ strap plus the hop to the next stage

.ends dqs_dly_stage
