* fingers_known.sp : extracted-style netlist for the finger merge tests
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.1p pd=0.9u as=0p ps=0u w=1u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.7u w=1u l=0.13u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=1u l=0.13u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=2u l=0.13u pre_layout=0
X5 a g vdd vdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=1u l=0.13u pre_layout=0
X6 a g vdd vdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=1u l=0.13u m=2 pre_layout=0
C0 a vss 1f
.ends pair
