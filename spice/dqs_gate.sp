* ----------------------------------------------------------------------------
* dqs_gate.sp : glitch-free strobe gate with complementary outputs
* ----------------------------------------------------------------------------

.subckt dqs_gate in en out outb vdd vss

* clock phase for the latch
xmpi inb in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmni inb in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* enable latch, transparent while in is low
xmpt1 lat in  en  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmnt1 lat inb en  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmpl1 latb lat vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmnl1 latb lat vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmpl2 hold latb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xmnl2 hold latb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmpt2 lat inb hold vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xmnt2 lat in  hold vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmpl3 enl latb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmnl3 enl latb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* gating nand
* The in transistor sits next to the output so the latched enable has
* already charged the stack when the strobe edge arrives.
xmpn1 nd  in  vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xmpn2 nd  enl vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xmnn1 nd  in  stk vss sg13_lv_nmos w=2.0u l=0.13u ng=2   $ twice the inverter width for the stack
xmnn2 stk enl vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2

* phase split, a pass gate against an inverter
xmps  tp  vss nd  vdd sg13_lv_pmos w=1.6u l=0.13u ng=1   $ always on, matches the inverter delay
xmns  tp  vdd nd  vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmpq  tq  nd  vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xmnq  tq  nd  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* cross-coupled pair, aligns the split edges
xmpx1 tp  tq  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnx1 tp  tq  vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xmpx2 tq  tp  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnx2 tq  tp  vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1

* predrivers, fan-out of three into the drivers
xmpu1 uq  tq  vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xmnu1 uq  tq  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmpu2 up  tp  vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xmnu2 up  tp  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* output drivers, sized for a slicer clock, a deserialiser clock and wiring
xmpo1 out  uq vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=4   $ one phase of the slicer and deserialiser clock, 45 fF
xmno1 out  uq vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmpo2 outb up vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=4
xmno2 outb up vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2

* estimated wiring
cw_nd   nd   vss 1f
cw_tp   tp   vss 1f
cw_tq   tq   vss 1f
cw_up   up   vss 1f
cw_uq   uq   vss 1f
cw_out  out  vss 2f
cw_outb outb vss 2f

.ends dqs_gate
