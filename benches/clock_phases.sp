* ----------------------------------------------------------------------------
* clock_phases.sp : 800 MHz clock phases of the lane decks
* ----------------------------------------------------------------------------

* The phases are behavioural sources in place of pulse sources. A pulse source
* sets a breakpoint at each corner of its edges, and ngspice cuts its time step
* to a tenth after every breakpoint, which cost the lane decks about a quarter of
* their time points. The waveform is the same trapezoid: 50 ps edges, 575 ps
* high, 1250 ps period, 0 to vdd through 50 ohm.
.func clock_level(x) {max(0, min(1, min(x / 50e-12, (675e-12 - x) / 50e-12)))}
.func clock_phase(t, delay) {t - delay - 1250e-12 * floor((t - delay) / 1250e-12)}

.subckt clock_phases ck0 ck90 ck180 ck270
bck0   ck0s   0 v = {vdd} * u(time)             * clock_level(clock_phase(time, 0))
bck90  ck90s  0 v = {vdd} * u(time - 312.5e-12) * clock_level(clock_phase(time, 312.5e-12))
bck180 ck180s 0 v = {vdd} * u(time - 625e-12)   * clock_level(clock_phase(time, 625e-12))
bck270 ck270s 0 v = {vdd} * u(time - 937.5e-12) * clock_level(clock_phase(time, 937.5e-12))
rck0   ck0s   ck0   50
rck90  ck90s  ck90  50
rck180 ck180s ck180 50
rck270 ck270s ck270 50
.ends clock_phases
