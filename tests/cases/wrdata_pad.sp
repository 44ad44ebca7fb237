wrdata format sample, pad node behind a source resistor
* ----------------------------------------------------------------------------
* wrdata_pad.sp : writes wrdata_pad.txt for the reader tests
* ----------------------------------------------------------------------------

vsrc  src    0 pulse(0.48 1.2 100p 60p 60p 565p 1.25n)
rsrc  src    dq_pad 40
cpad  dq_pad 0 1p
vref  vref   0 0.84

.tran 20p 1.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_pad.txt v(dq_pad) v(vref) i(vref)
.endc
.end
