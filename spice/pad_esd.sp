* ----------------------------------------------------------------------------
* pad_esd.sp : primary ESD protection of a POD pad
* ----------------------------------------------------------------------------

.subckt pad_esd pad vddq vss

* The pad swings between 0.48 V and VDDQ, so both diodes stay reverse biased
* in operation. A positive zap is carried to VDDQ, a negative one to VSS. The
* supply clamp between VDDQ and VSS that completes the positive path is not
* part of this slice. Each kit subcircuit also holds a substrate diode between
* the rails.
* The 2 kV pair is about 52 fF at 0.84 V; the 4 kV pair would double that
* out of the 200 fF that the controller end may carry.

* diodes to the rails
xdp vddq pad vss diodevdd_2kv                           $ the kit's 2 kV HBM diodes; no rating is specified for the slice
xdn vddq pad vss diodevss_2kv

.ends pad_esd
