* ----------------------------------------------------------------------------
* zq_comp.sp : clocked ZQ comparator against VDDQ/2
* ----------------------------------------------------------------------------

.subckt zq_comp in clk q vdd vddq vss

* A static PMOS preamp takes the node and the reference, so the latch's
* kickback lands on the preamp outputs and never on the high-impedance
* divider. Its gain of about 9 divides the latch's own offset, and the input
* pair's area sets the rest (kit mismatch 2.2 mV um for delvto).
* q is high when in is above VDDQ/2, and holds while clk is low.
* Junction areas are the model's defaults for the finger counts given.

* reference divider
xrd1 vddq ref vss rppd w=2.0u l=200u                    $ 26 kohm each, 23 uA; 400 um2 keeps the ratio within 0.1%
xrd2 ref  vss vss rppd w=2.0u l=200u
xcr  ref  vss cap_cmim w=16u l=16u                      $ 0.38 pF, divider pole near 30 MHz filters its noise

* preamp bias
xmbs pbias pbias vdd vdd sg13_lv_pmos w=2.0u l=1.0u ng=1
xrbs pbias vss vss rppd w=0.5u l=240u                   $ 125 kohm sets about 5 uA

* preamp
xmpt ptail pbias vdd vdd sg13_lv_pmos w=8.0u l=1.0u ng=4   $ 4:1 mirror, 18 uA tail
xmp1 pa_in  in  ptail vdd sg13_lv_pmos w=48u l=1.0u ng=24  $ 48 um2 each, 0.45 mV sigma for the pair
xmp2 pa_ref ref ptail vdd sg13_lv_pmos w=48u l=1.0u ng=24
xrl1 pa_in  vss vss rppd w=1.0u l=190u                  $ 50 kohm, outputs near 0.43 V, gain 8.9 at typical
xrl2 pa_ref vss vss rppd w=1.0u l=190u

* clock inverter
xmpc clkb clk vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1   $ drives 14 um of tail and reset gates
xmnc clkb clk vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* latch tail, on while clk is high
xmlt ltail clkb vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4

* latch input pair
* The side whose gate is lower carries more current, so outa wins when in
* is above the reference.
xmla dia pa_in  ltail vdd sg13_lv_pmos w=8.0u l=0.5u ng=4   $ 4 um2, its offset divided by the preamp gain
xmlb dib pa_ref ltail vdd sg13_lv_pmos w=8.0u l=0.5u ng=4

* regenerative pair
xmpa outa outb dia vdd sg13_lv_pmos w=4.0u l=0.5u ng=2   $ long channels, regeneration has 5 ns
xmpb outb outa dib vdd sg13_lv_pmos w=4.0u l=0.5u ng=2
xmna outa outb vss vss sg13_lv_nmos w=4.0u l=0.5u ng=2   $ 2 um2 each, latch offset near 5 mV before the preamp gain
xmnb outb outa vss vss sg13_lv_nmos w=4.0u l=0.5u ng=2

* reset low while clk is low
xmra outa clkb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmrb outb clkb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmrc dia  clkb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmrd dib  clkb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* latch drivers
* Two inverters each side keep the SR latch's state-dependent load off the
* regenerative nodes, which would otherwise add hysteresis.
xmpd1 setb outa vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmnd1 setb outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpd2 rstb outb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmnd2 rstb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpe1 set  setb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmne1 set  setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpe2 rst  rstb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmne2 rst  rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR SR latch, holds while set and rst are low
xmqa1 qa1 rst vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xmqa2 qi  qbi qa1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xmqa3 qi  rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqa4 qi  qbi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqb1 qb1 set vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xmqb2 qbi qi  qb1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xmqb3 qbi set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqb4 qbi qi  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output buffer
xmpo q qbi vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xmno q qbi vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* estimated wiring
cw_in    in     vss 10f                                $ 100 um from the pad or replica node
cw_ref   ref    vss 3f
cw_pa    pa_in  vss 3f
cw_pb    pa_ref vss 3f
cw_clk   clkb   vss 3f
cw_outa  outa   vss 1f
cw_outb  outb   vss 1f
cw_q     q      vss 5f                                 $ route to the logic

.ends zq_comp
