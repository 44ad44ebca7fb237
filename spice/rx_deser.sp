* ----------------------------------------------------------------------------
* rx_deser.sp : 2:8 read deserialiser clocked from the strobe
* ----------------------------------------------------------------------------

.subckt rx_deser de do ck ckb rstb restartb w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd vss

* even sample moved onto the odd edge
xeven de ckb rstb even vdd vss dff                           $ de settles 375 ps before ckb rises and holds 725 ps after

* delayed strobe pair
* ckbd must rise after the odd slicer settles (250 ps) and before it changes
* again (1350 ps). One long-channel stage gives 540 to 850 ps over the corners.
* Both phases get the same chain, so the strobe sees nearly equal loads.
xmp_ck1  ck_a  ck    vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ light load on the strobe
xmn_ck1  ck_a  ck    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_ck2  ck_b  ck_a  vdd vdd sg13_lv_pmos w=0.8u l=1.3u  ng=1  $ long channel sets most of the delay
xmn_ck2  ck_b  ck_a  vss vss sg13_lv_nmos w=0.3u l=1.3u  ng=1
xmp_ck3  ck_c  ck_b  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ squares the slow edge
xmn_ck3  ck_c  ck_b  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp_ck4  ckd   ck_c  vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xmn_ck4  ckd   ck_c  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xmp_ckb1 ckb_a ckb   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_ckb1 ckb_a ckb   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_ckb2 ckb_b ckb_a vdd vdd sg13_lv_pmos w=0.8u l=1.3u  ng=1
xmn_ckb2 ckb_b ckb_a vss vss sg13_lv_nmos w=0.3u l=1.3u  ng=1
xmp_ckb3 ckb_c ckb_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_ckb3 ckb_c ckb_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp_ckb4 ckbd  ckb_c vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=4  $ eight flops and the counter, about 30 fF
xmn_ckb4 ckbd  ckb_c vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2

* sample pairs, shifted on ckbd
xeven1 even  ckbd rstb even1 vdd vss dff
xeven2 even1 ckbd rstb even2 vdd vss dff
xeven3 even2 ckbd rstb even3 vdd vss dff
xeven4 even3 ckbd rstb even4 vdd vss dff
xodd1  do    ckbd rstb odd1  vdd vss dff
xodd2  odd1  ckbd rstb odd2  vdd vss dff
xodd3  odd2  ckbd rstb odd3  vdd vss dff
xodd4  odd3  ckbd rstb odd4  vdd vss dff

* word counter, count2b rises on ckbd edges 4, 8, 12 after reset
* The count restarts at every gate opening, in the static preamble. A burst of
* 152 edges ends in the reset state, so the restart adds no load edge, and the
* sample pairs and word register keep their own reset so the last word stays.
* The counter's complement is taken from ckbd itself. The ck chain's ckd was
* low together with ckbd for about 410 ps a cycle at ff and 125 C, and the
* first divider ran through; the chain stays as the ck phase's matching load.
xmp_ckn  ckbdn   ckbd   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmn_ckn  ckbdn   ckbd   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcount1 ckbd     ckbdn  restartb count1 count1b vdd vss div2
xcount2 count1b  count1 restartb count2 count2b vdd vss div2

* word load clock
* The load follows ckbd by 450 to 980 ps over the corners, inside the 1.25 ns
* that the pairs hold still, so the burst's last word loads without a further edge.
xmp_ld1  load_a  count2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_ld1  load_a  count2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_ld2  load_b  load_a  vdd vdd sg13_lv_pmos w=0.8u l=0.8u  ng=1  $ long channel sets the delay
xmn_ld2  load_b  load_a  vss vss sg13_lv_nmos w=0.3u l=0.8u  ng=1
xmp_ld3  load_c  load_b  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_ld3  load_c  load_b  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp_ld4  load    load_c  vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=4  $ eight flops and the rclk chain
xmn_ld4  load    load_c  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2

* word register
xword0 even4 load rstb w0 vdd vss dff
xword1 odd4  load rstb w1 vdd vss dff
xword2 even3 load rstb w2 vdd vss dff
xword3 odd3  load rstb w3 vdd vss dff
xword4 even2 load rstb w4 vdd vss dff
xword5 odd2  load rstb w5 vdd vss dff
xword6 even1 load rstb w6 vdd vss dff
xword7 odd1  load rstb w7 vdd vss dff

* read clock, rises once the word register has settled
* rclk idles high through reset and between bursts, and its first rising edge
* comes with the first word.
xmp_rc1  rclk_a  load    vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_rc1  rclk_a  load    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_rc2  rclk_b  rclk_a  vdd vdd sg13_lv_pmos w=0.8u l=0.5u  ng=1  $ 270 to 520 ps behind the load edge
xmn_rc2  rclk_b  rclk_a  vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1
xmp_rc3  rclk_c  rclk_b  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_rc3  rclk_c  rclk_b  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp_rc4  rclk    rclk_c  vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=4  $ FIFO write clock, about 30 fF
xmn_rc4  rclk    rclk_c  vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2

* estimated wiring
cw_ck     ck     vss 2f
cw_ckb    ckb    vss 2f
cw_ckd    ckd    vss 3f                                    $ matching load only
cw_ckbdn  ckbdn  vss 2f
cw_ckbd   ckbd   vss 12f                                   $ spine along the ten flops
cw_ck_b   ck_b   vss 0.5f
cw_ckb_b  ckb_b  vss 0.5f
cw_even   even   vss 1f
cw_count1 count1 vss 2f
cw_count2 count2b vss 2f
cw_load   load   vss 12f                                   $ spine along the word register
cw_load_b load_b vss 0.5f
cw_rclk_b rclk_b vss 0.5f
cw_rclk   rclk   vss 5f

.ends rx_deser
