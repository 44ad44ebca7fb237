* ----------------------------------------------------------------------------
* dqs_rx.sp : strobe receiver, data preamp replica and converter
* ----------------------------------------------------------------------------

.subckt dqs_rx inp inn en nbias out vdd vss

xamp  inp inn en nbias ampp ampn vdd vss rx_preamp
xconv ampp ampn en nbias out vdd vss dqs_conv

* estimated wiring
cw_ampp ampp vss 3f
cw_ampn ampn vss 3f

.ends dqs_rx
