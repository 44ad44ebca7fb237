rx_deser burst: 19 words of PRBS7, strobe stops after the last edge

* ----------------------------------------------------------------------------
* deser_burst.sp : read deserialiser words against the sent burst
* ----------------------------------------------------------------------------

.include spice/rx_deser.sp

* ---- supplies and reset ----
vvdd  vdd    0 {vdd}
vrst  rstsrc 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrst  rstsrc rstb 200

* ---- strobe: 76 cycles of 800 MHz, then ck low and ckb high ----
* The gate cell held open splits the strobe into ck and ckb, as at the end of
* the strobe delay line. Its input edge follows the corner (60 ps at slow, as
* the delay stages give there), through the stage's output resistance. The
* source stops while low, so the last cycle is whole.
.param tedge  = {vdd < 1.17 ? 60p : vdd > 1.23 ? 35p : 45p}
.param tstart = 3n
.param tgate_ck  = 0
.param tgate_ckb = 0
vfree ckfree 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {625p - tedge} 1250p)
vstop ckstop 0 pwl(0 1 {tstart + 75*1250p + 1n} 1 {tstart + 75*1250p + 1.01n} 0)
bstrobe strobe 0 v = v(ckfree) * v(ckstop)
rstrobe strobe dqs 1k                                     $ output resistance of a delay stage
cw_dqs  dqs 0 2f
xsplit  dqs vdd ck ckb vdd 0 dqs_gate
cslk_ck  ck  0 24f                                        $ slicer clock pin
cslk_ckb ckb 0 24f

* ---- slicer outputs and the deserialiser ----
* Each copy sees the slicers settle tcq after the edges of ck and ckb, at the two
* ends of the slicer's 100 to 250 ps range. The split's own delays are measured
* in a first short run and set before the burst. de carries samples 0, 2, 4 and do
* samples 1, 3, 5 of PRBS7 (x^7 + x^6 + 1, seed 0x7F); the PWL points below are
* written by spicebench.prbs.prbs7(152), one bit a strobe cycle from tstart.
.subckt slicers_and_deser ck ckb rstb vdd tcq=100p
vde  desrc 0 pwl(
+ 0.000n 0 3.730n 0 3.770n {vdd} 4.980n {vdd} 5.020n 0 7.480n 0 7.520n {vdd}
+ 8.730n {vdd} 8.770n 0 11.230n 0 11.270n {vdd} 13.730n {vdd} 13.770n 0
+ 14.980n 0 15.020n {vdd} 17.480n {vdd} 17.520n 0 18.730n 0 18.770n {vdd}
+ 19.980n {vdd} 20.020n 0 21.230n 0 21.270n {vdd} 23.730n {vdd} 23.770n 0
+ 24.980n 0 25.020n {vdd} 29.980n {vdd} 30.020n 0 31.230n 0 31.270n {vdd}
+ 33.730n {vdd} 33.770n 0 37.480n 0 37.520n {vdd} 39.980n {vdd} 40.020n 0
+ 41.230n 0 41.270n {vdd} 42.480n {vdd} 42.520n 0 44.980n 0 45.020n {vdd}
+ 46.230n {vdd} 46.270n 0 47.480n 0 47.520n {vdd} 51.230n {vdd} 51.270n 0
+ 52.480n 0 52.520n {vdd} 56.230n {vdd} 56.270n 0 58.730n 0 58.770n {vdd}
+ 61.230n {vdd} 61.270n 0 63.730n 0 63.770n {vdd} 64.980n {vdd} 65.020n 0
+ 66.230n 0 66.270n {vdd} 67.480n {vdd} 67.520n 0 68.730n 0 68.770n {vdd}
+ 69.980n {vdd} 70.020n 0 71.230n 0 71.270n {vdd} 79.980n {vdd} 80.020n 0
+ 87.480n 0 87.520n {vdd} 88.730n {vdd} 88.770n 0
+ ) td={tstart + tgate_ck + tcq}
vdo  dosrc 0 pwl(
+ 0.000n 0 7.480n 0 7.520n {vdd} 8.730n {vdd} 8.770n 0 14.980n 0 15.020n {vdd}
+ 17.480n {vdd} 17.520n 0 22.480n 0 22.520n {vdd} 23.730n {vdd} 23.770n 0
+ 24.980n 0 25.020n {vdd} 26.230n {vdd} 26.270n 0 29.980n 0 30.020n {vdd}
+ 34.980n {vdd} 35.020n 0 37.480n 0 37.520n {vdd} 38.730n {vdd} 38.770n 0
+ 42.480n 0 42.520n {vdd} 43.730n {vdd} 43.770n 0 44.980n 0 45.020n {vdd}
+ 47.480n {vdd} 47.520n 0 49.980n 0 50.020n {vdd} 53.730n {vdd} 53.770n 0
+ 54.980n 0 55.020n {vdd} 56.230n {vdd} 56.270n 0 57.480n 0 57.520n {vdd}
+ 58.730n {vdd} 58.770n 0 61.230n 0 61.270n {vdd} 67.480n {vdd} 67.520n 0
+ 68.730n 0 68.770n {vdd} 69.980n {vdd} 70.020n 0 74.980n 0 75.020n {vdd}
+ 78.730n {vdd} 78.770n 0 82.480n 0 82.520n {vdd} 83.730n {vdd} 83.770n 0
+ 86.230n 0 86.270n {vdd} 87.480n {vdd} 87.520n 0 89.980n 0 90.020n {vdd}
+ 92.480n {vdd} 92.520n 0 93.730n 0 93.770n {vdd}
+ ) td={tstart + 625p + tgate_ckb + tcq}
rde  desrc de 500                                         $ slicer SR latch output
rdo  dosrc do 500
xdut de do ck ckb rstb rstb w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd 0 rx_deser
cw0  w0   0 5f                                            $ FIFO data pin and wire
cw1  w1   0 5f
cw2  w2   0 5f
cw3  w3   0 5f
cw4  w4   0 5f
cw5  w5   0 5f
cw6  w6   0 5f
cw7  w7   0 5f
crclk rclk 0 25f                                          $ FIFO write clock tree
.ends slicers_and_deser

xearly ck ckb rstb vdd slicers_and_deser tcq=100p
xlate  ck ckb rstb vdd slicers_and_deser tcq=250p

* ---- analysis ----
* Every measure is checked: a failed one leaves its preset value, and the deck
* then stops with an error.
.save v(ck) v(ckb) v(vdd) v(strobe) v(xearly.de) v(xearly.do)
+ v(xearly.xdut.ckbd) v(xearly.xdut.load)
+ v(xearly.rclk) v(xearly.w0) v(xearly.w1) v(xearly.w2) v(xearly.w3)
+ v(xearly.w4) v(xearly.w5) v(xearly.w6) v(xearly.w7)
+ v(xlate.rclk) v(xlate.w0) v(xlate.w1) v(xlate.w2) v(xlate.w3)
+ v(xlate.w4) v(xlate.w5) v(xlate.w6) v(xlate.w7)
.control
set num_threads=1

* ---- delays of the split, first strobe cycle ----
tran 1p 4.5n 0 5p
let vh = v(vdd)[0]/2
let dck = -1
let dckb = -1
meas tran dck trig v(strobe) val=$&vh rise=1 targ v(ck) val=$&vh rise=1
meas tran dckb trig v(strobe) val=$&vh fall=1 targ v(ckb) val=$&vh rise=1
if dck < 0 or dckb < 0
  echo "deser_burst: no strobe edge at ck or ckb"
  quit 1
end
let gate_ck_ps = dck*1e12
let gate_ckb_ps = dckb*1e12
echo "deser_gate_ck_ps = $&gate_ck_ps"
echo "deser_gate_ckb_ps = $&gate_ckb_ps"
alterparam tgate_ck = $&dck
alterparam tgate_ckb = $&dckb
reset
destroy all

* ---- burst ----
tran 1p 102n 0 5p
let vh = v(vdd)[0]/2

* sent burst, bit 0 first
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
let nsent = length(sent)
let nwords = nsent/8

* ---- words at each rclk rising edge ----
* Every bit is read 50 ps before rclk (FIFO setup) and 100 ps after it, and
* must be right at both. A missing or surplus word counts all its bits. The
* edges are counted first, so that no meas is asked for an edge that is not there.
* A word read past the end of the run is a missing word. Each copy prints its
* own count of words and of bit errors, the early copy first.
foreach copy xearly xlate
  let errors = 0
  let high = v({$copy}.rclk) gt vh
  let last = length(high) - 1
  let earlier = high[0,last-1]
  let later = high[1,last]
  let words = floor(mean(later gt earlier)*last + 0.5)
  let word = 1
  while word le words
    let trise = -1
    meas tran trise when v({$copy}.rclk)=$&vh rise=$&word
    if trise < 0
      echo "deser_burst: rclk edge $&word of {$copy} not found"
      quit 1
    end
    let tsetup = trise - 50e-12
    let tlate = trise + 100e-12
    let index = (word - 1)*8
    foreach wname w0 w1 w2 w3 w4 w5 w6 w7
      let wset = -1
      let wlate = -1
      meas tran wset find v({$copy}.{$wname}) at=$&tsetup
      meas tran wlate find v({$copy}.{$wname}) at=$&tlate
      let wrong = 1
      if wset > -0.5 and wlate > -0.5 and index lt nsent
        let expect = sent[index]
        let wrong = ((wset gt vh) ne expect) or ((wlate gt vh) ne expect)
      end
      let errors = errors + wrong
      let index = index + 1
    end
    let word = word + 1
  end
  if words lt nwords
    let errors = errors + (nwords - words)*8
  end
  echo "deser_words = $&words"
  echo "deser_errors = $&errors"
end

* ---- timing of the early copy ----
* The first edges of de and do follow ck edge 4 and ckb edge 7.
let dde = -1
let ddo = -1
let dstrobe = -1
let dload = -1
let drclk = -1
let dlast = -1
meas tran dde trig v(ck) val=$&vh rise=4 targ v(xearly.de) val=$&vh rise=1
meas tran ddo trig v(ckb) val=$&vh rise=7 targ v(xearly.do) val=$&vh rise=1
meas tran dstrobe trig v(ckb) val=$&vh rise=5 targ v(xearly.xdut.ckbd) val=$&vh rise=5
meas tran dload trig v(xearly.xdut.ckbd) val=$&vh rise=4 targ v(xearly.xdut.load) val=$&vh rise=1
meas tran drclk trig v(xearly.xdut.load) val=$&vh rise=1 targ v(xearly.rclk) val=$&vh rise=1
meas tran dlast trig v(ckb) val=$&vh rise=76 targ v(xearly.rclk) val=$&vh rise=19
if dde < 0 or ddo < 0 or dstrobe < 0 or dload < 0 or drclk < 0 or dlast < 0
  echo "deser_burst: a timing edge of the early copy is missing"
  quit 1
end
let de_after_ck_ps = dde*1e12
let do_after_ckb_ps = ddo*1e12
let strobe_delay_ps = dstrobe*1e12
let load_delay_ps = dload*1e12
let rclk_delay_ps = drclk*1e12
let last_word_ps = dlast*1e12
echo "deser_de_after_ck_ps = $&de_after_ck_ps"
echo "deser_do_after_ckb_ps = $&do_after_ckb_ps"
echo "deser_strobe_delay_ps = $&strobe_delay_ps"
echo "deser_load_delay_ps = $&load_delay_ps"
echo "deser_rclk_delay_ps = $&rclk_delay_ps"
echo "deser_last_word_ps = $&last_word_ps"
.endc
.end
