clock phases of the lane decks against pulse sources
.param vdd=1.2
.include @@CLOCKS@@

xck ck0 ck90 ck180 ck270 clock_phases
rl0   ck0   0 1meg
rl90  ck90  0 1meg
rl180 ck180 0 1meg
rl270 ck270 0 1meg

* ---- the same phases as pulse sources ----
vp0   p0   0 pulse(0 1.2 0p     50p 50p 575p 1250p)
vp90  p90  0 pulse(0 1.2 312.5p 50p 50p 575p 1250p)
vp180 p180 0 pulse(0 1.2 625p   50p 50p 575p 1250p)
vp270 p270 0 pulse(0 1.2 937.5p 50p 50p 575p 1250p)

.tran 1p 5n 0 1p
.control
set num_threads=1
run
let gap0 = 1e3 * maximum(abs(v(ck0) - v(p0)))
let gap90 = 1e3 * maximum(abs(v(ck90) - v(p90)))
let gap180 = 1e3 * maximum(abs(v(ck180) - v(p180)))
let gap270 = 1e3 * maximum(abs(v(ck270) - v(p270)))
print gap0 gap90 gap180 gap270
meas tran rise0 when v(ck0)=0.6 rise=2
meas tran rise90 when v(ck90)=0.6 rise=2
meas tran rise180 when v(ck180)=0.6 rise=2
meas tran rise270 when v(ck270)=0.6 rise=2
meas tran fall0 when v(ck0)=0.6 fall=2
meas tran high90 find v(ck90) at=200p
.endc
.end
