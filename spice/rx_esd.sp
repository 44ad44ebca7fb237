* ----------------------------------------------------------------------------
* rx_esd.sp : secondary ESD stage ahead of a receiver gate
* ----------------------------------------------------------------------------

.subckt rx_esd pad gate vdd vss

* The series resistor takes the voltage left across the primary diodes in a
* zap, so the small diodes at the gate hold it within a diode drop of the
* core rails. In operation no current flows, and the resistor with the gate
* and diode capacitance adds one short pole to the receiver's input.
* The kit models these diodes for leakage and capacitance only.

* series resistor
xrs pad gate vss rppd w=2.0u l=1.6u                     $ about 250 ohm, near 5 ps with the preamp gate; 2 um wide for the zap current

* diodes to the core rails
xdn vss gate dantenna w=2.0u l=2.0u                     $ n+ in the substrate, about 3 fF
xdp gate vdd dpantenna w=2.0u l=2.0u                    $ p+ in the n-well, about 3 fF

.ends rx_esd
