* ----------------------------------------------------------------------------
* vref_ladder.sp : 6-bit Vref string with tap tree and decoupling
* ----------------------------------------------------------------------------

.subckt vref_ladder c5 c4 c3 c2 c1 c0 vref vddq vss

* ============================================================================
* Local building blocks
* ============================================================================

* eight unit resistors with their taps
.subckt vref_seg8 t0 t1 t2 t3 t4 t5 t6 t7 t8 sub
xr0 t0 t1 sub rppd w=1u l=2u                     $ 584 ohm, 7.6 mV a step at 13 uA
xr1 t1 t2 sub rppd w=1u l=2u
xr2 t2 t3 sub rppd w=1u l=2u
xr3 t3 t4 sub rppd w=1u l=2u
xr4 t4 t5 sub rppd w=1u l=2u
xr5 t5 t6 sub rppd w=1u l=2u
xr6 t6 t7 sub rppd w=1u l=2u
xr7 t7 t8 sub rppd w=1u l=2u
.ends vref_seg8

* 2:1 transmission-gate select, hi taken when s is high
.subckt vref_sel2 lo hi out s sb vddq vss
xnl lo sb out vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpl lo s  out vddq sg13_lv_pmos w=1.0u l=0.13u ng=1
xnh hi s  out vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xph hi sb out vddq sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends vref_sel2

* 8:1 select tree
.subckt vref_sel8 i0 i1 i2 i3 i4 i5 i6 i7 out s2 s1 s0 s2b s1b s0b vddq vss
xa0 i0 i1 a0 s0 s0b vddq vss vref_sel2
xa1 i2 i3 a1 s0 s0b vddq vss vref_sel2
xa2 i4 i5 a2 s0 s0b vddq vss vref_sel2
xa3 i6 i7 a3 s0 s0b vddq vss vref_sel2
xb0 a0 a1 b0 s1 s1b vddq vss vref_sel2
xb1 a2 a3 b1 s1 s1b vddq vss vref_sel2
xc0 b0 b1 out s2 s2b vddq vss vref_sel2
.ends vref_sel8

* ============================================================================
* String, 0.50 to 0.90 VDDQ
* ============================================================================

* bottom section, 78.75 units
* The long sections carry fewer contact heads than the units they replace,
* so the span moves by about 0.5 LSB at the resistor corners.
xrb0 vss  bot1 vss rppd w=1u l=29.56u
xrb1 bot1 bot2 vss rppd w=1u l=29.56u
xrb2 bot2 bot3 vss rppd w=1u l=29.56u
xrb3 bot3 bot4 vss rppd w=1u l=29.56u
xrb4 bot4 bot5 vss rppd w=1u l=29.56u
xrb5 bot5 tap0 vss rppd w=1u l=29.56u

* 63 tap steps, and the first unit of the top section
xs0 tap0  tap1  tap2  tap3  tap4  tap5  tap6  tap7  tap8  vss vref_seg8
xs1 tap8  tap9  tap10 tap11 tap12 tap13 tap14 tap15 tap16 vss vref_seg8
xs2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 vss vref_seg8
xs3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vss vref_seg8
xs4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 vss vref_seg8
xs5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 vss vref_seg8
xs6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 vss vref_seg8
xs7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 top1 vss vref_seg8

* rest of the top section, 14.75 units
xrt top1 vddq vss rppd w=1u l=33.26u

* ============================================================================
* Tap tree
* ============================================================================

* code complements
xpi0 c0b c0 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xni0 c0b c0 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi1 c1b c1 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xni1 c1b c1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi2 c2b c2 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xni2 c2b c2 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi3 c3b c3 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xni3 c3b c3 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi4 c4b c4 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xni4 c4b c4 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi5 c5b c5 vddq vddq sg13_lv_pmos w=0.6u l=0.13u ng=1
xni5 c5b c5 vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* first rank on c2..c0, one group of eight taps each
xg0 tap0  tap1  tap2  tap3  tap4  tap5  tap6  tap7  g0 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg1 tap8  tap9  tap10 tap11 tap12 tap13 tap14 tap15 g1 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg2 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 g2 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg3 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 g3 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg4 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 g4 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg5 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 g5 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg6 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 g6 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8
xg7 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 g7 c2 c1 c0 c2b c1b c0b vddq vss vref_sel8

* second rank on c5..c3
xgo g0 g1 g2 g3 g4 g5 g6 g7 vref c5 c4 c3 c5b c4b c3b vddq vss vref_sel8

* ============================================================================
* Decoupling and wiring
* ============================================================================

xcd vref vss cap_cmim w=23u l=23u                 $ 0.79 pF keeps the settling time constant near 25 ns

cw_g    g3   vss 2f

.ends vref_ladder
