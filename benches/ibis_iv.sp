ibis_iv : pad I-V and capacitance of the DQ driver and termination

* ---- corner and cells ----
.include @@HEADER@@
.include @@NETLIST@@

* ---- supplies, one VSS and one VDDQ sense source for each state ----
vvdd  vdd  0 {vdd}
vqon  qon  0 {vddq}
vson  son  0 0
vqoff qoff 0 {vddq}
vsoff soff 0 0
vqodt qodt 0 {vddq}
vsodt sodt 0 0

* ---- codes the logic found ----
@@CODES@@

* ---- pad sweep; each state's pad follows it through a 0 V source, which carries the AC drive ----
vpad    pad    0   dc 0 ac 0
vpadoff padoff pad dc 0 ac 1
vpadodt padodt pad dc 0 ac 1

* Parallel units are one instance each with m, so each kind is evaluated once.
* The pad protection is in every copy. The rest of the 200 fF at the controller end is
* in the channel model, so it is left out here.

* The pad protection of each state clamps to that state's rails. The secondary
* cell's core rail is taken as VDDQ, equal to VDD at every corner, because the
* view has one power rail; the receiver gate behind it is left out.

* ---- driver on, termination off ----
xpreon 0 don vdd 0 tx_predrv
xon pad don p4 p3 p2 p1 p0 qon son tx_pd_unit m=6
xonodt pad 0 o4 o3 o2 o1 o0 qon son odt_unit m=4
xonesd pad qon son pad_esd
xonesdr pad gon qon son rx_esd

* ---- driver off, termination off ----
xpreoff vdd doff vdd 0 tx_predrv
xoff padoff doff p4 p3 p2 p1 p0 qoff soff tx_pd_unit m=6
xoffodt padoff 0 o4 o3 o2 o1 o0 qoff soff odt_unit m=4
xoffesd padoff qoff soff pad_esd
xoffesdr padoff goff qoff soff rx_esd
cw_drvoff doff 0 15f
cw_padoff padoff 0 80f                                  $ pad wiring of tx_dq and rx_dq

* ---- driver off, termination on ----
xpreodt vdd dodt vdd 0 tx_predrv
xodt padodt dodt p4 p3 p2 p1 p0 qodt sodt tx_pd_unit m=6
xodtodt padodt vdd o4 o3 o2 o1 o0 qodt sodt odt_unit m=4
xodtesd padodt qodt sodt pad_esd
xodtesdr padodt godt qodt sodt rx_esd
cw_drvodt dodt 0 15f
cw_padodt padodt 0 80f

* ---- analysis ----
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* ground-referenced sweep, one step past the grid's end
dc vpad @@GROUND_START@@ @@GROUND_STOP@@ 0.04
wrdata ibis_iv_ground.txt v(pad) i(vson) i(vsoff) i(vsodt) i(vqon) i(vqoff) i(vqodt) i(vpad)

* VDDQ-referenced sweep
dc vpad @@POWER_START@@ @@POWER_STOP@@ 0.04
wrdata ibis_iv_power.txt v(pad) i(vson) i(vsoff) i(vsodt) i(vqon) i(vqoff) i(vqodt) i(vpad)

* capacitance at the nominal Vref
alter vpad dc = @@VREF@@
ac lin 1 800meg 800meg
let c_off_imag = imag(i(vpadoff))
let c_odt_imag = imag(i(vpadodt))
echo "c_off_imag = $&c_off_imag"
echo "c_odt_imag = $&c_odt_imag"
.endc
.end
