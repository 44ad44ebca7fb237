ibis_edges : DQ pad edges into a 50 ohm fixture

* ---- corner and cells ----
.include @@HEADER@@
.include @@NETLIST@@

* ---- supplies ----
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}

* ---- codes the logic found ----
@@CODES@@

* ---- data from a mux2-sized source: pad falls at 1 ns, rises at 4.04 ns ----
vdata src 0 pulse({vdd} 0 1n 40p 40p 3n 10n)
rsrc  src in 400                                        $ output resistance of the mux2 stage

* ---- predriver, six pull-down units, termination off ----
* The pad protection is in every copy. The rest of the 200 fF at the controller end is
* in the channel model, so it is left out here.
* Parallel units are one instance each with m, so each kind is evaluated once.
xpre in d vdd 0 tx_predrv
xpd pad d p4 p3 p2 p1 p0 vddq 0 tx_pd_unit m=6
xodt pad 0 o4 o3 o2 o1 o0 vddq 0 odt_unit m=4
xesd pad vddq 0 pad_esd
xesdr pad gate vdd 0 rx_esd                             $ receiver gate left out
cw_drv d   0 15f                                        $ predriver bus of tx_dq
cw_pad pad 0 80f                                        $ pad wiring of tx_dq and rx_dq

* ---- fixture ----
rfix pad fix 50
vfix fix 0 {@@FIXTURE@@}

* ---- analysis ----
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 1p 6n 0 2p
wrdata @@OUT@@ v(pad) v(in)
.endc
.end
