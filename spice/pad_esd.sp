* ----------------------------------------------------------------------------
* pad_esd.sp : primary ESD protection of a POD pad
* ----------------------------------------------------------------------------

.subckt pad_esd pad vddq vss

* The pad swings between 0.48 V and VDDQ, so both diodes stay reverse biased
* in operation. A positive zap is carried to VDDQ and on through the rail
* clamp, a negative one to VSS. Each diode also holds its substrate diode
* between the rails, which the kit's subcircuit draws with it.
* The 2 kV pair is about 52 fF at 0.84 V; the 4 kV pair would double that
* out of the 200 fF that the controller end may carry.

* diodes to the rails
xdp vddq pad vss diodevdd_2kv                           $ 2 kV HBM, the pad's rating
xdn vddq pad vss diodevss_2kv

.ends pad_esd
