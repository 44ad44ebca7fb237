* ----------------------------------------------------------------------------
* channel_known.sp : channel stand-in with known S-parameters
* ----------------------------------------------------------------------------
* Every near end is matched to 50 ohm inside, so a 1 V source behind 50 ohm
* gives 0.5 V there. Each far end is a B source behind 50 ohm and a matched
* 50 ohm T line, so S at the far end is half the gain on the near voltage,
* delayed by the line.
*
*   trace   dq 0.5 (6.021 dB, 300 ps)   n1 -26 dB   n2 -32 dB   line 0.4 (7.959 dB)
*   pads    dq 0.25 (12.041 dB, 500 ps) n1 -40 dB   n2 -20 dB   line 0.2 (13.979 dB)

.subckt channel_dq_trace ctl dram ctl_n1 dram_n1 ctl_n2 dram_n2
rctl  ctl     0 50
rn1   ctl_n1  0 50
rn2   ctl_n2  0 50
bfar  src 0 v = 1.0 * v(ctl) + 0.100237 * v(ctl_n1) + 0.050238 * v(ctl_n2)
rsrc  src line 50
tfar  line 0 dram 0 z0=50 td=300p
rfn1  dram_n1 0 50
rfn2  dram_n2 0 50
.ends channel_dq_trace

.subckt channel_line_trace ctl dram
rctl  ctl 0 50
bfar  src 0 v = 0.8 * v(ctl)
rsrc  src line 50
tfar  line 0 dram 0 z0=50 td=200p
.ends channel_line_trace

.subckt channel_dq ctl dram ctl_n1 dram_n1 ctl_n2 dram_n2
rctl  ctl     0 50
rn1   ctl_n1  0 50
rn2   ctl_n2  0 50
bfar  src 0 v = 0.5 * v(ctl) + 0.02 * v(ctl_n1) + 0.2 * v(ctl_n2)
rsrc  src line 50
tfar  line 0 dram 0 z0=50 td=500p
rfn1  dram_n1 0 50
rfn2  dram_n2 0 50
.ends channel_dq

.subckt channel_line ctl dram
rctl  ctl 0 50
bfar  src 0 v = 0.4 * v(ctl)
rsrc  src line 50
tfar  line 0 dram 0 z0=50 td=200p
.ends channel_line
