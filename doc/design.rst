abbot-pod design description
============================

1 Lane bench
------------

The lane bench runs as a command bench of ``signoff/dqbyte.toml`` at every corner. It reads the
corner's model header and the listed cells from signoff and runs these steps in its own run
folder, one ngspice thread a deck:

1. The model's block runs at the corner and the lane model built from them (``model/bench.py``,
   the same code as the bench ``model``, section 6).
2. The logic's training and one wake on that model, in Icarus (``tests/rtl/logic_train.py``). The
   lane takes the codes that the logic found: pull-down, ODT, strobe and gate codes, and pin 0's
   Vref code, slip and slicer trims, because the transistor lane is pin 0. Each slicer gets the
   trim pins that the logic drove for its code, as the training run reports them. The lane also
   takes the byte that the logic sent on pin 0's ``write_data`` in every word-clock period without
   a burst word (``write_idle_byte``, 0xFF), and the run fails unless it saw exactly one.
3. The serialiser alone after reset, for the phase of the 200 MHz word clock.
4. The gate timing cell alone at code 0, for its opening instant.
5. The write burst (``benches/lane_write.sp``): 18 words into ``ser8``, with one word of the
   logic's idle byte before them and two after, each bit and ``write_valid`` launched at the
   routed logic's port arrival of the corner (section 1.4), the write strobe from
   ``ser_dqs``, both drivers, the read side's terminations held off and its protection
   (``pad_esd``, ``rx_esd``) on the pads, the channel with two PRBS neighbours, each with
   ``pad_esd`` at its controller end, and the bench DRAM with 60 ohm to VDDQ. The DRAM samples DQ
   at every crossing of the received strobe against 0.70 VDDQ. The same run gives the pad and
   device stress of section 1.3.
6. The 144-bit read burst (``benches/lane_read.sp``) through the whole read lane, with the 800 MHz
   phases running and ``ser8`` on ck0 and ck180 driving the DQ predriver, its eight word inputs
   held at the logic's idle byte through 100 ohm. The bench DRAM drives 40 ohm pull-downs with 80 ps edges, a static preamble
   of one tCK, eight toggling strobe edges before bit 0, and a postamble of 0.5 tCK, after which
   the strobe stops.
7. The DQS idle deck (``benches/lane_dqs_idle.sp``): ``ser_dqs`` and both DQS drivers on the running
   ck90 and ck270 with the write enable low, its word clock from ``ser8`` on the logic's idle
   byte, the read side's strobe terminations, receiver and a closed gate on the pads, and the
   bench DRAM driving the read burst's strobe, for the row ``read_dqs_driver_off``. The row takes the higher of this deck's gate drive and the read
   burst's.
8. The model's eye on the read burst's own bits and neighbours (``model.compare``), against the
   transistor eye at the slicer input, and the two eyes through the AMI library (section 13.3).

The read gate is timed by the transistor cell ``gate_ctl``. The bench drives the logic's gate enable
as a source through 100 ohm with 100 ps edges, launched 300 ps after the word-clock edge three
word clocks after the read command's, as ``rtl/phy_byte.sv`` does, and held for 19 word-clock
periods. The bench DRAM starts its one-tCK static preamble 16 tCK (20 ns) after the read
command's word-clock edge, whatever the gate cell does. The cell's opening at code 0 after the
command is a block run of the model at every corner (``model/blocks.py``, ``gate_opening``, the
same launch as the lane's), and the model places the DRAM's preamble against it, so the logic
finds the gate code on the model at each corner as it would on silicon. The cell
captures the enable on ck90, shifts it by 0 to 3 cycles of ck0 and retimes it on one of the four
phases, so gate code g = 4 shift + phase moves the opening in steps of 312.5 ps. With the opening
in the static preamble and 19 periods of enable, the closing falls between the last rising strobe
edge and the end of the postamble. The same cell restarts the deserialiser's word count for one
cycle from the opening, so 152 strobe edges give 19 words, the first holding eight preamble
samples. The DQ serialiser runs in the read deck on the words that the logic sends between
bursts, so the DQ pull-down's state in a read is the one that the logic sets, and the row
``read_dq_driver_off`` holds its gate below 100 mV over the whole run. The deck leaves out the DQS
serialiser, whose outputs are static during reads, and holds the two strobe predrivers' inputs
high through 100 ohm. The pull-down units stay on the pads as load. Units in parallel that share every net (six pull-down
units a driver, four termination units a pad) are one instance with ``m``, which ngspice evaluates
once; a mismatch run must split them again. The gate enable is launched a whole number of tCK
earlier than the logic would, right after the read side's reset, which keeps its phase to the
four clocks and shortens the run. The read deck starts the strobe gate's enable latch closed, as
the previous read's postamble leaves it (failure 4.10). The four clock phases of every lane
deck and the bench DRAM's pull-down controls are behavioural sources with the trapezoids of
pulse and PWL sources, because the breakpoints of those sources gave a quarter of the bursts'
time points (failure 4.12). Where a corner has no mismatch, the extracted slicer's parallel
fingers are simulated as one instance each (``spicebench/fingers.py``, failure 4.13).

The design bench ``gate_timing`` (``benches/gate.toml``, outside CI) runs sixteen copies of the cell,
one at each gate code, from the word clock of ``ser8`` and a transistor launch flop on it. Its
figures are in Table 1.1. The capture slack is taken at the ck90 edge against the enable's crossing
at the cell's input, before the flip-flop's own setup and hold. The opening is counted from the
ck0 edge that made the launching word-clock edge, and the closing tracks the opening to within
the given error over two word-clock periods of enable. The restart is the low pulse on the
deserialiser's counter reset.

Table 1.1. Gate timing cell (bench ``gate_timing``, schematic, 16 codes in one run)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - slow, -40 C
     - fast, 125 C, 1.14 V
   * - Word clock after its ck0 edge (ps)
     - 774
     - 560
     - 410
     - 742
     - 515
   * - Enable at the cell after the word clock (ps)
     - 301
     - 204
     - 143
     - 321
     - 160
   * - Capture setup slack at ck90 (ps)
     - 486
     - 796
     - 1007
     - 498
     - 885
   * - Capture hold slack at ck90 (ps)
     - 764
     - 454
     - 243
     - 752
     - 365
   * - Opening at code 0 and code 15 (ps)
     - 4154, 8840
     - 4039, 8725
     - 3960, 8645
     - 4146, 8832
     - 4010, 8696
   * - Step between codes, least and most (ps)
     - 309, 316
     - 309, 315
     - 309, 315
     - 309, 316
     - 309, 315
   * - Closing error, largest over the codes (ps)
     - 27
     - 19
     - 15
     - 32
     - 15
   * - Restart pulse, after the opening and long (ps)
     - 215, 1335
     - 153, 1306
     - 111, 1287
     - 212, 1337
     - 139, 1297


With the model's read alignment, gate codes 8 to 11 open in the static preamble at every corner
(bench ``model``, figures ``gate_first_code`` and ``gate_last_code``). Lower codes open while the strobe
still floats, and higher codes inside the toggling preamble. In an earlier CI run the logic chose
code 9 at all three corners, and the lane's gate opened 354 to 489 ps into the 1,250 ps static
preamble. Table 1.3 gives the codes and the opening of the CI run on 4ae81de.

Both bursts are compared with the bits sent from bit 0. The DRAM's first latched bit must be bit 0
of the write burst. In the read burst the errors are counted at the slip that the logic stored
for pin 0: the logic drops the preamble word and takes each byte from the last slip samples of
one word and the first 8 - slip of the next, so bit 0 is sample 8 - slip (``read_offset_bits``).
The bench also prints the slip at which the received bits match best over 0 to 8
(``read_best_slip_bits``), and the row ``read_slip_agrees`` holds the two equal. The row ``read_words`` holds the words per burst at exactly 19, and
``read_false_edges`` counts the edges at the deserialiser's clock outside the burst's run of 152
(``spicebench.measure.strobe_burst_edges``). The write and read bursts run side by side. The read
burst evaluates 2,155 device instances at every Newton iteration (``lane.read_devices_total``,
counted by block from ngspice's expanded listing in ``spicebench/devices.py``, lane at typical on
commit 6b23dfb), 502 of them the deserialiser, 335 the Vref ladder, 220 ``ser8`` and 146 the two
extracted slicers, and takes about two thirds of the lane's CPU time (792 of 1,209 CPU seconds
in that run). ``ser8`` added its 220 devices and 1% more Newton iterations at the same 5,780 time
points, and 53 CPU seconds (7%) to the read burst against the lane of commit 8d5f352 run on the
same machine. The write deck holds 612, 24 of them the write strobe's ``wclk`` flip-flop, and
the DQS idle deck's ``ser8``, which makes its word clock, took its CPU from 10 to 27 seconds at
typical (lanes on 6b23dfb and aa03429). The pad protection added 41 of the read deck's devices
(kit diodes and rppd, none of them PSP) and left its time points and Newton iterations within
0.5%. The bench prints its CPU by part (``lane.cpu_block_runs_s``,
``cpu_model_s``, ``cpu_training_s``, ``cpu_write_burst_s``, ``cpu_read_burst_s`` and the short decks),
each from its own ngspice process, and writes every deck's CPU to ``cpu_by_deck.json`` in its run
folder (failure 4.9).

Each estimated wire load is placed once, at the level that places both of its ends: the
predriver's bus to its six units (15 fF) in ``tx_dq``, ``tx_dqs`` and ``lane``, and the Vref route from
the ladder to the preamp (10 fF, 100 um of Metal2) in ``rx_dq``. A block bench that places the two
blocks itself adds the load as the level does.

The read energy is the byte's, taken from the supplies of the DQ read path and of the strobe
path over the 144 bits of the burst as the datasheet defines it (section 6).

1.1 Even sample retiming
~~~~~~~~~~~~~~~~~~~~~~~~

The even slicer decides on the rising edge of ``dqs_d``, and ``rx_deser`` retimes its output on the
next rising edge of ``dqs_db``, nominally 625 ps later. The lane takes, for every even bit of the
read burst whose slicer output changed, the retiming edge less the output's crossing of VDD/2
less the flop's setup time at the corner, and the row ``even_capture_margin`` holds the worst of
them at 100 ps or more. The burst runs at the trained codes, so its even bits are those of the
trained eye. The setup time comes from a 20-flop deck in the lane bench, with data 300 ps to
-20 ps ahead of the clock in 10 ps steps, as the shortest setup whose clock-to-q in both senses
stays within 10% of that at 300 ps (``spicebench.capture``, tests in ``tests/test_capture.py``). The
lane also prints the smallest distance of the even slicer's input from its threshold at the
trained trim code (threshold from the model's slicer table), over the burst's even samples.

Table 1.2 gives the slicer and the retiming figures.

Table 1.2. Slicer and even retiming (schematic, benches named in each row)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - Target
   * - 5 mV resolved, positive and negative input (ps, ``rx_slicer_resolve``)
     - 251, 248
     - 191, 190
     - 300 or less at slow
   * - Clock-to-q with 5 mV, rising and falling q (ps, ``rx_slicer_resolve``)
     - 502, 452
     - 372, 336
     -
   * - Threshold at trim codes -15 and +15 (mV, ``rx_slicer_trim``)
     - -83.1, +92.8
     - -86.3, +99.2
     - 60 or more each side
   * - Flop setup (ps, bench ``lane``)
     - 90
     - 60
     -
   * - Smallest even slicer input less threshold in the burst (mV, bench ``lane``)
     - 259
     - 288
     -
   * - Even capture margin, worst bit (ps, bench ``lane``)
     - 143
     - 288
     - 100 or more (project row)
   * - Clock-to-q of the slicer at that bit (ps, bench ``lane``)
     - 398
     - 287
     -


The design benches drive the slicer from 2.2 kohm at a 0.90 V input common mode. The preamp's
output common mode at slow is 0.77 V, where a stand-alone copy of the resolve deck gives 274 ps.
The trim sweep of the model's deck, one search a code at the preamp's output common mode,
steps upward at every one of the 31 codes at slow and typical. The lane figures are from the
earlier CI run on schematic slicers whose lane figures are the schematic columns of Table 10.6
(144 read bits each). At fast the margin is 368 ps with a flop setup of
50 ps.

1.2 Figures of the CI run on 4ae81de
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane runs at every corner on the codes that the byte's logic found on the lane model of that
corner. Table 1.3 gives the lane's figures from the CI run of ``.ci/run`` on a clean clone of
4ae81de (``signoff run signoff/dqbyte.toml``), with both slicers as
their extracted layout and every other block of the data path as schematic transistors with
estimated wire loads, through the project's channel model. Each burst is 144 bits of PRBS7, so
each corner compared 144 write bits and 144 read bits. The rows of the specification from the
same run (burst errors and bits, slip, words, strobe edges, even capture margin, DQS gate drive,
ZQ resistances, strobe range and step, model errors and wake) are in the datasheet's Table 4.1
and are not repeated here.

Table 1.3. Lane figures at the logic's codes (CI run of ``.ci/run`` on a clean clone of 4ae81de, bench ``lane`` unless named, transistors, extracted slicers, 144-bit bursts)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Codes found by the logic: pull-down, ODT, strobe, gate
     - 24, 24, 25, 11
     - 15, 15, 40, 10
     - 7, 6, 44, 10
     -
   * - Codes found by the logic, pin 0: Vref, even trim, odd trim, slip
     - 32, 2, -4, 4
     - 33, -4, 0, 3
     - 33, 1, -3, 2
     -
   * - Read eye height at the slicer input, transistors (mV)
     - 675
     - 739
     - 808
     - 100 or more at slow, extracted slicers
   * - Read eye height, model on the burst's own bits (mV)
     - 750
     - 761
     - 771
     -
   * - Read eye width at the slicer input, transistors (UI)
     - 0.79
     - 0.79
     - 0.78
     - 0.55 or more at slow, extracted slicers
   * - Read eye width, model on the burst's own bits (UI)
     - 0.76
     - 0.75
     - 0.76
     -
   * - Statistical eye of the model at a BER of 1e-12, height and width
     - 434 mV, 0.58 UI
     - 447 mV, 0.56 UI
     - 439 mV, 0.46 UI
     -
   * - Write eye at the DRAM pad, at 0.70 VDDQ
     - 285 mV, 0.75 UI
     - 330 mV, 0.80 UI
     - 352 mV, 0.84 UI
     -
   * - Byte read energy (pJ/bit)
     - 5.95
     - 6.63
     - 7.32
     - 15 (stretch, typical)
   * - Gate opening after the start of the static preamble (ps)
     - 785
     - 604
     - 686
     - 0 to 1250
   * - Gate closing after the last rising strobe edge (ps)
     - 870
     - 683
     - 759
     - 0 to 1250
   * - CPU seconds of the lane, model and training included
     - 1170
     - 1218
     - 1258
     - 900 (plan)
   * - CPU seconds a simulated burst bit
     - 2.89
     - 3.08
     - 3.22
     - 2 (plan)


The corners are those of the datasheet's Table 3.2. Each burst proves no error rate, only that 144
bits passed. Both eye rows of the specification, which it states at slow on extracted slicers,
are met. The even capture margin is tightest at slow (111 ps), after the slicer's output path
was resized for its drawn wiring (section 10.2). The gate code differs by corner, because the
bench DRAM's latency is fixed after the command (section 1). The model's statistical eye is an
estimate with the preamp's ``.noise`` output noise (0.8 to 1.0 mV rms) and an assumed 5 ps rms of
random jitter (section 6). A positive slicer trim loads the integrating node on the
``inp`` side, which raises the threshold.

After the preamp and converter bias changes of sections 3 and 4.1, the lane at typical (bench
``lane`` on commit f97a6b4 of branch bias, schematic with the extracted slicers, 144 bits each
way, 1,362 CPU seconds, 3.50 CPU seconds a burst bit) met every row with no write or read error.
The read eye at the slicer input was 692 mV and 0.795 UI, the model's eye on the same bits
722 mV and 0.752 UI (errors 4.3% and 5.5%), the AMI errors 0.98% and 6.3%, the write eye 330 mV
and 0.80 UI, the read energy 6.63 pJ/bit and the even capture margin 282 ps. The logic chose
pull-down and ODT 15, Vref 33, trims -4 and 0, strobe 38 and slip 3, and gate code 11 in place of
10, so the gate opened 875 ps after the static preamble started and closed 964 ps after the last
rising strobe edge. That branch did not yet hold the pad protection of section 1.3.

1.3 Pad protection and device stress in writes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every controller pin (DQ, DQS_t, DQS_c and ZQ) carries ``pad_esd``, the kit's ``diodevdd_2kv``
from the pad to VDDQ and ``diodevss_2kv`` from VSS to the pad, which stay reverse biased over
the POD swing. Every receiver gate behind a pad is fed through ``rx_esd``, 242 ohm of rppd
(w 2.0 um, l 1.6 um) followed by the kit's ``dantenna`` to VSS and ``dpantenna`` to VDD, each
2.0 by 2.0 um. The 4 kV diodes were not used, because they double the capacitance. The kit
models the two small diodes for leakage and capacitance only, and no ESD event is simulated.
The supply clamp between VDDQ and VSS that completes the positive zap path belongs to the pad
ring, and the specification states no ESD rating. The corner header that ``signoff`` writes
loads ``cornerDIO.lib`` at every corner, and the diodes have no process corner of their own, so their spread comes from VDDQ
and temperature alone. Table 1.4 gives the cells' load from the design bench ``esd_load``
(``signoff sim benches/esd.toml esd_load --corner CORNER``), an ``.ac`` at 800 MHz with the pad
at 0.84 V.

Table 1.4. Protection cells (bench ``esd_load`` on branch esd, schematic, extracted slicers)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Unit
   * - ``pad_esd`` capacitance at 0.84 V
     - 55.5
     - 52.2
     - 49.3
     - fF
   * - ``pad_esd`` leakage at 0.84 V
     - 2.8
     - 0.5
     - 0.4
     - pA
   * - ``rx_esd`` series resistance
     - 264
     - 242
     - 222
     - ohm
   * - ``rx_esd`` capacitance added at the pad
     - 4.8
     - 4.8
     - 4.7
     - fF
   * - Delay added from pad to preamp gate
     - 5.4
     - 4.7
     - 4.4
     - ps

The protection's capacitance is part of the 200 fF that the channel model allows at the
controller end, so the channel's controller ports hold 148 fF (section 2). With the protection
in, the lane at typical (bench ``lane`` on branch esd, schematic with the extracted slicers,
144 bits each way, no error) gave a read eye of 763.0 mV and 0.771 UI at the slicer input,
against 739.2 mV and 0.786 UI without it, and a write eye of 327.4 mV and 0.792 UI at the DRAM
pad, against 329.9 mV and 0.801 UI. The ZQ codes moved from 15 to 14 (failure 5.3), which raises
the termination by 1.5%, and the two effects on the read eye were not separated by a run. At
slow and fast the read eye was 672.3 mV, 0.784 UI and 804.3 mV, 0.781 UI on the same branch,
against 675 mV, 0.79 UI and 808 mV, 0.78 UI in the CI run on 4ae81de (Table 1.3), and every row
of the bench was met.

The write burst also records the voltages that the pads and the driver devices see. The pad
can rise above VDDQ when the pull-down releases the line, because the specified line's
conductor loss raises its impedance to about 86 ohm for an edge of a few nanoseconds (failure
1.5). The lane prints the highest voltage on the DQ, DQS_t and DQS_c pads with the time of each
peak after the last bit, and the largest gate and drain-source voltage of any device of the
pull-down and termination units over the burst and the 3 ns of idle line after it. The gate
figure is taken to source, drain or bulk, whichever is furthest, because an off leg with its
gate at 0 V carries the pad's overshoot on its drain. Four rows hold them to the kit's ratings
(SG13G2 Process Specification, sections 2.1 and 2.2): VGS at most 1.65 V, and the breakdown
voltage BVDSS, at least 2.0 V for NMOS and 2.2 V in magnitude for PMOS, because the kit states
no operating limit for drain-source voltage. The pad peaks have no row, because the kit gives
no pad limit. Table 1.5 gives the figures of lane runs made before the protection was added;
with it, the controller's DQ pad peaked at 1.317, 1.385 and 1.457 V at slow, typical and fast
(bench ``lane`` on branch esd, schematic, extracted slicers).

Table 1.5. Pad and device stress in the write burst (bench ``lane`` on branch writepad, before the protection, schematic, extracted slicers, 144 bits)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - DQ pad peak, after the last bit
     - 1,323 mV, 3.1 UI
     - 1,394 mV, 3.1 UI
     - 1,463 mV, 3.2 UI
     -
   * - DQS_t pad peak, after the last bit
     - 1,271 mV, 3.8 UI
     - 1,342 mV, 3.9 UI
     - 1,413 mV, 4.0 UI
     -
   * - DQS_c pad peak, after the last bit
     - 1,270 mV, 2.8 UI
     - 1,341 mV, 2.9 UI
     - 1,412 mV, 2.9 UI
     -
   * - Pull-down units, largest gate voltage (mV)
     - 1,323
     - 1,394
     - 1,463
     - 1,650 (``write_pd_gate_voltage``)
   * - Pull-down units, largest drain-source voltage (mV)
     - 1,325
     - 1,405
     - 1,479
     - 2,000 (``write_pd_drain_source``)
   * - Termination units, largest gate voltage (mV)
     - 1,238
     - 1,298
     - 1,350
     - 1,650 (``write_odt_gate_voltage``)
   * - Termination units, largest drain-source voltage (mV)
     - 1,238
     - 1,298
     - 1,350
     - 2,200 (``write_odt_drain_source``)

The pull-down units' gate figure is the off data device's gate, at 0 V, to its drain, which
follows the pad, so it equals the pad peak. In the termination units the worst device is the
gate driver of the base leg, whose output the pad pulls above VDDQ through the 46.8 um leg's
gate-drain capacitance. At the end of the run, 3 ns after the last bit, the DQ pad was past
its peak and falling at every corner (1,348 mV at typical), so a later and smaller ring is not
seen. One termination unit on during writes lowered the peak of a reduced write deck at fast
from 1,564 to 1,477 mV. It was not adopted, because every row holds without it, and its energy
was not measured.

1.4 Write framing
~~~~~~~~~~~~~~~~~

``wr_pack`` raises ``write_valid`` one word-clock period before the burst's first data word and
drops it one period before the word after the last. ``ser_dqs`` takes it on the rising ``wclk``
edge from ``ser8`` that launches the first word (flip-flop ``xwk``), and the ck90 chain retimes
that flip-flop's output, which leaves 0.5 to 1.0 ns after the ck0 edge that made ``wclk``, on the
ck90 edge 1.56 ns after it. The first strobe edge then falls on the centre of the first bit
(312.7 ps after it, largest centring error 15.8 ps, preamble 1,233 ps, design bench
``ser_dqs_centre`` of ``benches/tx_logic.toml`` at typical, schematic). The enable may therefore
leave the logic anywhere in its word period, and ``ser8`` takes each data word in its own period
up to the late edge of Table 1.6.

The design bench ``write_window`` (``benches/write_window.py`` in ``benches/tx_logic.toml``) runs
``tx_dq`` and ``tx_dqs`` on the clock phases, the pads into 60 ohm to VDDQ without a channel. It
launches word data and ``write_valid`` through 100 ohm at 29 delays after the ``wclk`` edge, from
-0.6 to 5.0 ns in steps of 0.2 ns, in one run a corner. Each delay launches a test word after a
reference word launched at 1.0 ns, every bit flipping from word to word, and a one-word enable
ahead of the reference word. A delay passes for the data when the test word and the reference
word before it reach the pad whole, and for the enable when its burst holds 8 strobe edges and
the first falls on bit 0 of the reference word. Table 1.6 gives the longest run of passing delays
at each corner. A launch before the edge moves the strobe one word early and corrupts the last
bits of the word before, a launch at 5.0 ns moves it one word late, and a late data launch
corrupts the first bits of its own word. Table 1.6 also gives the routed logic's arrivals at the
same ports (bench ``flow``, section 11).

Table 1.6. Launch windows of the write ports after the rising ``wclk`` edge (bench ``write_window`` on aa03429, schematic, 29 launches a corner, and the routed arrivals of the flow bench on 7bbf10f, 5% derate)

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - slow
     - typical
     - fast
   * - ``write_data``, earliest and latest launch that ``ser8`` sends right
     - 0.0, 3.6
     - 0.0, 4.0
     - 0.0, 4.2
   * - ``write_valid``, earliest and latest launch that frames bit 0
     - 0.0, 4.8
     - 0.0, 4.8
     - 0.0, 4.8
   * - ``write_data`` of the routed logic, earliest and latest
     - 1.86, 2.19
     - 1.19, 1.40
     - 0.81, 0.96
   * - ``write_valid`` of the routed logic, earliest and latest
     - 1.87, 2.09
     - 1.19, 1.34
     - 0.81, 0.91
   * - CPU seconds of the window run
     - 381
     - 407
     - 408

The windows common to the three corners, 0.0 to 3.6 ns for ``write_data`` and 0.0 to 4.8 ns for
``write_valid``, are the constraints of these ports in the flow (section 11.1) and in the
datasheet. The same bench on the design before the fix, with the enable sampled on ck90 alone,
gave enable windows of -0.2 to 0.8, 0.0 to 1.0 and 0.0 to 1.0 ns at slow, typical and fast, and the
same data windows (failure 2.6). The lane's write deck launches ``write_valid`` and pin 0's
``write_data`` at the routed block's late arrivals of its corner, rise and fall apart, from
``flow/launch.json``. ``make launch`` regenerates that file from the flow bench, and the row
``flow_launch_file`` fails when the committed file and the flow's own arrivals differ by more
than 5 ps. The row ``write_strobe_on_bit0`` holds the first strobe edge at the DRAM on bit 0 of
the burst.

2 Channel
---------

The channel that the lane simulates is the generated netlist ``channel/channel.sp``, a ladder
realisation of the scikit-rf model of a 100 mm coupled trace. Its figures at 800 MHz come from an
ngspice ``.ac`` run of that netlist between 50 ohm ends (``make channel``, which runs
``channel/netlist_ac.py``, and the same deck in ``tests/test_channel.py``). The loss and crosstalk of
the specification are those of the trace alone (``channel_dq_trace``, ``channel_line_trace``). The
subcircuits that the lane includes (``channel_dq``, ``channel_line``) add the pad capacitance at
every port: 200 fF at each DRAM port, and 148 fF at each controller port, where the decks place
``pad_esd`` (52 fF at typical) to make up the 200 fF (section 1.3, failure 1.6).

Table 2.1. Channel figures at 800 MHz (ngspice ``.ac`` of ``channel/channel.sp`` with 200 fF at both ends, before the controller end was lowered to 148 fF, 50 ohm ends, no corner)

.. list-table::
   :header-rows: 1

   * - Figure
     - Trace
     - With pads
     - Specification, trace
   * - Insertion loss, DQ
     - 5.98 dB
     - 6.01 dB
     - 6 dB
   * - Far-end crosstalk from each neighbour
     - -26.0 dB
     - -25.8 dB
     - -26 dB
   * - Insertion loss, DQS_t or DQS_c
     - 5.98 dB
     - 6.01 dB
     - 6 dB
   * - Phase delay, DQ
     - 771 ps
     - 782 ps
     -
   * - Pad and ESD capacitance at each end
     -
     - 200 fF
     -

The "With pads" column has not been run again with the 148 fF controller end.

The tests hold the trace to 6.0 dB within 0.1 dB and -26 dB within 0.5 dB. In the same run the
netlist follows the scikit-rf model within 0.1 dB up to 1.6 GHz and within 0.6 dB up to 3.2 GHz.
The channel loss plot ``doc/plots/channel_loss.png`` is drawn from that run, with the model beside
it. The eyes ``doc/plots/write_eye.png`` and ``doc/plots/read_eye.png`` are drawn by ``make plots``
(``doc/plots/make_plots.py --run FOLDER``) from the typical lane of the CI run of commit 7eea3ab
(bench ``lane``, extracted slicers, 144 bits each). The loss plot has not been redrawn since the
controller end was lowered to 148 fF.

The netlist is also checked in its step response from DC, because a ladder whose low-frequency
inductance is too large still passes the pulse comparison and would make the controller's pad
overshoot in writes. ``channel/step_response.py`` takes the netlist's own ``.ac`` (1 V behind
50 ohm, 50 ohm at every other port) on the grid of a 10 ps, 2^15-point record (3.05 MHz bins to
50 GHz) with a 1 Hz point for DC, and the model's S-parameters on the same grid with its exact DC
point, the line resistance alone. Both pass through the same inverse FFT of a square wave with
50 ps edges and a half period of 164 ns, longer than the write burst, so the periodic tail is
common to both. ``tests/test_channel.py`` (``test_spice_step_from_dc_matches_model``, five paths)
holds the netlist to the model within 2% of the step at the edge on the through path, 3% on the
DQS line, 5% at the near end and 10% on the crosstalk, and within 0.5% of the peak after 6 ns.
The two ``.ac`` runs take about 45 CPU seconds. Table 2.2 gives the check's figures.

Table 2.2. Step from DC, netlist against model (``python3 -m channel.step_response``, 200 fF at both ends, no corner)

.. list-table::
   :header-rows: 1

   * - Path
     - Largest error at the edge
     - Largest error after 6 ns
     - Peak, model and netlist
   * - DQ through, controller to DRAM
     - +0.92% at 1.74 ns
     - +0.12%
     - 0.4841, 0.4845
   * - Far-end crosstalk, neighbour to DQ at the DRAM
     - -8.06% at 1.65 ns
     - -0.01%
     - -0.0362, -0.0341
   * - Near end, controller seen from a 50 ohm source
     - +3.22% at 1.10 ns
     - -0.10%
     - 0.6326, 0.6326
   * - DQS line, controller to DRAM
     - +1.64% at 1.70 ns
     - +0.13%
     - 0.4839, 0.4844

The realisation does not depart from the model in its step, so the ladder was kept. The
overshoot in writes belongs to the specified line (section 1.3, failure 1.5). On planted copies
of the netlist, two lowest skin blocks shorted gave +6.3% after 6 ns on the through path, and
the lowest block's inductance tripled gave +0.67%, so both fail the check.

``make channel`` also writes the Touchstone file ``build/channel_dq.s6p``: ``channel_dq`` with its
pads, six ports in the subcircuit's order (1 ``ctl``, 2 ``dram``, 3 ``ctl_n1``, 4 ``dram_n1``, 5
``ctl_n2``, 6 ``dram_n2``), 50 ohm, 0 to 20 GHz in 10 MHz steps, real and imaginary parts, with the
exact DC point. Read back in scikit-rf before the controller end was lowered to 148 fF it gave
6.029 dB of through loss and -25.89 dB of far-end crosstalk at 800 MHz, as the model
(``tests/test_channel.py::test_touchstone_is_written_and_reads_back``). The file is not committed
and CI does not write it.

3 Strobe delay line
-------------------

The strobe delay line has its own bench (``benches/strobe.py``, bench ``strobe`` of
``signoff/dqbyte.toml``), which simulates all 64 codes at every corner. One transient steps the line
through the codes in order. The line is driven by a copy of the gate's predriver and output driver
and loaded with 45 fF on each clock phase for the slicer, the deserialiser and the wiring. Each
code gets a rise, a fall and a second rise one UI apart, and the delay of the second rise from the
line input to the slicer clock is taken, because the first rise after the line has been idle comes
up to 20 ps late. The code changes only after that rise has left the line, which the bench checks
by counting edges. A second run takes the whole path from the DQS pads (24 ohm source, 80 ps
edges, 200 fF pads, the receiver's gates driven without the pad protection) at codes 0 and 63.
It gives s0, the strobe-only delay from the preamp output to
the slicer clock at code 0, and the duty-cycle error at the slicers, which is the time from the
even slicer's clock edge to the odd slicer's less the strobe's high time at the preamp output. The
arithmetic is in ``spicebench/strobe.py``, with its tests in ``tests/test_strobe.py``.

Table 3.1. Strobe delay line (bench ``strobe`` on this tree, after the preamp change of section 4.1,
transistors, schematic, all 64 codes)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Codes whose delay is not above the previous code's
     - 0
     - 0
     - 0
     - 0
   * - Largest step between adjacent codes (ps)
     - 32.6
     - 20.6
     - 12.8
     - 40 or less at slow
   * - Smallest step between adjacent codes (ps)
     - 29.5
     - 19.0
     - 11.8
     -
   * - Range, code 63 less code 0 (ps)
     - 2002
     - 1256
     - 781
     - 625 or more at fast
   * - Line delay at code 0, line input to slicer clock (ps)
     - 1520
     - 1055
     - 756
     -
   * - s0 (ps)
     - 2011
     - 1399
     - 1014
     -
   * - s0 (UI)
     - 3.22
     - 2.24
     - 1.62
     -
   * - Duty-cycle error at the slicers, codes 0 and 63 (ps)
     - -1.5, -6.7
     - -0.5, 5.3
     - -5.5, -3.8
     - 15 or less
   * - First rise after idle, late by (ps, code 0)
     - 16.9
     - 13.9
     - 10.5
     -
   * - CPU seconds
     - 103
     - 106
     - 119
     -


Before that change the same bench gave s0 of 2021, 1407 and 1019 ps and duty-cycle errors of
3.2 and 1.9, 0.0 and 6.2, and -6.4 and -4.6 ps at slow, typical and fast. The line itself is
unchanged.

The sweep limits its time step to one fiftieth of the line's code-0 delay (15 to 30 ps). Against a
5 ps limit, nine adjacent codes at fast and typical and three pairs of adjacent codes at slow
showed every step within 0.6 ps and the delays 7 to 13 ps long, so the range moves by less than
6 ps. The path run uses 15 ps. The duty-cycle error is measured at codes 0 and 63 only. The CPU
seconds were taken with the machine's eight cores shared by other runs.

The strobe receiver ``dqs_rx`` (``inp inn en nbias out vdd vss``) passes the receivers' ``nbias`` to
the converter ``dqs_conv`` (``inp inn en nbias out vdd vss``). Each of the converter's two tails is
30/1.0 um, its gate on a node taken from ``nbias`` through an enable switch and pulled low when
disabled, so it carries about 12 bias currents. Mirrored from ``nbias``, the tail currents at the
preamp's output level spread 1.7:1 over slow_cold, slow, typical, fast and fast_hot_low, against
3.1:1 for the earlier tails, which ``en`` switched on. The cross-coupled pair is 0.8/0.4 um, the
level-restore NMOS devices are 0.5 um, and PMOS headers (16/0.13 um) cut both mirrors from VDD
while disabled, because the parked output otherwise drew 136 uA at typical (failure 3.5). The
converter drives ``out`` alone. Its complementary output stage and the port ``outb`` are gone, and
the first stage on the second input stays as the matching load of the first. The converter draws
316 uA at typical with an 800 MHz strobe (275 uA at slow, 369 uA at fast, design bench ``conv`` on
branch bias). With these cells the strobe bench at typical (branch bias, schematic, 225 CPU
seconds) gave a duty-cycle error of 2.85 and 8.75 ps at codes 0 and 63, s0 of 1,416 ps (2.27 UI),
a range of 1,256 ps and a largest step of 20.6 ps with no reversal. It was not run at slow or
fast on these cells. Path runs of the same deck at codes 0 and 63 gave 2.6 and 1.2 ps at slow and
-7.0 and -5.3 ps at fast. The converter alone misses its 15 ps target at slow with the bench's
ideal drive (17.5 ps, failure 9.17), while the figure at the slicer clocks, which the read timing
uses, is within it.

4 Vref
------

Each pin's Vref ladder (``vref_ladder``) drives the reference input of its preamp. The ladder has
no enable and stays on in idle, while the bias and the receivers are off. From off, its 43 kohm
and 0.83 pF would need 230 to 270 ns at slow to settle within half an LSB, which the 2 us wake
cannot hold besides its start-up and nine reads. Two project rows bound the ripple that the
preamp returns into the ladder and the ladder's settling after a code step.

4.1 Ripple
~~~~~~~~~~

The preamp's reference input is the Vref ladder's output, so any charge that the preamp's input
pair takes from it or returns as the pad switches moves Vref. The project row ``vref_ripple``
holds that ripple to half an LSB, 3.8 mV peak to peak, at codes 32 and 63. Its bench
(``benches/vref_ripple.sp``, bench ``vref_ripple`` of ``signoff/dqbyte.toml``) is a plain deck with the
ladder, the bias, the preamp and both slicers, clocked mid-bit by ``dqs_gate`` held open from a
source through 1 kohm, as the delay line's output stage clocks them in the lane (section 8). The pad is driven with 1010 data
at the POD levels from 24 ohm with 80 ps edges and 240 fF of pad capacitance, without the
channel's loss, so it swings fully at 800 MHz. Each code starts from the operating point and
runs six data periods, and the ripple is the largest peak-to-peak of Vref within one 1.25 ns
period over the last three. Known-answer tests of that arithmetic are in
``tests/test_vref_ripple.py``.

The preamp's input pair is 16.8/0.13 um (ng 8), with about 7 fF of cmim (2.18 um square) from
each input to the opposite drain. Its tail (120/1.0 um, ng 60) is mirrored from a local diode of
10/1.0 um, fed by a copy of the bias diode on ``nbias`` through a PMOS 1:1 mirror, so the tail
carries 12 bias currents at about half the overdrive of a mirror taken straight from ``nbias``,
and the local branch adds two bias currents (about 38 uA at typical). This keeps the tail
saturated at a 0.84 V common mode at every corner and the gain at 2 or more over 0.60 to 1.08 V
at the crossed corners (failures 9.11 to 9.13, section 8). Before the first neutralised pair
(16/0.3 um, no neutralisation) the same deck, run in ngspice outside signoff, gave 10.4 mV at
code 32 and 9.0 mV at code 63 at typical (section 3.2 of ``doc/failures.rst``). The ripple figures
of Table 4.1 come from an earlier CI run on schematic slicers with the earlier preamp (a
10.4/0.13 um pair and 5 fF), with the faster slicer of section 1.1; the gain and CPU rows from
runs on the earlier slicer, with the machine shared by other runs. The bench's three corners add
about two CPU minutes to CI.

With the present preamp the bench gives 3.44 and 3.62 mV at codes 32 and 63 at fast (commit
3632081 of branch bias), 2.51 and 3.17 mV at typical and 1.98 and 2.87 mV at slow (commit c693b61,
before the ladder's own 10 fF of route moved to ``rx_dq``), against the row's 3.8 mV, so the
margin is 0.2 mV at fast. The least preamp gain over 0.60 to 1.08 V (``preamp_cm``, commit c693b61)
is 2.59 at slow, 2.57 at typical and 2.59 at fast. The preamp's bandwidth loaded by both
extracted slicers (``rx_preamp_ac``, with a 128 um tail) is 1.48 to 1.76 GHz at slow, 1.62 to 1.82
GHz at typical and 1.79 to 1.95 GHz at fast, against 1.2 GHz at slow.

Table 4.1. Vref ripple with 1010 data (bench ``vref_ripple``, schematic, six periods a code)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Vref at code 32 and code 63 (mV)
     - 803, 1025
     - 844, 1080
     - 885, 1135
     -
   * - Ripple at code 32 (mV)
     - 2.39
     - 2.65
     - 3.41
     - 3.8 or less (project row)
   * - Ripple at code 63 (mV)
     - 2.43
     - 2.64
     - 3.07
     - 3.8 or less (project row)
   * - Preamp DC gain, least over 0.60 to 1.08 V common mode (bench ``preamp_cm``)
     - 2.09
     - 2.17
     - 2.30
     - 2 or more
   * - CPU seconds
     - 30
     - 49
     - 35
     -


With the extracted slicers the same bench at typical gives 2.32 mV at code 32 and 2.22 mV at code
63 (``signoff sim signoff/dqbyte.toml vref_ripple --corner typical``, 39 CPU seconds). Slow and
fast were not run on them.

4.2 Settling after a code step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The training sweeps Vref one code a read, so Vref must settle before the next read's first
scored bit. The project row ``vref_step_settling`` holds the settling to half an LSB after a
one-code step to 40 ns: in ``rtl/train_seq.sv`` the read that follows a code change is commanded
two clk cycles (20 ns) later, and the bench DRAM answers 20 ns after the command with a first
word that holds only preamble. The bench ``vref_step`` (``benches/vref_step.sp``) steps the ladder
from code 31 to 32, the carry at the middle of the string where every rank of the tap tree
switches, with the pad idle at VDDQ, the preamp on and both extracted slicers in reset. The
code steps at 2 ns and the window ends 50 ns later. The settled level comes from the operating
point at code 32, so the window's length only bounds the figure, and a step that has not
settled prints 50 ns. Table 4.2 gives its figures (``signoff sim signoff/dqbyte.toml vref_step``
on branch benchcpu, one run a corner, schematic ladder and preamp, extracted slicers, 16.6 to
17.7 CPU seconds a corner on a shared machine). The figures are the same to the last digit as
with the earlier 100 ns window from a step at 10 ns.

Table 4.2. Vref settling after a step from code 31 to 32 (bench ``vref_step``)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Step (mV)
     - 7.15
     - 7.62
     - 8.10
     -
   * - Settling to half an LSB (ns)
     - 6.67
     - 4.43
     - 3.02
     - 40 or less (project row)

With the preamp of section 4.1 the bench gave 4.43 ns at typical and 6.77 ns at slow (commit
c693b61 of branch bias).

The planted fault ``fault_circuit_model`` (``tests/faults/model_vref_decap.patch``) draws the
ladder's decoupling capacitor at ten times its area, so Vref settles ten times slower. With it
the bench prints 50 ns (not settled within its window) and the row fails (typical, on a patched
copy of branch benchcpu, 14.3 CPU seconds).

5 Logic
-------

The byte's logic in ``rtl/`` is synthesisable SystemVerilog for eight DQ pins and one DQS at 16
bits per pin and clk cycle. The 100 MHz clk is the 200 MHz word clock ``wclk`` divided by two in
``phy_byte``, behind a two-stage reset synchroniser on ``wclk``. Every clk edge is therefore a known
``wclk`` edge whatever phase the word clock takes after reset, and the 16-to-8 write crossing in
``wr_pack`` is between related clocks: each 16-bit word is taken on the ``wclk`` edge that ends clk's
high half, a whole word-clock period after its launch. Each pin's read words cross from its own
``rclk`` to clk in ``rd_fifo``. Its write pointer steps by one word a rising ``rclk`` edge and crosses
in Gray code through two flip-flops. The read side takes up to two words a clk cycle, as fast as
they arrive, so no pointer crosses back. The FIFO holds eight words, each with a reset, so the
memory needs no tie cells and shows no unknown value after reset. While ``rclk`` keeps its 2:1
ratio to clk the reader sees at most three words waiting, with up to four more behind the
synchroniser, so a level above 4 sets a sticky overflow flag.

Table 5.1 lists the modules.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``phy_byte``
     - wclk, clk, rclk
     - top level: reset synchroniser, clk divider, read gate launch, eight pin paths
   * - ``phy_regs``
     - clk
     - APB register block
   * - ``train_seq``
     - clk
     - training, idle, wake, periodic check and user reads, with a time-out on every step
   * - ``sweep_window``
     - clk
     - the byte's common window and each pin's run around it, tracked code by code during the strobe sweep
   * - ``zq_ctrl``
     - clk
     - pull-down then pull-up code search (written with the zq bench)
   * - ``prbs7_gen``
     - wclk
     - the eight pins' training bytes (walking-1, walking-0, 1010, PRBS7 from each pin's own seed) from one shared PRBS7 state
   * - ``prbs7``
     - clk
     - each pin's checker at slips 0 to 7, with even and odd scoring at the stored slip
   * - ``wr_pack``
     - wclk
     - training or user words, 16 bits to 8 each pin, bytes of all ones between bursts and from reset
   * - ``rd_fifo``
     - rclk to clk
     - 8 words of 8 bits each pin
   * - ``rd_unpack``
     - clk
     - preamble word and slip, then 8 bits to 16


5.1 Read framing
~~~~~~~~~~~~~~~~

The first word of each burst holds the eight preamble samples. At slip k its last k samples are
already bits 0 to k-1 of the burst, so ``rd_unpack`` keeps those k samples and drops the rest of
the word. Every 16-bit word then holds burst bits 16n to 16n+15 with bit 0 first, for any slip.
Because the slip is fixed for a burst, output word m is one fixed 16-bit window of burst words
2m to 2m+2, taken through a 16 x 8:1 select in the cycle that takes word 2m+2. During the strobe
sweep the slip is not known, so the unpacker runs at slip 0 and each pin's checker compares its
words with the pattern shifted by 0 to 7 bits in eight columns at once. The columns compare the
first 8 bits with the pattern directly and every later bit through the pattern's own recurrence
on the received bits (bit n equals bit n-6 XOR bit n-7 for PRBS7, bit n-8 for the 8-bit
patterns), which gives each column the result of a full compare with one shared end-of-burst
mask. A pin passes at a slip when all 19 words of the burst came and that column saw no error.

5.2 Training
~~~~~~~~~~~~

Training runs these steps, each under the time-out ``TIMEOUT[15:0]`` counted in clk cycles from
the step's start. A step that times out or finds nothing ends training with its error code,
powers the receivers down and leaves every stored code as it was. A step's codes are stored only
when it succeeds. The gate latency is stored with the slips at the end of the strobe step,
because they are valid only as a pair.

1. Start-up. When the receivers were off, the start-up count ``WAKE[7:0]`` is waited first.
2. Patterns. Walking-1, walking-0, 1010 and PRBS7 bursts of 144 bits are written through
   ``wr_pack`` to four DRAM addresses, and every training read reads one of them back.
3. ZQ. ``zq_ctrl`` sets the pull-down and then the ODT code. Its own error codes and time-out
   end the step.
4. Gate latency. Vref is held at code 32 on every pin and the slicer trims at 0. The 16 gate
   codes are stepped with a PRBS read at strobe code ``WAKE[13:8]``, the gate enable held for
   exactly the burst's 19 word clocks. A code passes when every pin delivers all 19 words,
   whatever its data: an opening in the floating strobe closes before the burst's last edge,
   and one in the toggling preamble misses edges, and both give 18. The search stops at the end
   of the first run of passing codes and takes its middle, rounded down. With an enable of
   exactly 19 word clocks only an opening in the last UI of the static preamble closes inside
   the postamble, so the run is two codes. "gate: none found" means that no code gave every pin
   its 19 words.
5. Strobe. All 64 codes are read with walking-1, walking-0 and 1010, and a pin passes at a code
   where one slip fits all three. The common window is the first run of codes in code order
   where every pin passes, with a failing code on both sides. When there is none, the widest
   run cut by code 0 or 63 is taken and the truncated flag is set. The centre is
   (low + high) / 2, rounded down. No pass map is stored: ``sweep_window`` takes each code's pass
   vector as the sweep completes it, in code order, and keeps only the runs that the window rule
   needs and each pin's run around the tracked window. Each pin's slip at the centre comes from
   one PRBS read after the sweep.
6. Vref. At the centre and each pin's stored slip, each pin's Vref is swept over 64 codes with
   its even and odd slicers scored apart (at slip k the even slicer takes the bits of k's
   parity). The failing codes either side of the widest run where both slicers pass are kept.
7. Trims. Vref is parked on each pin's upper failing code and every slicer's trim is swept from
   -15 to +15; a higher code raises the slicer's threshold. The switching code is the first
   code at which the slicer's own bits fail. Vref is then parked on the lower failing code, where
   the switching code is the first at which they pass. A slicer that does not switch inside the
   span takes 16 and is flagged in ``LIMITED``. Each trim is set midway between its two switching
   codes, rounded down and held at +15 at most.
8. Vref again. The Vref sweep is repeated with the trims applied, and each Vref is set midway
   between the failing codes.

Idle (``CONTROL[2]``) keeps every code and lowers ``rx_en``, which powers down the bias and the
receivers. The Vref ladders stay on, each drawing 13.05 uA from VDDQ at typical (11.16 uA at slow,
15.21 uA at fast, design bench ``rx_bias_start`` on branch bias, schematic), because a ladder
started from off needs 230 to 270 ns at slow to settle within half an LSB, which the wake budget
cannot hold. Wake (``CONTROL[1]``) raises ``rx_en``, waits the start-up count,
and re-checks the gate latency with one PRBS read at the stored codes, which must deliver all 19
words on every pin. It then reads the PRBS at the stored centre less and plus a guard of a
quarter of the stored window (at least 2 codes). A check passes only when every pin is
error-free at its stored slip. If one check fails, the centre moves half a guard away from it
and both are read again, at most three times. A wake that still fails, or whose two checks both
fail, sets the retrain request and keeps the stored centre. With ``ENABLE[8]`` set, the same
two-code check runs once ``PERIODIC[15:0]`` clk cycles have passed. The interval counts every
clk cycle while the link is up, user reads included, holds in idle and restarts at the end of
every completed two-code check (training, wake or periodic). Once it has expired the check
runs before the next user read, so a busy link's user read waits at most one check with its
retries (8 reads, 149 clk cycles in the logic bench's case ``periodic_check_step_drift_busy``
on commit e0b7d88), and a check never runs inside a wake. One
counter serves as the interval and as the step time-out.

The Vref and trim arithmetic is shared by the pins and slicers. After each Vref or trim read the
per-pin registers turn once round a ring (8 places for Vref, 16 for the trims), and one unit
works on the pin or slicer at its head while the next read runs. While the Vref or trim step
runs, ``EDGES n`` [29:16] and ``LIMITED`` may therefore show another pin's value for up to 16 clk
cycles after a read, and they are valid once the step ends.

The wake is counted in clk cycles by the logic (``CYCLES[31:16]``). A clean wake is the start-up
count and three reads; the worst is the start-up count and nine reads.

5.3 Ports and registers
~~~~~~~~~~~~~~~~~~~~~~~

The ports of ``phy_byte`` and its registers, with the error steps and causes of ``STATUS``, are
given in the datasheet, section 2 (Tables 2.2 and 2.3). The gate enable ``gate_en`` rises on the
third word-clock edge after the one that takes the read command (``READ_LATENCY`` of 2, counted
from the registered command) and is held for exactly the burst's words, 19, or 3 for a 16-bit
read (``dram_short``). ``ENABLE[4:0]`` enables the training steps in order:
patterns, ZQ, gate, strobe, and Vref with the trims.

5.4 Logic bench
~~~~~~~~~~~~~~~

The logic bench (``tests/rtl/logic.py``, bench ``logic`` of ``signoff/dqbyte.toml``) runs ``phy_byte`` in
Icarus under cocotb and closes every loop of the logic around the lane model. The bench plays
the DRAM and the analog lane. It stores the bursts that the logic writes through ``wr_pack``,
answers each read that the logic issues by calling the model's ``read_burst`` with the codes on
the logic's outputs at that moment, each slicer's trim as the code that ``rx_slicer`` makes of its
five pins, and plays the returned deserialiser words into each pin's ``rclk`` and word inputs,
one edge every 5 ns. Each pin has its own skew (0 to 3.1 ns), and each
burst starts 25 to 30 ns after its command at a random phase to clk. The ZQ comparator outputs
come from the model's ``zq_pad_high`` and ``zq_inner_high`` at each comparator clock. The expected
result of every check is worked out by the bench itself: from its own scoring of the reads it
answered (per-code pass results, window rule, each pin's edges, slips, the Vref and trim
procedure), or from fresh model reads at the trained codes. While the logic trains, the bench
polls ``SWEEP`` over APB about every 100 ns and records the pass vector of every code that the
sweep completes. The bench drives the APB through ``ApbHost`` of cocotbext-apb (1.1.0, pinned in
``requirements.txt``), which allows no wait state and fails a case on an unexpected PSLVERR. A
transfer takes two clk cycles, and a queued transfer starts its setup phase at the edge that
ends the last one. The host maps an unknown PRDATA bit to 0, so the bench checks ``prdata``
itself in the access phase of every read and fails the case on an X or Z. The host is given a
fixed seed (``seednum``), because it otherwise reseeds Python's ``random`` module. The cases run
on the committed parameter files ``model/parameters/{typical,slow,fast}.json``, which name their
generator.

``make logic`` runs the bench and ``make trace`` redraws the training trace. The bench prints
``failures`` (failed checks in all cases), ``cases``, and ``unknown_outputs`` from
the reset test ``tests/rtl/logic_reset_tb.sv``. That test drives random inputs into ``phy_byte``
through a reset, samples every one of its 405 output bits (the width taken from the vector
itself) 79 times while reset is held and 4000 times after it, and counts the bits that were ever
X or Z. ``tests/rtl/logic_train.py PARAMETERS OUT`` runs one training and one
wake on a parameter file for the model bench and writes the codes, the cycle counts and the
per-code pass results.

Table 5.2 lists the cases and what each checks. Each case preloads the typical training's codes
over APB and runs only the steps it tests, except the three trainings.

.. list-table::
   :header-rows: 1

   * - Case
     - Parameters
     - Checks
     - Result
   * - ``train_typical``, ``train_slow``, ``train_fast``
     - each set
     - no error; ZQ codes next to each comparator's crossing; every strobe code reported in ``SWEEP``; per-code pass results, window, centre, each pin's edges and slips equal the bench's scoring; Vref, failing codes and trims equal the bench's run of the procedure; each Vref between failing codes; 152 strobe edges at the gate latency; PRBS read at the trained codes error-free; every gate enable 19 word-clock cycles long; on the model, the gate at the middle of its run of 19-word codes, the strobe code within 2 codes of its common-window centre and every pin's margin each side at least 0.20 UI
     - pass; listed misses: the ODT code is not the nearer of the two at its crossing at typical (14 against 15), slow (24 against 25) and fast (6 against 7), bench ``logic`` on the parameter files of branch esd
   * - ``gate_skew_spread_typical``, ``_slow``, ``_fast``
     - each set, pins spread over 0.3 UI
     - no error; gate at the middle of the model's run; clean PRBS read; strobe centre and each side's margin (at least 0.05 UI) on the model
     - pass
   * - ``gate_narrow_pin``
     - typical, one pin's window 0.3 UI narrower
     - as above
     - pass
   * - ``dram_latency_one_late``, ``dram_latency_one_early``
     - typical, bench DRAM one tCK later or earlier
     - gate at the middle of the model's run (14 and 6); a user read from bit 0
     - pass
   * - ``zq_reference_open``
     - typical, reference open
     - ZQ ends with its error code (code range), codes kept, link not up
     - pass
   * - ``zq_crossing_from_above``, ``zq_crossing_from_below``
     - typical, crossing moved by +0.5 and -0.5 code
     - pull-down code borders the crossing
     - pass
   * - ``slip_three_on_one_pin``
     - typical, pin 2 skewed by 3 UI
     - pin 2 stored 3 bits from the others; PRBS error-free at the trained codes
     - pass
   * - ``window_cut_at_63``
     - fast, window shifted past code 63
     - truncated flag, edges and centre of the widest cut window
     - pass
   * - ``wake_recentres_after_drift``
     - typical, strobe drift of 40% of the window in idle
     - idle keeps every code with the receivers off; no retrain request; the centre moves toward the drifted window's middle; wake under 200 clk cycles
     - pass
   * - ``wake_stored_slip``
     - typical, drift of half a UI, then one UI
     - retrain request with the strobe-check error and the centre kept; a drift of one UI, which brings both checks into the next bit's eye, is refused
     - pass
   * - ``slicer_offsets_both_orders``
     - typical, offsets of 15 to 25 mV in both orders across the pins
     - no error; Vref and trims equal the bench's run of the procedure; the even-minus-odd trim moves against the even-minus-odd offset on every pin whose trims switched inside the span
     - pass
   * - ``every_word_reaches_clk``
     - typical
     - three user reads: nine 16-bit words on every pin, every bit from bit 0 equal to the burst; no FIFO overflow
     - pass
   * - ``short_burst_from_bit0``
     - typical
     - a 16-bit burst gives one word a pin holding bits 0 to 15; its gate enable is 3 word-clock cycles long
     - pass
   * - ``gate_one_step_early_and_late``
     - typical
     - one step early the model gives 151 edges and the wake ends with its gate check; one step late the wake passes and a read from bit 0 is error-free
     - pass
   * - ``periodic_check_catches_drift``
     - typical, drift while user reads run
     - reads clean before the drift and at the end; the periodic check moved the centre; no retrain request
     - pass
   * - ``periodic_check_on_busy_link``
     - typical, back-to-back reads for 10 us, drift of 0.6 of the window
     - checks run between the reads, the centre follows the drift, no burst wrong, no retrain request
     - pass
   * - ``periodic_check_step_drift_busy``
     - typical, back-to-back reads, step of 0.6 of the window
     - the periodic check raises the retrain request
     - pass
   * - ``periodic_after_long_idle_wake``
     - typical, idle for three intervals
     - no check in the first half interval after the wake, one once the interval has run
     - pass
   * - ``clk_from_wclk``
     - typical
     - reset released at four phases of ``wclk``: write bytes leave in order, and clk changes on every ``wclk`` rising edge
     - pass
   * - ``step_time_out_keeps_codes``
     - typical, time-out of 400 clk cycles
     - the strobe step ends on its time-out, every stored code is kept, receivers off
     - pass


Table 5.3 gives the trained codes and the cycle counts of the three trainings (``signoff sim
signoff/dqbyte.toml logic`` on commit 500101a, RTL in Icarus on the model's committed parameter
files, 26 cases, 0 failures, 0 unknown outputs, 456 CPU seconds on a busy machine). At fast the
common window reaches code 63, so the widest cut run is centred and the truncated flag is set.
The gate latency differs by corner, because the bench DRAM's latency is fixed after the command
and the gate cell's opening is measured at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
   * - Pull-down and ODT codes
     - 24, 24
     - 15, 15
     - 7, 6
   * - Gate latency (the model's run of 19-word codes)
     - 11 (11 to 12)
     - 10 (10 to 11)
     - 10 (10 to 11)
   * - Common window (strobe codes)
     - 19 to 31
     - 29 to 51
     - 26 to 63, truncated
   * - Strobe code, slip
     - 25, 4
     - 40, 3
     - 44, 2
   * - Vref codes
     - 31 to 33
     - 32 to 34
     - 32 to 34
   * - Training (clk cycles)
     - 8081
     - 8028
     - 8028


A clean wake on the typical parameters (``tests/rtl/logic_train.py``) takes 68 clk cycles, of which
11 are the start-up count for the model's 105 ns start-up, so each of its three reads takes
about 19 clk cycles with the bench's read latency. The worst wake, a gate check and eight
strobe checks, is then about 171 clk cycles after the start-up count, 1.8 us with it. The
wake's cycle counts (148 and 76 in the two wake cases) are the same as before the third cut of
the logic and the gate and periodic repairs, so the wake has no read or clk cycle more. With
the two-cycle APB transfer every case's simulated time moved (``train_typical`` 80,892.53 ns
against 81,947.53 ns), while the trained codes, window edges, slips and cycle counts stayed the
same. The periodic check reads moved with the read timing: 22 check reads besides the user
reads in ``periodic_check_on_busy_link`` (23 before), and 2 in ``periodic_after_long_idle_wake``
(4 before), where the user reads now end just before the second interval expires.

The bench keeps the lane model's DRAM currents and line responses across its cases, for each
parameter set, in stores of the 768 most recently used entries, because every case builds its
own model and each solve of the DRAM's pull-down against its line costs about 0.15 CPU seconds.
A Vref step then recomputes only the preamp, not the pad. The gate enable is timed from its own
edges, and the reset test compares the output bits one by one only at samples where
``$isunknown`` flags one. The whole bench took 260 to 281 CPU seconds with its 26 cases
(``signoff sim signoff/dqbyte.toml logic``, runs of branch logicapb, other simulations sharing the
machine), against 504 before, and ``logic_train`` 90 to 93 CPU seconds against 131. What is left
is about a third the model's DRAM current solves, about 40% ``vvp`` running the RTL and the rest
cocotb. ``tests/test_logic_bench.py`` holds the stores to a fresh model's words and edge counts
for five cases in both orders, and the APB host to a stand-in slave with a PSLVERR, a wait state
and X read data as failing cases.

The fault ``fault_logic`` (``tests/faults/logic_window_edge.patch``) takes the whole window's upper
edge in ``sweep_window`` one code too high and is caught by the window checks of ``train_typical``
and ``train_slow``. It is judged on the short bench ``logic_train`` (``tests/rtl/logic.py --cases
train_typical,train_slow``, row ``logic_train_failures``), which runs those two trainings alone:
0 failures on the design, 2 with the fault (logic [29, 52] against the bench's [29, 51] at
typical, [19, 32] against [19, 31] at slow; ``signoff sim`` on branch logicapb and a patched copy
of it, 80 to 82 CPU seconds).

5.5 Training trace
~~~~~~~~~~~~~~~~~~

The training trace of the typical parameters is ``doc/plots/training_trace.png``, drawn by
``doc/plots/training_trace.py`` from a run of ``tests/rtl/logic_train.py`` on
``model/parameters/typical.json``. It shows the per-code pass results of the strobe sweep, each pin's window,
the common window and its centre, and each pin's Vref between its failing codes with the two
slicer trims.

6 Lane model
------------

The lane model (``model/``, Python and NumPy) stands for the byte's eight DQ pins and its strobe
wherever training, wake and long runs need them. It is built at each corner from block runs
through the corner's models and the schematic cells, by the bench ``model``
(``benches/model_bench.py``), which then runs the logic's training and one wake on it.
``make model-parameters`` regenerates ``model/parameters/{typical,slow,fast}.json`` with the same
bench; the logic bench reads those files.

6.1 Block runs
~~~~~~~~~~~~~~

The bench runs the decks below, at most two side by side, each with one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Deck
     - Measured
     - Used for
   * - ``units``
     - one pull-down and one ODT unit at each of the 32 codes, pad at 0.6 V and 0.84 V
     - ZQ comparators, pad swing
   * - ``zq_comp``
     - comparator offset against VDDQ/2, by bisection
     - ZQ threshold
   * - ``vref``
     - the ladder at every code
     - Vref
   * - ``preamp``
     - DC transfer from the pad, -3 dB bandwidth, output noise (``.noise``)
     - slicer input, noise
   * - ``inject_dq``, ``inject_n1``, ``inject_n2``, ``inject_dqs``
     - channel and pad response to a 10 mA step drawn at one DRAM end, read-time pad loads
     - pad waveforms
   * - ``strobe_path``
     - strobe preamp output to slicer clock, both edges, codes 0, 1, 2, 4, 8, 16, 32, 63
     - sampling instants
   * - ``strobe_drift``
     - the same at codes 0 and 63 at the other end of the temperature range
     - drift
   * - ``slicer_trim``
     - slicer threshold at 13 signed codes, one search each, its step shrinking by 0.7 a clock over 12 clocks
     - slicer decisions
   * - ``startup``
     - bias, receiver and Vref after the enable and a full-scale Vref code step, 1 us simulated
     - start-up
   * - ``dq_check``
     - transistor pad and slicer input for one zero bit on each line
     - check of the model


6.2 Equations
~~~~~~~~~~~~~

The DRAM's pull-down is a conductance c(t)/40 ohm, with c rising or falling over 80 ps at each
bit boundary. Its current follows from the line's measured step response z_dd at the DRAM end,
solved every 5 ps::

    v_d[n] = V_H + sum_k di[n-k] z_dd[k],    i[n] = c[n] v_d[n] / 40

The pad is then v_p = V_H + sum_k di[n-k] z_pd[k], plus each neighbour's current through its
crosstalk response. Each response is measured for 6 ns and approaches its settled value (an
operating point) as one exponential beyond. The slicer input is
y = H2(f(v_p - V_ref)), with f the preamp's DC transfer and H2 two equal poles that together
give the measured bandwidth. Edge k of a burst (eight preamble edges first) is sampled at
t_k = (k - 8) UI + T_dqs + s_path(code), and a slicer decides 1 when y(t_k) exceeds its
threshold at its trim code plus its pin's offset. The strobe codes between the measured ones
are the sums of their bits' steps, with the sum's error at code 63 (up to 27 ps at slow) shared
out in proportion to each sum, and the slicer codes between the measured ones follow each
side's single-bit steps mapped through the values at codes 7 and 15. Pins 1 to 7 carry fixed
skews (4 ps rms) and slicer offsets (3 mV rms at the slicer input), a design assumption.

Gate code g opens the strobe gate at 2.5 ns (the read alignment, a design value) before the
DRAM launches the first toggling preamble edge, plus g times 312.5 ps. A code that opens while
the static preamble is at the gate input delivers 152 edges for 144 bits. An earlier code lets
the floating strobe through as one false edge (153), and a later one loses the preamble edges
before it, in pairs, because the gate's latch waits for the strobe to be low. The static
preamble reaches the gate after the strobe's pad and preamp delay from the model and the
converter's delay from the ``strobe_path`` deck. Codes 8 to 11 are right at all three corners.

The statistical eye enumerates bits -2 to 2 of each sampling phase through the preamp, and takes
the 160 earlier bits and both neighbours as a distribution of pad ISI, convolved from their
cursors. Gaussian noise with the preamp's output noise from ``.noise`` and 5 ps rms of random
jitter (an assumption, not a measurement) are added, and BER = (P(y < 0 | 1) + P(y > 0 | 0)) / 2.

6.3 Figures
~~~~~~~~~~~

The figures below come from the bench ``model`` at each corner (schematic cells). The eye is the
statistical eye at the slicer input at a BER of 1e-12. Its BER at the eye centre is below 1e-300,
the floor of the arithmetic. These are estimates from the model, with the noise and jitter
stated, and prove no error rate.

Table 6.1. Lane model figures (bench ``model`` run by ``make model-parameters`` on this tree, after
the preamp change of section 4.1, schematic)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Eye height at 1e-12, slicer input (mV)
     - 467
     - 479
     - 458
     -
   * - Eye width at 1e-12, slicer input (UI)
     - 0.58
     - 0.58
     - 0.48
     -
   * - Noise at the slicer input, from ``.noise`` (mV rms)
     - 1.03
     - 0.89
     - 0.78
     -
   * - The same referred to the pad through the preamp's gain (uV rms)
     - 377
     - 332
     - 296
     -
   * - Random jitter assumed (ps rms)
     - 5
     - 5
     - 5
     -
   * - Model pad against the check run, largest error (mV)
     - 11.9
     - 12.4
     - 13.0
     -
   * - Start-up, slowest of bias, receiver and Vref (ns)
     - 144
     - 102
     - 72
     -
   * - Wake, start-up and the RTL's worst wake of nine reads (ns)
     - 1830
     - 1820
     - 1790
     - 2000 or less
   * - Codes found by the logic: pull-down, ODT, strobe, gate
     - 24, 24, 25, 9
     - 15, 15, 39, 9
     - 7, 6, 44, 9
     -
   * - s0, data crossing to sampling at code 0 (ps)
     - 1964
     - 1352
     - 965
     -
   * - Strobe drift to the other temperature end at the trained code (ps)
     - -136 (to -40 C)
     - +100 (to 125 C)
     - +156 (to 125 C)
     -
   * - Sampling margin early, late at the trained code (ps)
     - 223, 242
     - 222, 249
     - 229, 245
     -
   * - Margin left after the drift (ps)
     - 87
     - 149
     - 90
     - 0 or more (project row)
   * - CPU seconds of the bench, training included
     - 212
     - 198
     - 204
     - 180


The model bench cost 102 to 110 CPU seconds a corner when run alone, and 214 to 217 in the CI
run before the preamp change, where it shares the machine with the three lane corners. The runs
of Table 6.1 took 198 to 212 CPU seconds with other simulations on the machine. At fast the
logic's common window runs to code 63, so training set the truncated flag there.

Before the lane ran the logic's codes, the model's slicer-input eye replayed on the lane's own
144-bit read pattern and its two neighbours, at the lane's former stand-in ODT codes and Vref
code 32, is 787 mV and 0.77 UI at slow,
863 mV and 0.78 UI at typical and 913 mV and 0.79 UI at fast (``model.compare.model_eye`` on the
committed parameter files). The transistor lane of that time gave 764, 809 and 907 mV and 0.78,
0.81 and 0.80 UI, so the model was within 7% on height and 4% on width. The lane bench now makes this
comparison itself at the logic's codes (rows ``model_height`` and ``model_width``, datasheet Table 4.1). The
bathtub plot is ``doc/plots/bathtub.png`` (``doc/plots/bathtub.py``, from the committed parameter
files).

The wake figure answers finding 4 of the design review. The bench takes the worst wake, nine
reads (the gate check and eight strobe checks) at the read time that the RTL's clean wake on the
model counts in clk cycles, after the start-up from the block runs, at every corner. Finding 11
is answered by the drift and margin rows. The strobe path at codes 0 and 63 is simulated again
at the other end of the temperature range, the drift at the trained code is interpolated between
them, and the sampling margin left on the side it drifts to, found by moving the model's
sampling instant until the burst fails, stays positive at every corner. The bench also prints
the interval between periodic re-centres that keeps that margin, at an assumed temperature slew
of 1 C per ms (about 240 ms at typical).

7 ZQ calibration
----------------

The ZQ pad carries a pull-down replica (``tx_pd_unit``) against the 240 ohm reference to VDDQ, a
board resistor that the bench models, and ``pad_esd``, and its comparator sees the pad through
``rx_esd``. The bench gives the pin 1.15 pF of pad metal and board stub besides the cell. The
inner node is not a pad and has no protection. A second pull-down replica and an ODT replica (``odt_unit``)
form an inner node, so the pull-up is set against the calibrated pull-down. Each node has its
own ``zq_comp``: a PMOS preamp with a gain of 8.9 ahead of a StrongARM latch and SR latch,
compared with VDDQ/2 from its own rppd divider. ``zq_ctrl`` finds each code in five
successive-approximation steps, compares both neighbours of the bracket again, and walks one
code at a time until they agree. The pull-down ends on the strong side of its crossing and the
pull-up on the weak side, so neither lands a step past it and their errors do not add in the
termination. An error or time-out keeps the previous codes. The error codes are given in
Table 7.1.

Table 7.1. zq_ctrl error codes

.. list-table::
   :header-rows: 1

   * - error
     - Meaning
   * - 0
     - codes updated
   * - 1, 3
     - time-out in the pull-down or pull-up search
   * - 2, 4
     - no crossing between codes 0 and 31 (pull-down or pull-up), as with the reference open


The bench ``zq`` (``benches/zq.py``) closes the loop in one ngspice transient, with ``zq_ctrl`` in
d_cosim (Icarus) on a 100 MHz bench clock. It then measures six pull-down units at a 0.6 V pad
and four ODT units at 0.84 V at the codes that the loop found. Its figures are in Table 7.2.

Table 7.2. ZQ figures (bench ``zq``, transistors, schematic)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Pull-down and ODT codes found
     - 24, 25
     - 15, 15
     - 7, 6
     -
   * - Lane model's codes
     - 24, 25
     - 14, 15
     - 7, 7
     -
   * - Largest code distance from the model
     - 0
     - 1
     - 1
     - 1 or less (project row)
   * - Six pull-down units at 0.6 V (ohm)
     - 39.94
     - 39.37
     - 39.90
     - 36 to 44
   * - Four ODT units at 0.84 V (ohm)
     - 59.54
     - 59.73
     - 60.34
     - 54 to 66
   * - Comparator offset without mismatch (mV)
     - -0.38
     - -0.39
     - -0.40
     -
   * - CPU seconds
     - 30
     - 29
     - 33
     -


Each search takes 84 clk cycles. The model's nearest-code rule differs from the loop's
bracket rule, which accounts for the distance of one code at typical and fast. The comparator's
offset over 20 mismatch samples at typical (bench ``zq_offset``) is 0.74 mV sigma about a mean of
-0.24 mV, and its 3 sigma band is -2.47 to 1.99 mV against a limit of 3 mV (project row
``zq_comp_offset``). Run once at the six crossed corners of section 8 (``benches/zq_crossed.toml``),
the driver stays within 39.5 to 40.0 ohm and the ODT within 59.7 to 60.4 ohm. Table 7.2 and
these figures were taken before the pads carried their protection.

With the protection in (``zq`` at typical on branch esd, schematic, 59 CPU seconds), the loop
ended on codes 14 and 14, with the driver at 39.97 ohm and the ODT at 60.65 ohm, and the model's
codes were 14 and 15, so ``zq_model_codes`` is met. The comparator's kickback now reaches its gate
through 242 ohm, which moved the model's comparator offset from -0.39 to -0.23 mV, one step of
its bisection, and the trip point across the pad node at code 14, 0.25 mV below VDDQ/2 (failure
5.3). The nearer-code count at typical went from 2 misses to 1.

The bench's offset search (11 steps of 0.00586 mV over 12 mV) clocks the comparator at 1 ns
from an operating point that already holds it in reset and reads the decision 2.9 ns after the
edge. The model's search (8 steps of 0.16 mV) clocks it at 1 ns and reads it at 4 ns. Both run
at a 20 ps step limit. On the 20 ``zq_offset``
samples 16 figures were unchanged against a clock at 3 ns with the default step limit, and 4
rose by one bisection step (branch benchcpu, each deck alone, 73.9 against 313.3 CPU seconds for
the 20). The 3 sigma band became -2.4716 to 1.9982 mV (``zq_offset`` at typical on branch
benchcpu, 96 CPU seconds).
``doc/plots/zq_trace.png`` (``doc/plots/zq_trace.py``) shows the loop at typical.

8 Crossed corners
-----------------

The three locked corners pair the slow process with heat and the fast process with cold. The
specification's ranges also allow the crossings below, which the locked corners do not reach.
The shortest design bench of each block was run once at each of them, outside CI, through
``benches/crossed.toml``, which includes the locked limits and adds these corners.

Table 8.1. Crossed corners (``benches/crossed.toml``)

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, VDDQ
     - Temperature
     - Resistors, capacitors, HBT
   * - ``slow_cold``
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ``sf``
     - sf
     - 1.20 V
     - 25 C
     - typical
   * - ``fs``
     - fs
     - 1.20 V
     - 25 C
     - typical
   * - ``typical_wcs``
     - tt
     - 1.20 V
     - 25 C
     - wcs
   * - ``typical_bcs``
     - tt
     - 1.20 V
     - 25 C
     - bcs


A bench runs there with, for example,
``signoff sim benches/crossed.toml deser_burst --corner slow_cold,fast_hot_low -j 2``. Table 8.2
gives one figure or a pair for each block and corner, with the block's design target. All are
schematic runs of the benches named, except the even capture, whose slicer is extracted, and a
figure in bold misses its target. The ``rx_preamp`` row, the ``dqs_conv`` row, the strobe row at
slow_cold and fast_hot_low and the ripple at fast_hot_low are from runs on branch bias with the
preamp and converter of sections 3 and 4.1 (the ripple from a trial tree with the final preamp).
The ``rx_slicer`` row at slow_cold, the ``even_capture`` row at slow_cold and the ``rx_deser`` row
are from runs on branch crossed with the benches' strobes from the gate cell. The ``tx_predrv``
row is from runs after the changes of section 8.1, and the other rows were not run again after
them.

Table 8.2. Shortest bench of each block at the crossed corners (schematic)

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - sf
     - fs
     - typical_wcs
     - typical_bcs
     - Target
   * - ``mux2``
     - ``mux2_edges``
     - bit errors of 16; rise less fall time (ps)
     - 0; 4.6
     - 0; 0.1
     - 0; 2.4
     - 0; 1.7
     - 0; 2.3
     - 0; 2.3
     - 0; 20 or less
   * - ``div2``
     - ``div2_toggle``
     - output period from a 1.6 GHz clock (ps)
     - 1250
     - 1250
     - 1250
     - 1250
     - 1250
     - 1250
     - 1250
   * - ``dff``
     - ``dff_timing``
     - setup plus clock-to-q (ps)
     - **225**
     - 140
     - 153
     - 152
     - 153
     - 153
     - 150 or less at slow (153 at typical)
   * - ``tx_pd_unit``
     - ``driver_pd_ohm``
     - code nearest 240 ohm; largest step (%)
     - 20; 1.91
     - 11; 1.91
     - 14; 1.92
     - 14; 1.92
     - 19; 1.91
     - 9; 1.93
     - 2 or less
   * - ``odt_unit``
     - ``driver_odt_ohm``
     - code nearest 240 ohm; 0.84 V against VDDQ/2 (%)
     - 21; 0.63
     - 9; 0.41
     - 14; 0.30
     - 16; 0.46
     - 20; 0.31
     - 9; 0.45
     - 2 or less
   * - ``tx_predrv``
     - ``driver_edge``
     - pad fall; rise, 20-80% (ps)
     - 110; 90
     - 74; 87
     - 82; 85
     - 82; 81
     - 84; 83
     - 80; 82
     - 60 to 120
   * - ``vref_ladder``
     - ``rx_vref``, ``vref_ripple``
     - span (% of VDDQ, ``rx_vref``); ripple at codes 32 and 63 (mV, ``vref_ripple``)
     - 50.1-90.0; 1.7, 2.1
     - 50.0-90.0; 3.3, 3.7
     - 50.0-90.0; 1.9, 2.2
     - 50.0-90.0; 2.2, 2.3
     - 50.2-90.0; 2.1, 2.3
     - 49.8-90.0; 2.1, 2.3
     - 50-90; 3.8 or less
   * - ``rx_bias``
     - ``rx_bias_start``
     - start-up (ns)
     - 75
     - 92
     - 70
     - 70
     - 72
     - 67
     - 100 or less
   * - ``rx_preamp``
     - ``preamp_cm``
     - least DC gain, 0.60 to 1.08 V common mode
     - 2.06
     - 2.42
     - 2.52
     - 2.63
     - 2.64
     - 2.50
     - 2 or more
   * - ``rx_slicer``
     - ``rx_slicer_resolve``
     - 5 mV resolved; clock-to-q (ps)
     - **315**; 529
     - 164; 323
     - 195; 371
     - 187; 372
     - 191; 372
     - 191; 372
     - 300 or less at slow (251 at slow)
   * - ``rx_slicer``, ``dff``
     - ``even_capture``
     - even capture margin (ps)
     - 132
     - 307
     - 276
     - 270
     - 282
     - 282
     - 100 or more (148 at slow in this deck)
   * - ``dqs_conv``
     - ``conv``
     - duty error (ps)
     - 11.3
     - 13.7
     - 12.6
     - 5.0
     - not run
     - not run
     - under 15
   * - ``dqs_dly_stage``
     - ``strobe``
     - range (ps); largest step (ps); duty error at the slicers (ps)
     - 1951; 31.7; 12.3
     - 996; 16.1; 8.0
     - 1249; 20.2; 3.7
     - 1274; 20.6; 6.8
     - 1402; 22.6; 4.3
     - 1117; 18.1; 2.7
     - 625 or more at fast; 40 or less at slow; 15 or less
   * - ``dqs_gate``
     - ``gate``
     - strobe pulses passed of 4; narrowest pulse (ps)
     - 4; 611
     - 4; 603
     - 4; 611
     - 4; 611
     - 4; 613
     - 4; 610
     - 4; no runt
   * - ``rx_deser``
     - ``deser_burst``
     - words of 19; bit errors, in each of two copies
     - 19; 0
     - 19; 0
     - 19; 0
     - 19; 0
     - 19; 0
     - 19; 0
     - 19; 0 (rows ``crossed_rx_deser_words``, ``crossed_rx_deser_errors``)


The strobe delay line is monotonic at every corner run. The mux2's delays from the clock to
rising and to falling data differ by 26.9 ps at slow_cold (15.8 ps at slow), while its rise and
fall times, which its target names, match within 4.6 ps.

The sf and fs rows are at 1.20 V and 25 C. Those two processes were also run at 1.14 V, at
-40 C for ``mux2_edges``, ``dff_timing``, ``rx_slicer_resolve``, ``conv`` and ``strobe``, and at 125 C for
``mux2_edges``, ``conv`` and ``deser_burst``. Their figures lie within those of slow and slow_cold.
The converter's own duty error at sf, -40 C and 1.14 V is 12.4 ps (15.0 ps before the change of
section 8.1), and the strobe bench gives 6.4 ps at the slicer clocks there (3.0 ps before). The deserialiser
gives 19 words and no error at sf and fs at 125 C,
but fails as at fast_hot_low on the fast corner at 125 C with 1.20 V and 1.26 V.

At the crossings, the deserialiser failed outright at fast_hot_low, because its word counter's
first divider raced through while both of its delayed clocks were low. The counter is now clocked
by the strobe phase and its own inverse, and ``deser_burst`` then gives 19 words and no error at
fast_hot_low, typical, slow and fast. The rows ``crossed_rx_deser_words`` (exactly 19) and
``crossed_rx_deser_errors`` (none) of ``benches/crossed.toml`` now hold the case, and
``tests/test_deser_burst.py`` runs the deck's measurements on stand-in cells with known delays,
words and errors. The first preamp lost its gain at a 1.08 V input common mode at fast_hot_low,
and the Vref ripple there was 2.7 LSB for the same reason. The minimum-length pair that mended
it had a higher threshold, so at slow_cold and a 0.60 V common mode the tail was in triode and
the gain 1.65. The preamp of section 4.1, with its tail mirrored from a local diode of low
current density and a wider pair, gives a least gain of 2.06 at slow_cold and 2.42 at
fast_hot_low, and a ripple of 3.34 and 3.71 mV at fast_hot_low (failures 9.11 to 9.13). The
flip-flop, which already misses its target at slow, misses it by more at slow_cold. A flop with
one stage fewer from d to q gives 149.65 ps there and 165.3 ps at slow, but it is not adopted
until the serialiser, gate, deserialiser and lane benches are run with it, because it doubles the
clock pin load (failure 9.10). The slicer meets its target at slow, but a 5 mV input resolves in
315.3 and 314.4 ps at slow_cold on the schematic and in 338.4 and 394.1 ps on the extracted
slicer. The time is in regeneration, and sizing within the StrongARM gained about 10 ps, so a
latch with its own regeneration current is needed (failure 9.9).

The strobes and clocks that these benches give the slicers and the deserialiser come from the
cell that drives them in the lane, ``dqs_gate`` held open (the split at the end of ``dqs_delay``),
fed from a source through 1 kohm and 2 fF with a 45 to 60 ps edge, so they carry the gate's own
edges, delay and skew between ``out`` and ``outb``. This holds for ``vref_ripple`` (in
``signoff/dqbyte.toml`` too), ``deser_burst`` and ``even_capture``. The bench ``preamp_cm`` drives
``inp`` through 24 ohm and 240 fF and ``inn`` through the ladder's 41 kohm and 10 fF, and takes the
gain from the input measured at the preamp's pins. Its DC figures are unchanged by the sources,
and ``vref_ripple`` at typical moved from 2.221 and 2.318 mV to 2.221 and 2.316 mV. The bench
``even_capture`` (``benches/even_capture.py``) runs one extracted slicer, its retiming flop and its
neighbour, the slicer clocked by the gate's ``out`` and the flop by ``outb``, with the input
alternating in sign at the smallest even input that the lane printed at the nearest locked
corner (228 mV from slow for ss and ff, 309 mV from typical for the others). The gate's split puts
the flop's clock edge 637.8 ps after the slicer's at typical (641.1 to 641.5 ps at slow_cold),
where two pulse sources had 624.6 ps, and the margin is 280.3 ps at typical and 131.8 ps at
slow_cold (270.3 and 125.0 ps with the pulse sources). Earlier, at slow, the deck with pulse
sources gave 148 ps where the lane gave 133 ps. The converter's duty error and the pad fall time at slow_cold are now within their
targets (section 8.1). Each failure is in section 9 of
``doc/failures.rst``, and each that is open stands in ``signoff/pending`` under a key starting with
``crossed_``. The driver edge bench itself was mended: it now searches its own trim code at the
corner, where it had taken the slow corner's code at every corner at 1.14 V.

The crossing runs, with each bench's locked corners run beside them, the sf, fs and fast runs
at other supplies and temperatures and the withdrawn preamp attempt, took about 15,000 CPU
seconds. At one corner a bench costs under 3 CPU seconds (``mux2_edges``, ``driver_pd_ohm``,
``rx_preamp_ac``, ``preamp_cm``), 3 to 6 (``rx_bias_start``, ``conv``, ``driver_odt_ohm``), 14 to 22
(``rx_slicer_resolve``, ``div2_toggle``, ``driver_edge``), 40 (``gate``), 57 (``dff_timing``), 240
(``rx_vref``), 340 (``strobe``) or 360 (``deser_burst``). After the preamp change, ``vref_ripple`` cost
34 to 40 CPU seconds a crossed corner and ``strobe`` 433 at slow_cold, with the machine shared. With the present slicer, ``rx_slicer_resolve`` took 82 CPU seconds for the six crossed
corners and ``even_capture`` 15 to 21 CPU seconds a corner.

8.1 Predriver and converter at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two blocks were changed to meet their targets at slow_cold. The predriver's output PMOS now
drives the six units through about 180 ohm of rppd, and is 20 um wide instead of 10 um. The
resistor spreads by about 10% over the corners, far less than the PMOS, so the pad fall from
slow_cold to fast narrows from 2.0:1 to 1.7:1 and the fall at slow drops from 134 ps to 109 ps.
The converter's level-restore NMOS devices are 0.55 um instead of 0.5 um. This lowers the trip
of the inverters behind the current mirror, whose rising output edge is the slower one, so the
converter's falling output comes sooner. The flip-flop is unchanged, because four sizings gave
at best 184 ps at slow_cold against 150 ps (failure 9.4).

Table 8.3 gives the figures of the two blocks after the change, with those before it in
parentheses. The duty error at the slicer clocks comes from the ``strobe`` bench of
``benches/crossed.toml`` at slow_cold, as the largest over its 64 codes, and from the ``strobe``
bench of ``signoff/dqbyte.toml`` at the locked corners, at codes 0 and 63.

Table 8.3. Predriver and converter after the change (schematic, benches named in each row)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - slow
     - typical
     - fast
     - Target
   * - Pad fall, 20-80% (ps, ``driver_edge``)
     - 109.8 (121.0)
     - 109.1 (133.7)
     - 82.0 (88.9)
     - 63.7 (60.4)
     - 60 to 120
   * - Pad rise, 20-80% (ps, ``driver_edge``)
     - 90.3 (89.1)
     - 101.0 (99.3)
     - 82.6 (81.8)
     - 74.9 (74.3)
     - 60 to 120
   * - Converter duty error (ps, ``conv``)
     - 12.6 (15.5)
     - 5.4 (9.0)
     - 4.9 (7.3)
     - 3.4 (5.1)
     - under 15
   * - Duty error at the slicer clocks (ps, ``strobe``)
     - 9.3 (13.1)
     - -5.1, -13.7 (-1.5, -6.7)
     - -2.7, 3.1 (-0.5, 5.3)
     - -7.5, -5.7 (-5.5, -3.8)
     - 15 or less


The converter change moves the duty error at the slicer clocks toward its limit at the hot
corners (13.7 ps at slow, 13.2 ps at fast_hot_low, where 6.7 ps and 8.7 ps had been) while it
clears the converter's own target at slow_cold. The converter bench's ideal drive and the
preamp's output do not give the converter the same asymmetry. A converter NMOS of 0.6 um
gave 9.9 ps alone at slow_cold but -20.1 ps at the slicer clocks at slow, and was withdrawn. The
strobe range and step are unchanged, and the ``gate`` bench passes four pulses at slow_cold and
slow. The predriver draws 4.4% more supply current in the edge deck at typical (259 uA against
248 uA), while the pad draws 12.0 mA from VDDQ when low.

The lane at slow on this tree (bench ``lane``, schematic, 144 bits each way) carries both bursts
with no error. Its write eye at the DRAM pad is 286 mV and 0.75 UI, where an earlier CI run
gave 261 mV and 0.59 UI, and its read eye at the slicer input is 722 mV and 0.79 UI. The even
capture margin is 139 ps with a flop setup of 90 ps, the read energy 5.88 pJ/bit, and the gate
closes 447 ps after the last rising strobe edge. The tree holds other changes made after that CI
run, so not all of the difference in the read figures comes from these two blocks. The lane took
1,293 CPU seconds. The runs of this section and of failures 9.4, 9.7 and 9.8, the lane included,
took about 6,900 CPU seconds.

The converter has since been rebiased from ``nbias`` (section 3, failures 9.14 to 9.17), and its
level-restore NMOS devices are back at 0.5 um. With the present cells the converter alone gives
11.3 ps at slow_cold and 17.5 ps at slow (``conv``, branch bias), and the duty error at the slicer
clocks is 12.3 ps at most over the 64 codes at slow_cold, 8.0 ps at fast_hot_low, and 2.6 and
1.2 ps, 2.8 and 8.8 ps and -7.0 and -5.3 ps at codes 0 and 63 at slow, typical and fast (path
runs of the strobe deck). The predriver's bus load of 15 fF now sits in the levels and in the
edge deck instead of 10 fF in the cell, which gives a pad fall of 109.8, 82.5 and 64.0 ps and a
rise of 101.5, 82.8 and 75.0 ps at slow, typical and fast (``driver_edge``, branch bias).

9 Residual slicer offset
------------------------

The bench ``offset`` (``benches/offset.py``) runs the read training's Vref and trim procedure on one
mismatch sample of the DQ receiver and prints each slicer's residual offset referred to the pad.
Signoff draws the sample through the seed in the model header and runs 20 samples at typical for
the rows ``offset_even`` and ``offset_odd``, which hold each magnitude to 15 mV.

9.1 Circuit and reads
~~~~~~~~~~~~~~~~~~~~~

The circuit is the front end of ``rx_dq`` with the wiring loads of ``rx_dq``: the four ``odt_unit``
as one instance of four at the typical ODT code of the model's parameter file,
``vref_ladder`` with its code pins driven from sources, ``pad_esd`` on the pad and ``rx_esd`` before
the preamp, ``rx_bias``, ``rx_preamp`` and both ``rx_slicer`` (the extracted layout), all as
transistors. The DRAM end drives the pad through
40 ohm with 80 ps edges and 200 fF of pad capacitance, at 0.575 and 0.825 VDDQ (0.69 and 0.99 V
at typical). Both levels lie inside the ladder's span, so the Vref sweep finds a failing code on
either side. Each slicer clock comes from a source through 100 ohm with 40 ps edges and 30 fF
of wiring.

The circuit is loaded once into an ngspice session (pipe mode) and holds the header's seed, so
the sample's mismatch is drawn once, in the order of the ``rx_dq`` netlist. Every code change
between reads, Vref included, is an ``alter`` of a code source, so the sample keeps its mismatch
throughout and the ladder's level at each code comes from its own transistors.

A read of both levels is one 2.83 ns transient from the operating point, with the pad at the
high level. Each slicer samples the high level, the pad steps low half a UI after the odd
sample, and each slicer samples the low level. A read of one level moves the corners of the pad
step past the end of the read (``alter`` of the step source), and the next read of both levels
puts them back, because the step's two breakpoints would add six time points to a read that
never uses it. Each sample comes 0.5 ns or more after the pad
edge starts, and the other slicer's clock falls at each sampling edge, as with the strobe. A
slicer's errors are its wrong decisions of the two. A Vref search near one level reads that
level alone: where the other level is 180 mV (0.15 VDDQ) or more from the code's nominal Vref
(codes 27 and below, 36 and above), the pad is held at the near level and the transient stops
1.33 ns after the start, once each slicer has sampled it once. Codes 28 to 35, the trained
codes among them, read both levels. A read that stops on too small a time step is run again at
reltol 1e-4. The reads use ``trtol=12``, which took 10 to 17% fewer CPU seconds a read and moved
the residuals of samples 1 and 2 by at most 0.53 mV, within one step of the threshold
bisection.

9.2 Procedure
~~~~~~~~~~~~~

The search code is ``spicebench/trim.py``, with its known-answer tests in ``tests/test_trim.py``.
Each trim code is applied as the pins that ``phy_byte`` drives for it, which the bench takes from a
run of the RTL in Icarus in the sample's own run folder (``spicebench/logic_pins.py``). The search
follows steps 6 to 8 of the training in section 5.2:

1. Vref is searched with both trims at 0, from code 32, for the failing codes either side of
   the run where both slicers pass.
2. Vref is parked on the upper failing code, and both trims are searched in signed order for
   the first code at which each slicer's own errors appear.
3. Vref is parked on the lower failing code, and both trims are searched for the first code at
   which each slicer passes. A slicer that does not switch takes 16 and is counted as limited.
4. Each trim is set midway between its two switching codes, rounded down, +15 at most.
5. Vref is searched again with the trims applied and set midway between its failing codes.

Each search starts from a guess and widens in doubling steps before it bisects. The first Vref
search starts from the first codes above the two pad levels (12 and 52 at typical, the failing
codes of the circuit without mismatch). Its upper guess moves by as many codes as the lower
search missed its own, because an offset common to both slicers moves both failing codes alike
(in the 20 samples of Table 9.1 they always moved together). The upper park's trim searches
start from code 0, whose reads at both parks the first search has already made. The lower
park's trim searches start from each slicer's upper switching code plus the distance between
the two parks less the distance between the pad levels, counted in trim steps of 2.5 mV at the
pad (``lower_park_guess``), so 40 codes between the parks give a start 2 codes away and 41 give
5. The 2.5 mV comes from the switching codes of the 20 typical samples and only places the first
read. The second Vref search starts from the first one's failing codes. A guess changes only
which reads are made, and ``tests/test_trim.py`` compares the result with the full sweep for three
deliberately poor guess rules on 60 random pins each. Where a slicer's errors change once along
the codes, this gives the same code as the logic's full sweep (a test compares them on 100
cases). Without mismatch the extracted slicer's threshold rises at every code (bench
``slicer_trim``, section 9.3). A read close to a slicer's threshold can depend on the other
slicer's trim in the same read (failure 10.8), so the order of the reads can move a switching
code by one.

The pad threshold of each slicer at the trained codes is then bisected on the pad level: in 3
steps over 2.5 mV either side of the middle of the two levels, else in 5 steps over 10 mV, else
in 7 steps over 40 mV, else in 10 steps over the whole span. The first three windows lie on one
grid of 0.625 mV, so their final brackets are those of a search over 10 mV alone, and a read made
for a narrower window is used again by the wider ones. A sample whose residual is beyond about
1.9 mV takes three more threshold reads than with the 10 mV window first, and the others two
fewer. The even slicer's level is held from the
operating point and the odd slicer's follows a step, so both are bisected in the same reads. The
threshold is the mean of the pad voltages of the nearest high and low reads, and the residual is
the threshold less the middle of the pad's two levels at that slicer's samples. The row takes
its magnitude.

9.3 Results
~~~~~~~~~~~

Table 9.1 gives the 20 samples that CI runs (seeds 1 to 20) from ``signoff sim
signoff/dqbyte.toml offset --corner typical -j 2`` on commit 34da44a (bench ``offset``, typical,
extracted slicers, the other blocks from their schematics, mismatch, trim pins from ``phy_byte``),
run two at a time beside one other simulation.

Table 9.1. Residual offset, 20 samples (bench ``offset``, typical, extracted slicers, commit 34da44a)

.. list-table::
   :header-rows: 1

   * - Figure
     - Even slicer
     - Odd slicer
     - Limit
   * - Largest residual magnitude (mV)
     - 3.65 (sample 12)
     - 3.08 (sample 12)
     - 15
   * - Signed residual, mean and sigma (mV)
     - -0.56, 1.94
     - -0.02, 1.83
     -
   * - Trims set
     - -2 to +3
     - -2 to +3
     -
   * - Slicers limited
     - 0
     - 0
     -


Vref was set to codes 30 to 33, between first failing codes of 10 to 13 and 50 to 53. The
trained codes read the two-level input without error in every sample. The residuals spread over
little more than the half Vref step of 3.8 mV at the pad, and the largest are those of the CI run
on df97385 (3.648 and 3.078 mV). A sample took 14 to 28 reads, 9 to 19 of them of one level, and
47 to 132 CPU seconds, 1,470 for the 20. Before the termination and the ladder were transistors
in the read circuit, the CI run on commit 1c68763 gave 1,330 CPU seconds for the 20 samples with
17 to 26 reads of both levels each.

The same 20 samples with the one-level reads, guesses and threshold windows of sections 9.1 and
9.2 (``signoff sim signoff/dqbyte.toml offset --corner typical -j 1`` on commit 01c6ecf of branch
benchcpu, load average 12 to 17) gave every residual within 0.00005 mV of those on commit
f14734a and the same Vref codes, failing codes and upper switching codes. Two lower switching
codes of the odd slicer moved by one (samples 11 and 16), which moved the odd trim of sample 11
from -1 to 0 with its residual unchanged (-3.69575 mV), an effect of the odd slicer's lean
towards the even slicer's decision (failure 10.8). A sample took 13 to 26 reads, 9 to 17 of them of one level, and 43.7 to
86.5 CPU seconds, 1,306.5 for the 20. Run side by side on samples 1 to 4, one core each at load
6 to 9, the two trees took 344.8 and 267.4 CPU seconds, 22% less, so the 20 samples come to
about 1,300 CPU seconds at CI's load against the plan's 20 minutes. Each read's cost is its
operating point, its first time steps and the evaluation of 799 device instances, and the reads
are at the floor of this procedure, about 14 training reads and 3 threshold reads a sample.

In that run the odd slicer of sample 11 did not step between trims -1 and 0. Bisected again on
that sample's read deck at Vref code 32 and even trim 0 (typical, extracted slicers, one ngspice
session, a script outside the project), its pad threshold was 835.251, 837.125, 837.125,
838.999 and 841.496 mV at odd trims -2 to +2, so the step from -1 to 0 was less than one
bisection step (0.625 mV) where its neighbours were 1.9 to 2.5 mV, while the even slicer of the
same sample stepped 1.87 mV at the same codes. Code 0 sets ``t4`` and no size bit, and code -1
clears ``t4`` and sets ``t0``. Without mismatch the extracted slicer steps 5.37 mV at the slicer
input from -1 to 0 at typical (bench ``slicer_trim``, Table 9.3), more than its mean step, so the
lost step comes with the sample's mismatch. Its cause was not found, and the lean of failure
10.8 is the candidate. The sample's residuals are within the limit (Table 9.1).

The fault ``fault_circuit_offset`` (``tests/faults/slicer_trim_side.patch``) puts every trim
capacitor of ``rx_slicer`` on the other integrating node, in the schematic and in the layout
script alike, so the layout still matches and a positive trim lowers the threshold. With the
fault applied to commit 43985cb, samples 1 and 2 (bench ``offset``, typical, schematic) ran their
trim searches to -15 and 16, set the trims to +15 and -15, and gave residuals of 45.4 and 46.0 mV
(sample 1) and 44.0 and 54.1 mV (sample 2), so row ``offset_even`` fails. The resized slicer's
extraction, run before, gave 13.4 and 17.3 mV, and 37.9 and 31.0 mV. The thresholds lay
outside the 40 mV window and were bisected over the whole span, so each sample took 50 or 53
reads and 22 to 24 CPU seconds. Judged on all 20 samples, the fault cost about twice as much CPU
time as the bench itself, so it is aimed at the short bench ``slicer_trim``
(``benches/slicer_trim.py``).

That bench drives one extracted slicer at every trim code from -15 to +15 with the pins that
``phy_byte`` drives for the code. The pins come from a run of the RTL in Icarus in the bench's
own run folder, in which ``tests/rtl/trim_pins_tb.sv`` stores every code through the ``PIN``
registers on all 16 slicers and reads the trim ports (``spicebench/logic_pins.py``). The
thresholds come from the search loops of the model's block run (section 6.1,
``model/blocks.py``), one a code in one deck, through the preamp's 2.2 kohm output resistance at
the preamp's output common mode from the corner's parameter file, each slicer with its own
100 ohm clock resistor. Each loop starts from the design estimate at the code that the slicer
makes of the pins applied, so pins that the slicer reads as another code are measured where
that code puts the threshold. A loop whose last four decisions are all alike has not settled,
most often because the threshold lies beyond its 39 mV reach, and its code is searched again
from the line through the thresholds already found, or 1.5 times its level further on, in six
searches at most. Each threshold is found within about 0.4 mV of a 24-clock search, so a step within
0.8 mV. Row ``slicer_trim_direction`` holds the mean step a code from -15 to +15 at 1 mV or more,
and row ``slicer_trim_least_step`` the smallest rise from one code to the next at 1 mV or more,
a bound above the measurement's error and well under the least step of the design. Table 9.3
gives the figures.

Table 9.3. Slicer threshold against trim code (bench ``slicer_trim``, ``signoff sim``, extracted slicer, no mismatch, commit 442ea53)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Mean step a code from -15 to +15 (mV)
     - 4.03
     - 4.76
     - 5.60
     - 1 or more
   * - Least step from one code to the next (mV), and its codes
     - 2.75 (-15 to -14)
     - 3.62 (-15 to -14)
     - 4.65 (13 to 14)
     - 1 or more
   * - Threshold at codes -15, 0 and +15 (mV)
     - -62.0, -2.3, +58.9
     - -73.3, -2.4, +69.5
     - -86.2, -2.7, +81.7
     -
   * - Largest step (mV)
     - 5.15 (0 to 1)
     - 5.84 (2 to 3)
     - 7.04 (1 to 2)
     -
   * - Searches, CPU seconds
     - 2, 119
     - 1, 106
     - 1, 121
     -


The three corners ran side by side, and the CPU seconds include the Icarus run. At slow the loop
of code 7 had not settled in the first search and was searched again alone. With the fault
applied to a copy of the tree at commit 442ea53, the bench gives -3.971, -4.679 and -5.498 mV
a code at slow, typical and fast, every step falling, so the row fails. The codes near 0 settle
in the first search, and the line through them places the other 24 or 25 codes, so a corner
takes 2 or 3 searches and 227 to 235 CPU seconds, run three at a time.

The bench's 200-sample run (``signoff sim signoff/dqbyte.toml offset --corner typical --samples
200``, the command of ``make offset-200``, here with eight samples at a time in place of two) ran
on commit 08b77a4, the design of the CI run on df97385 with the pad protection and the receiver
bias of sections 1.3 and 3, with no other work on the machine. Seeds 1 to 200 hold the CI's 20.
Table 9.2 gives its figures.

Table 9.2. Residual offset, 200 samples (bench ``offset``, typical, rx_slicer extracted, other cells schematic, commit 08b77a4)

.. list-table::
   :header-rows: 1

   * - Figure
     - Even slicer
     - Odd slicer
     - Limit
   * - Largest residual magnitude (mV)
     - 4.90 (sample 126)
     - 5.46 (sample 139)
     - 15
   * - Samples over 15 mV, over 5 mV
     - 0, 0
     - 0, 1
     -
   * - Signed residual, mean and sigma (mV)
     - -0.49, 1.82
     - -0.21, 1.89
     -
   * - Trims set
     - -2 to +3
     - -3 to +4
     -
   * - Slicers limited
     - 0
     - 0
     -

Every sample gave its figures and no sample failed. Vref was set to codes 30 to 33, between first
failing codes of 10 to 13 and 50 to 53, and every sample read the two-level input without error at
its trained codes, with no read run again. A sample took 12 to 28 reads (median 18) and 45.5 to
144.3 CPU seconds (median 75.6), 16,071 for the 200, in 37.6 minutes of wall time with eight
samples at once. The earlier 200-sample run on commit 43985cb, with stand-ins for the termination
units and the ladder and before the changes of sections 1.1, 1.3, 3 and 4.1, gave at most 5.73 mV
(even) and 4.76 mV (odd), and the run before it 5.27 and 5.14 mV.

10 Drawn slicer
---------------

The slicer ``rx_slicer`` is the specification's one drawn block. ``layout/rx_slicer.py`` places the
kit's ``nmos`` and ``pmos`` PCells (library SG13_dev) in eight rows and draws the wires, vias, wells,
taps and pins, and ``make layout`` runs it in KLayout and writes ``build/layout/rx_slicer.gds``. Each
device is one line of the table at the top of the script, with its size, nets, row, centre and
orientation, so a resize is an edit of that table. The GDS is not committed.

The StrongARM core lies on the cell's vertical axis. Every device of the input pair, both
regenerative pairs, the reset switches, the latch drivers, the SR latch, the output buffers and
the trim capacitors has a twin mirrored about that axis, and so do their wires. Each row has a
channel of horizontal Metal2 tracks below it for its gates and one above it for its sources and
drains, which Metal1 stubs reach. Vertical Metal3 trunks join a net's tracks in different
channels, and sources on a row's supply run straight up to its tap rail. Two mirrored nets whose
tracks overlap, such as ``outp`` and ``outn``, take adjacent tracks with a free track on either side,
and their order alternates from one channel to the next, so that both see much the same
neighbours. Where an unpaired net crosses such a pair in the same channel, as the clock crosses
``outp`` and ``outn`` below the PMOS pair, the pair keeps three free tracks on either side. The
trunks of the integrating nodes ``dip`` and ``din`` keep the trunk slot on either side free.
Table 10.1 lists the rows from the bottom.

Table 10.1. Rows of the slicer layout

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Tap rail
   * - ``decode_p``
     - PMOS of the eight trim NANDs, ``t4`` inverter
     - VDD
   * - ``decode_n``
     - NMOS of the eight trim NANDs, ``t4`` inverter
     - VSS
   * - ``input``
     - input pair, clocked tail
     - VSS
   * - ``trim``
     - trim capacitors, four a side
     -
   * - ``regen_n``
     - regenerative NMOS pair, NMOS of the first latch drivers
     - VSS
   * - ``regen_p``
     - regenerative PMOS pair, reset switches, PMOS of the first latch drivers
     - VDD
   * - ``latch_p``
     - PMOS of the SR latch, the second latch drivers and the output buffers
     - VDD
   * - ``latch_n``
     - NMOS of the SR latch, the second latch drivers and the output buffers
     - VSS


10.1 Sign-off
~~~~~~~~~~~~~

``signoff/slicer.toml`` signs the cell off on its own, at the three corners of the byte (datasheet, Table 3.2),
with the kit's KLayout DRC deck, LVS against ``spice/rx_slicer.sp`` (Magic and Netgen) and a
capacitance-only extraction. Its one row times the extracted slicer in the deck
``benches/slicer_resolve.sp``. The input alternates between +5 mV and -5 mV through 2.2 kohm and
10 fF on each side at a 0.9 V common mode, the clock runs at 800 MHz through 100 ohm, the trim is
0 and each output carries 5 fF. ``benches/slicer_post.py`` takes the time from each rising clock
edge after the first to the crossing of mid-rail by ``q`` in the direction of the input's sign, and
prints the largest of six (``spicebench/slicer.py``, tested in ``tests/test_slicer.py``). The limit of
625 ps is the time after the slicer's clock at which ``rx_deser`` takes the even sample. Table 10.2
gives the figures of ``signoff run signoff/slicer.toml``.

Table 10.2. Drawn slicer (``signoff run signoff/slicer.toml``, extracted, C only)

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - Area, ``rx_slicer.area_um2`` (um2)
     - 2510
     -
     -
     -
   * - Size (um)
     - 48.0 by 52.3
     -
     -
     -
   * - DRC errors
     - 0
     -
     -
     - 0
   * - LVS
     - match
     -
     -
     - match
   * - Wiring capacitance, ``rx_slicer.wiring_fF`` (fF)
     - 218.6
     -
     -
     -
   * - Clock to q for 5 mV at trim 0, bench ``slicer_resolve`` (ps)
     - 393.2
     - 535.1
     - 296.3
     - 625 or less


The clock-to-q meets its limit at all three corners, at slow with 90 ps to spare. The slicer's
sizes were changed for this row (8 um input pair and tail, trim capacitors of equal 0.4 um fingers,
decode NANDs scaled with their capacitors), and the schematic without wire loads gives 466.9 ps at
slow (``rx_slicer_resolve``). At the earlier sizes five changes of the layout gave 648.4 ps at best
(failure 11.4 in ``doc/failures.rst``). The decode rows now set the cell's width, because the NAND of
the largest trim bit has eight fingers in each of its four devices. The clock couples 0.80 fF into
``outp`` and 0.70 fF into ``outn``. With one free track beside the pair the two were 0.86 fF and 0.63
fF before the reset switches were widened, and at slow the slicer then decided the same way for
both signs of the 5 mV input (failure 11.5). The free slots beside ``dip`` and ``din`` took 2.0 fF off
each and 33 ps off the clock-to-q at slow.

Table 10.3 gives the wiring that the extraction adds to the fast nodes. The schematic had
carried estimates of 1.5 fF on ``dip``, ``din``, ``outp`` and ``outn`` and 2 fF on ``q`` and ``qb``, which
left ``spice/rx_slicer.sp`` when the extracted layout took their place. At the earlier sizes the
integrating nodes carried 9.64 fF each.

Table 10.3. Extracted wiring capacitance of the fast nodes (fF, ``signoff extract``)

.. list-table::
   :header-rows: 1

   * - Node
     - Left
     - Right
     - Estimate removed
   * - ``dip``, ``din`` (integrating)
     - 12.17
     - 12.17
     - 1.5
   * - ``outn``, ``outp`` (regenerative)
     - 8.07
     - 8.15
     - 1.5
   * - ``setb_i``, ``rstb_i``
     - 5.90
     - 5.89
     -
   * - ``setb``, ``rstb``
     - 4.75
     - 4.82
     -
   * - ``qi``, ``qbi``
     - 8.53
     - 8.51
     -
   * - ``qb``, ``q``
     - 2.29
     - 2.30
     - 2
   * - ``clk``
     - 4.99
     -
     -


The layout fault ``fault_layout`` (``tests/faults/slicer_mirror_trunk.patch``) gives the mirrored
partner of each net the same Metal3 trunk slot as the net, so the two trunks lie on each other and
short every mirrored pair. ``make layout`` rebuilds the GDS in the copy, and LVS catches it.
``doc/plots/slicer_layout.png`` is drawn from the GDS by ``doc/plots/slicer_layout.py``
(``make layout-plot``).

The four reset switches (``xmr1`` to ``xmr4``) are 2 um wide, in two 1 um fingers with the drain on
the shared middle diffusion. At 1 um the extracted slicer at slow still held about 1 mV of the
last decision on its integrating and regenerative nodes at the next rising clock edge, which
gave it 1.4 mV of hysteresis and made the model's trim loop swing by up to 5.6 mV (failures
11.6 and 11.7). Table 10.4 gives the hysteresis of the extracted slicer at slow before and
after. It is measured with the model's clock (585 ps high in 1.25 ns, through 100 ohm) and its
2.2 kohm inputs at the preamp's output common mode of 0.80 V, trim 0, with the differential
input ramped by 0.2 mV a clock through the threshold and back. The hysteresis is the difference
between the input at the first 1 going up and at the first 0 coming down.

Table 10.4. Reset of the extracted slicer at slow (ngspice decks outside signoff, extracted, trim 0 unless named)

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 um switches
     - 2 um switches
   * - Threshold going up and coming down (mV)
     - -1.0, -2.4
     - -1.4, -1.6
   * - Hysteresis (mV, resolution 0.2 mV)
     - 1.4
     - 0.2
   * - ``dip`` less ``din`` at the next rising edge, after a 1 and after a 0 (mV)
     - -0.53, +0.73
     - -0.08, +0.07
   * - Loop movement over the averaging window, 13 probe codes (mV, model's ``slicer_trim.sp``)
     - 3.0 to 5.6
     - 2.0 to 2.6
   * - Loop movement and smallest step, all 31 codes, one loop each (mV)
     -
     - 2.0 to 2.7, 2.6
   * - Threshold at codes -15 and +15 (mV)
     - -51.4, +47.0
     - -56.3, +53.8
   * - Clock to q for 5 mV, bench ``slicer_resolve`` under ``signoff run signoff/slicer.toml`` (ps)
     - 591.9
     - 593.5


The schematic's loop moves 1.0 to 2.1 mV on the same 13 codes, so the extracted slicer now
resets as fully as the schematic. In the schematic the wider switches take the 5 mV resolution
of ``rx_slicer_resolve`` at slow from 241.3 to 239.2 ps (300 ps or less) and add 5.6 fF to the
clock input, which is 24.3 fF.

The stages from ``outn`` and ``outp`` to ``q`` and ``qb`` are sized for the wiring that the layout puts on
their outputs (Table 10.3). Table 10.5 gives their widths. Each device keeps its fingers and its
place, so only the regenerative and latch rows grow taller, by 2.2 um in all. For a +-300 mV input
at slow, in a copy of the ``slicer_resolve`` deck on the extraction, ``q`` crosses mid-rail 397.8 ps
after the clock for a rising ``q`` and 379.4 ps for a falling one, against 463.4 and 440.5 ps at the
earlier widths (failure 11.8). The larger first drivers add about 1.5 fF of gate to ``outn`` and
``outp``, so in the schematic at slow the 5 mV input of ``rx_slicer_resolve`` now resolves in 253.6
and 250.9 ps (300 ps or less), against 239.2 and 236.5 ps. The trim sweep of ``rx_slicer_trim`` at
slow on the schematic is unchanged within 0.2 mV, at -89.4 to +102.4 mV over its seven codes.

Table 10.5. Widths of the output path (um, ``spice/rx_slicer.sp``, length 0.13 um)

.. list-table::
   :header-rows: 1

   * - Devices
     - Stage
     - PMOS
     - NMOS
     - Earlier PMOS
     - Earlier NMOS
   * - ``xmpd1``, ``xmnd1`` and mirror
     - first latch driver
     - 2.0
     - 1.0
     - 1.0
     - 0.5
   * - ``xmpe1``, ``xmne1`` and mirror
     - second latch driver
     - 3.6
     - 1.8
     - 2.4
     - 1.2
   * - ``xmpa1``, ``xmna1``, ``xmna2`` and mirror
     - SR latch set input and stack
     - 3.0
     - 4.0
     - 2.0
     - 3.0
   * - ``xmpa2`` and mirror
     - SR latch feedback
     - 2.0
     -
     - 2.0
     -
   * - ``xmpo1``, ``xmno1`` and mirror
     - output buffer
     - 3.0
     - 1.5
     - 2.0
     - 1.0


10.2 Lane on the extracted slicers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the slicer's layout key in ``signoff/dqbyte.toml``, the lane, the model's block runs and the
offset bench simulate the extracted slicer as both the even and the odd slicer of ``rx_dq``. The
committed parameter files ``model/parameters/*.json`` come from the model bench on it (``make
model-parameters``), and the model's trim loop settles at all three corners. Table 10.6 gives the
lane runs on the extracted slicers beside an earlier CI run, whose slicers were the
schematic without wire loads. The first column is the lane at slow on the slicer with the output
path of Table 10.5. The extracted columns at typical and fast were run with the earlier widths of
that path and have not been run again.

Table 10.6. Lane with extracted and schematic slicers (bench ``lane``, 144-bit bursts)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, extracted
     - slow, extracted, earlier output path
     - slow, schematic
     - typical, extracted
     - typical, schematic
     - fast, extracted
     - fast, schematic
     - Limit
   * - Read burst errors at the deserialiser output, of 144 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read eye height at the slicer input (mV)
     - 679.1
     - 671.7
     - 711.5
     - 774.5
     - 779.6
     - 806.9
     - 785.9
     - 100 or more at slow
   * - Read eye width at the slicer input (UI)
     - 0.786
     - 0.780
     - 0.776
     - 0.785
     - 0.784
     - 0.783
     - 0.783
     - 0.55 or more at slow
   * - Model height and width error against the transistors (%)
     - 10.5, 3.3
     - 11.5, 5.3
     - 5.9, 4.6
     - 1.7, 4.2
     - 1.8, 4.0
     - 4.5, 2.8
     - 1.5, 2.7
     - 20 or less
   * - Slicer threshold at trim codes -15, 0 and +15 (mV, model's block run)
     - -55.6, -1.7, +52.6
     - -56.3, -1.8, +53.8
     - -79.4, -0.2, +79.6
     - -67.5, -2.2, +63.8
     - -97.9, 0.0, +98.0
     - -80.8, -2.4, +77.3
     - -117.2, 0.1, +117.3
     -
   * - Even capture margin (ps)
     - 111.9
     - 50.2
     - 143.0
     - 229.9
     - 287.9
     - 325.2
     - 367.6
     - 100 or more (project row)
   * - Slicer clock-to-q at that bit (ps)
     - 427.3
     - 491.2
     - 398.3
     - 345.1
     - 287.1
     - 250.4
     - 206.5
     -
   * - CPU seconds of the lane, model and training included
     - 1274
     - 1519
     - 1380
     - 1550
     - 1430
     - 1475
     - 1385
     -


Both eye rows of the specification, which it states at slow on extracted slicers, are met with
679.1 mV and 0.786 UI, and the write and read bursts passed without error in every run of the
table. The even capture margin at slow is 111.9 ps, against the project's 100 ps. With the earlier
widths of the output path it was 50.2 ps, because the wiring on the latch drivers, the SR latch and
the output buffers (Table 10.3) added about 90 ps to the slicer's clock-to-q for a large input, and
the wider reset switches another 5 ps (failure 11.8). The extra wiring on the integrating nodes
dilutes each trim capacitor, so the trim span is about a third smaller than the schematic's, and
the trim step at slow is 2.75 to 5.15 mV a code (bench ``slicer_trim``, Table 9.3).

The offset bench at typical on the extracted slicers with the earlier widths of the output path
(``make offset``, 20 mismatch samples) leaves residual offsets of at most 3.76 mV on the even slicer
and 2.99 mV on the odd, against 15 mV, with final trims of -1 to +2 and -2 to +2 codes. It took 42
to 76 CPU seconds a sample, 1,178 for the 20, where that earlier CI run took 725 on schematic slicers.
The extracted slicer added about 8 CPU minutes to CI's offset bench and about six to its three
lanes.

11 Logic flow
-------------

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under ``$FLOW_HOME``)
on ihp-sg13g2, from ``rtl/`` with top ``phy_byte`` to a routed block. ``flow/run.sh`` runs
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` to the end of the flow in a fresh
folder, then times the routed design in one OpenROAD session at each of slow, typical and fast
(``flow/timing.tcl``). Each session loads that corner's Liberty alone, the flow's extracted
parasitics and ``flow/phy_byte.sdc``, and sets a derate of 0.95 early and 1.05 late on cells and
nets. The bench ``flow`` (``benches/flow.py``, a command bench with no corners) runs the script and
prints the detailed router's violation count and the worst setup and hold slack at slow and
fast, all read from the flow's and the script's reports, with the routed block's cells besides
fill, registers, cell area and the flow's own wall and CPU time. At each of the three corners it
also reads the late and early, rising and falling arrival of ``write_valid``, ``gate_en`` and
every ``write_data`` bit after the ``wclk`` port edge, prints their spread, writes those of
``write_valid`` and pin 0's ``write_data`` to ``launch.json`` in its run folder and prints the
largest difference from the committed ``flow/launch.json`` (``launch_file_error_ps``, row
``flow_launch_file``). A report that is missing or can't be
read fails the bench. The bench runs on 4 threads, or fewer where the process may use fewer
cores. It is a bench of ``signoff/dqbyte.toml``, so CI measures the six flow rows. ``make flow``
runs it alone (``signoff sim signoff/dqbyte.toml flow``), which needs Yosys with
its built-in ``read_slang`` and OpenROAD, and ``make flow-plot`` draws ``doc/plots/flow_layout.png``
from the routed GDS with KLayout (``doc/plots/flow_layout.py``, ``FLOW_GDS`` naming another GDS).

Table 11.1 gives the flow's settings that differ from the platform's.

Table 11.1. Flow settings (``flow/config.mk``)

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - SystemVerilog read by Yosys's built-in ``read_slang``
   * - ``CORNERS``
     - ``slow fast``
     - timing repair sees both Liberty corners (1.08 V, 125 C and 1.32 V, -40 C)
   * - ``ABC_AREA``
     - 0
     - ABC's delay script keeps each 2:1 multiplexer as one cell, where the area script splits it into three: 13,898 routed cells against 15,701 (failure 12.8)
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 50%, 0.60
     - 65% and 0.72 gave more violations at the same cost an iteration (failure 12.8)
   * - ``DONT_BUFFER_PORTS``, ``REMOVE_ABC_BUFFERS``
     - 1, 1
     - the ports drive static codes and the controller's registers; placement buffers only the nets over the fanout limit
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.6 on Metal2, 0.4 on Metal3, 0.3 on Metal4 and Metal5
     - Metal2 carries most of the pin access; the router's first iteration took 19 CPU minutes in place of 44
   * - ``PRE_GLOBAL_ROUTE_TCL``, ``DETAILED_ROUTE_ARGS``
     - ``flow/route_setup.tcl``, ``-min_access_points 1``
     - an antenna diode beside every input port, so that no diode is left to place after detailed routing and its second pass; one access point a pin in both pin-access searches, ten times faster on this block's cells and each routing iteration four times (failure 12.8)
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 holds on the clock tree
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - tree buffer names, clock balance and port delays from the built tree before timing repair
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     -
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells
   * - ``SKIP_REPORT_METRICS``
     - 1
     - the per-stage metrics doubled the time of floorplan and placement


11.1 Clocks and constraints
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 11.2 lists the clocks of ``flow/phy_byte.sdc``. Each has 0.10 ns of setup and 0.05 ns of
hold uncertainty, and the SDC carries the 5% derate too, so that the flow repairs against it.

Table 11.2. Clocks

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Period (ns)
     - Relation
   * - ``wclk``
     - port ``wclk``
     - 5
     -
   * - ``clk``
     - output of ``clk_root``
     - 10
     - generated from ``wclk``, divided by two
   * - ``rclk0`` to ``rclk7``
     - ports ``rclk[0]`` to ``rclk[7]``
     - 5
     - asynchronous to ``wclk``, ``clk`` and each other


``clk`` is divided in the logic, and the tree builder stops on a generated clock at a register's
own output, so ``flow/clock_root.tcl`` places a buffer, ``clk_root``, after the divider register
once synthesis is done, and the clock is created on its output. Port delays count from the
registers' mean clock arrival (``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``) once the tree is
built, and their minimum delays are 0. The exceptions are ``write_data`` and ``write_valid``,
which the serialisers take on the ``wclk`` net that drives the port. They are timed from the
port edge with the whole clock tree in front of their registers, and their output delays hold
each arrival inside the serialisers' window of section 1.4 (maximum delay the period less the
latest launch, minimum delay the earliest launch negated). Table 11.3 gives the budgets.

Table 11.3. Port budgets

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Outside the byte
   * - APB inputs and outputs
     - ``clk``
     - 20% of 10 ns each, because the read data is decoded from ``paddr`` within the cycle
   * - ``user_write_valid``, ``user_write_data``
     - ``clk``
     - 30% of 5 ns, because ``wr_pack`` takes them on ``wclk`` one word period after their clk edge
   * - other controller ports, codes and enables
     - ``clk``
     - 30% of 10 ns
   * - ``write_data``
     - ``wclk`` at the port
     - arrival 0.0 to 3.6 ns after the port edge, the window of ``ser8``
   * - ``write_valid``
     - ``wclk`` at the port
     - arrival 0.0 to 4.8 ns after the port edge, the window of ``ser_dqs``
   * - ``gate_en``
     - ``wclk``
     - 30% of 5 ns (its arrival against ``gate_ctl``'s capture is pending, failure 8.5)
   * - ``rst_n``
     - ``wclk``
     - 30% of 5 ns, no removal check
   * - ``read_data`` of each pin
     - that pin's ``rclk``
     - 30% of 5 ns


Each pin's Gray write pointer and FIFO words cross from its ``rclk`` to ``clk``, and the synchronised
reset reaches the FIFO's write side from ``wclk``. Both crossings are held to one strobe period
(5 ns) by ``set_max_delay -ignore_clock_latency``, with no hold check. The synchronised reset's
removal at the clk registers is not checked, because the same reset holds the divider and ``clk``
has no edge until a word period after the release. Its recovery is checked. The forwarded clock
``clk`` at its output port has no output delay.

11.2 Clock balance
~~~~~~~~~~~~~~~~~~

The tree builder balances each clock alone. The clk registers see the word clock's tree, the
divider's clock-to-q, ``clk_root`` and a tree of most of the block's registers, about 2.4 ns more
than the wclk registers at slow on the first logic, which left ``wr_pack``'s crossing, one word period long, 2.3 ns short of setup
(failure 12.2 in ``doc/failures.rst``). ``flow/clock_balance.tcl`` therefore runs after the tree is
built. It clocks the divider from the ``wclk`` port ahead of the wclk tree, and places
``sg13g2_dlygate4sd3_1`` and ``sg13g2_dlygate4sd1_1`` cells between the port and the tree until the
mean clock arrivals of the two clocks' registers agree at slow. In the CI run on 4ae81de it placed
three delay cells, which left the clk registers 0.109 ns ahead of the wclk registers on average at
slow on placement parasitics.

11.3 Results
~~~~~~~~~~~~

The datasheet's Table 8.1 gives the figures of the bench in the CI run of ``.ci/run`` on a clean
clone of commit 4ae81de, where it is part of ``signoff/dqbyte.toml``. The bench prints them as
``route_violations``, ``setup_slack_slow_ns``, ``hold_slack_slow_ns``, ``setup_slack_fast_ns``,
``hold_slack_fast_ns`` and ``derate_pct``, and every flow row was met. Timing uses the flow's own
extraction (OpenRCX with the platform's one set of rules) at both corners, not the slow corner's
maximum and the fast corner's minimum RC.

The run before it (clean clone of 500101a, the same logic and flow on 4 threads) gave the same
cells and slacks in 1,051 s and 2,523 CPU seconds, so the bench is back on 4 threads. Run alone
on 3 threads with other work on the machine, the same settings took 2,048 CPU seconds, most of it
in detailed routing, whose first three iterations re-route the whole block (failure 12.8). The
logic before its cuts (39,580 cells besides fill, 4,444 registers) took 8,518 CPU seconds
(failure 12.4), and failures 12.7 and 12.8 give what was cut and every floorplan and setting
tried. The flow is still over its 25 CPU minutes (pending ``flow_cpu``).

With the write ports held to the serialisers' windows, the write data's extra register stage
and the slicer trims' encoders, the bench on commit 7bbf10f (outside CI, 4 threads, datasheet
Table 8.2) routed 14,358 cells besides fill and 2,348 registers with no violation, met every
slack row (setup and hold 0.291 and 0.152 ns at slow, 2.126 and 0.031 ns at fast) and took
930 s and 2,341 CPU seconds. Its arrivals are the committed ``flow/launch.json``. A run of the
bench on the same commit on 2 threads gave the same arrivals (``launch_file_error_ps`` 0) in
1,345 s and 2,327 CPU seconds, and two runs on 3 threads of the logic before the trims'
encoders (commit aa03429) gave the same arrivals as each other.

The detailed router's count comes from its log's last iteration and is checked against the
entries of its report. The flow's ``make lvs`` fails as installed and was not run, and no DRC deck
beyond the router's own rules was run on the GDS. The database, DEF and GDS are not committed.

``doc/plots/flow_layout.png`` shows the routed block of the CI run on commit 4ae81de, Metal2 to Metal5
and the top metals of the power grid, drawn from its GDS by ``doc/plots/flow_layout.py``.

12 IBIS view
------------

The byte's IBIS view is ``ibis/abbot_pod.ibs``, one file holding the typical, slow and fast corners
as its typ, min and max columns. Its component ``abbot_pod_byte`` has the pins DQ0 to DQ7, DQSt
and DQSc (signals DQS_t and DQS_c) and the supplies VDDQ, VDD and VSS, with no lumped package,
because the package trace belongs to the channel model. DQ and DQS use the same cells. Every
DQ pin selects between the write and the read model through [Model Selector], and each strobe
pin between the write model and a strobe read model. The termination is carried in the [POWER
Clamp] table of a separate read model, which is the form that simulators of DDR-style memory
interfaces read, and the write model has the termination off.

Table 12.1 lists the three models.

.. list-table::
   :header-rows: 1

   * - Model
     - Model_type
     - State
     - Tables
   * - ``dq_write_40``
     - I/O_open_drain
     - six pull-down units at the pull-down code, termination off
     - [Pulldown], [GND Clamp], [POWER Clamp], [Ramp], rising and falling waveforms into 50 ohm to VDDQ and to VDDQ/2
   * - ``dq_read_odt60``
     - Input
     - four termination units on at the ODT code, driver off
     - [GND Clamp], [POWER Clamp], [Algorithmic Model] naming ``abbot_pod_rx.ami`` and ``abbot_pod_rx_x86_64.so``
   * - ``dqs_read_odt60``
     - Input
     - as ``dq_read_odt60``, for the strobe pins, without the algorithmic model
     - [GND Clamp], [POWER Clamp]


The [Pulldown] table runs from -1.28 to 2.52 V and the clamp tables from -1.28 to 1.28 V, in
steps of 0.04 V, with [POWER Clamp] voltages counted from VDDQ. The waveforms start at the data
input's edge and run for 1.5 ns in 5 ps steps. [Temperature Range] is 25, 125 and -40 C and
[Voltage Range] 1.20, 1.14 and 1.26 V. C_comp holds the units, their wiring (80 fF from ``tx_dq``
and ``rx_dq``) and the pad's protection (``pad_esd`` and ``rx_esd``). The channel model holds the
rest of the 200 fF of pad and ESD capacitance at the controller end (148 fF) and the whole of it
at the DRAM end, so that rest is left out of C_comp and of the decks that make the edge tables,
and a simulation with another channel must add it at the pad. The preamp's input gate is left
out of C_comp too. Its min and max are the smallest and largest of the three corners, as IBIS
asks. Vinl and Vinh are the nominal Vref of 0.70 VDDQ less and plus the 15 mV residual offset
that the specification allows after trim. DQS_t and DQS_c are received differentially. The
``dqs`` selector offers the write model and ``dqs_read_odt60``, and [Diff Pin] gives the pair a
vdiff of 15 mV, the same offset limit. The strobe receiver has no trim, and its offset has not
been measured.

12.1 How the file is made
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``ibis`` (``benches/ibis.py``, bench ``ibis`` of ``signoff/dqbyte.toml``) runs at every corner
on the schematic cells ``tx_predrv``, ``tx_pd_unit``, ``odt_unit``, ``pad_esd`` and ``rx_esd``, one
ngspice thread a deck and two decks at once. It takes these steps:

1. The logic's training in Icarus (``tests/rtl/logic_train.py``) on the committed model parameter file
   of the corner, ``model/parameters/{typical,slow,fast}.json``, gives the pull-down and ODT codes.
   The lane runs the same training on a model that it measures afresh, and both give the codes of
   Table 1.3 at all three corners.
2. The deck ``benches/ibis_iv.sp`` holds three copies of the pad's cells with their protection,
   with the driver on, with everything off and with the termination on. The secondary cell's
   core rail is taken as VDDQ, equal to VDD at every corner, because the view has one power
   rail. Each copy has its own VSS and VDDQ sense source,
   so one pad sweep splits the pad current by rail. [Pulldown] is the VSS current with the driver
   on less that with it off, [GND Clamp] the VSS current and [POWER Clamp] the VDDQ current of
   each model's state. A sweep is refused when the pad source's current does not return through
   the sense sources within 1e-4 of the largest current. C_comp is taken from an ``.ac`` run at
   800 MHz with the pad at 0.84 V.
3. The deck ``benches/ibis_edges.sp`` runs twice, into 50 ohm to VDDQ and to VDDQ/2. The
   predriver is driven from 400 ohm with 40 ps edges and drives the six pull-down units, with
   the four termination units off and the pad loaded as for C_comp. [Ramp] is the 20 to 80%
   edge into 50 ohm to VDDQ.
4. The tables are compared with the corner's column of the committed file. The figure
   ``table_error_pct`` is the largest difference over the nine tables, in percent of each
   committed table's span, and the project row ``ibis_table_error`` holds it at 2% or less.
   ``corners`` counts the columns whose every table holds numbers from a corner of this bench
   that the file's [Notes] name, and which differ from the typ column. ``vt_iv_low_error_mv``
   is the largest distance between the end of a falling waveform and the low level that the
   write model's I-V tables give into the same fixture.
5. At typical the bench copies the file and ``ibis/abbot_pod_rx.ami`` into its run folder, builds
   the receiver library there with ``ibis.ami.build`` and prints ``load_errors``, the count of
   errors and warnings that pyibis-ami 10.0.0 (pinned in ``requirements.txt``) logs when it loads
   the .ibs, together with those of ``ibis.ami.load_errors`` for the .ami and its library.

``make ibis`` runs the bench at the three corners and writes the file with ``ibis/generate.py``, which
reads it back and compares every column before it finishes. The extraction and comparison are in
``ibis/tables.py`` and ``ibis/ibs.py``, with their tests in ``tests/test_ibis.py``. Those tests include
a deck of plain resistors (``tests/cases/ibis_known.sp``) that gives a 40 ohm pull-down, a 60 ohm
termination and 1 pF through the same arithmetic, and a load of a written file in pyibis-ami with
a stand-in for the library's load check, which gives no error or warning.

The resistors of the kit warn in the sweeps that they are past their rated voltage at the ends
of the range. IBIS asks for the range, and those points only set how a simulator extrapolates.
The channels behind every figure of this description are the project's own models, and the view
claims no compliance with a standard.

12.2 Results
~~~~~~~~~~~~

Table 12.2 gives the figures of the bench on this tree, one ``signoff sim signoff/dqbyte.toml ibis``
run a corner on the schematic cells. The file had been written by ``ibis/generate.py`` from earlier
runs of the same decks at the same codes, which are the steps of ``make ibis``.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
     - Limit
   * - Pull-down and ODT codes from the logic
     - 24, 24
     - 15, 15
     - 7, 6
     -
   * - Pull-down at a 0.6 V pad, from [Pulldown] (ohm)
     - 39.93
     - 39.37
     - 39.90
     -
   * - Termination at a 0.84 V pad, from [POWER Clamp] (ohm)
     - 60.33
     - 59.73
     - 60.33
     -
   * - C_comp of the write and read models (fF)
     - 545.3, 406.0
     - 541.0, 400.5
     - 538.1, 421.2
     -
   * - 20 to 80% rise and fall into 50 ohm to VDDQ (ps)
     - 94.6, 113.2
     - 70.9, 83.1
     - 61.1, 62.5
     -
   * - Largest table error against the file (%)
     - 0.00016
     - 0.00015
     - 0.00014
     - 2 or less (project row)
   * - Falling waveforms' end against the I-V tables' low level (mV)
     - 0.045
     - 0.003
     - 0.0004
     -
   * - Columns from the transistor benches, counted in the file
     - 3
     - 3
     - 3
     - 3 (row at typical)
   * - Errors and warnings loading the .ibs, .ami and library
     -
     - not measured
     -
     - 0 (row at typical)
   * - CPU seconds of the bench
     - 52
     - 54
     - 56
     -


The typical CPU figure is the time of the ``signoff sim`` command, because the bench stops before
its own count. The machine was shared with other simulations, and other runs of the same decks
took 59 to 66 CPU seconds at slow and 52 to 66 at fast. The pull-down and termination figures agree with the bench ``zq`` of Table 7.2 to
0.01 ohm. The C_comp and edge rows are from ``make ibis`` on branch ami (bench ``ibis``, three
corners, schematic), after the channel's pad capacitor was taken out of the decks (failure 14.6)
and before the pads carried their protection. On that file the bench at typical (``signoff sim
signoff/dqbyte.toml ibis --corner typical``, schematic cells, 29.7 CPU seconds) gave
``table_error_pct`` 0.000146, 3 corners and ``load_errors`` 0. With the protection the clamp
tables carry the diodes' current and C_comp their capacitance, so the file is regenerated by
``make ibis`` after ``make model-parameters`` (failure 13.3), and the C_comp and edge rows of Table
12.2 are those of the file before it.

Earlier, with the receiver library in the tree, the bench at typical (``signoff sim signoff/dqbyte.toml ibis
--corner typical``, schematic cells, 54 CPU seconds) loaded the .ibs, the .ami and the library built
with g++ with no error or warning (``load_errors`` 0) and counted 3 columns from the transistor
benches, so the rows ``ibis_load_errors``, ``ibis_corners`` and ``ibis_table_error`` were met there. The
file was then regenerated by ``make ibis`` after the predriver change of section 8.1, so its edge
tables are of the present predriver.

13 AMI receiver model
---------------------

The DQ receiver ships as an IBIS-AMI model, a parameter file and a library built with g++ into
``ibis/``, beside the .ibs that names it. It
stands for the preamp from the pad to the slicer input and uses the lane model's preamp of
section 6.2 at each corner, the DC transfer f of the pad less Vref followed by two equal poles
that together give the measured -3 dB bandwidth. The channels that it has been run with are the
project's own models (section 6), and no compliance with a standard is claimed. The files are
listed in Table 13.1.

Table 13.1. Files of the AMI receiver model

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``ibis/abbot_pod_rx.ami``
     - reserved parameters, the corner selection and the reference, generated by ``ibis/ami_generate.py``
   * - ``ibis/abbot_pod_rx.cpp``
     - ``AMI_Init``, ``AMI_GetWave`` and ``AMI_Close``
   * - ``ibis/abbot_pod_rx_corners.h``
     - preamp tables of the three corners, generated by ``ibis/ami_generate.py``
   * - ``ibis/ami_generate.py``
     - writes the header and the .ami from the parameter files and the logic's trained Vref
   * - ``ibis/ami.py``
     - build with g++, load check in pyibis-ami, the model's pad, the eyes through the library
   * - ``tests/test_ami.py``
     - known-answer tests of the library, the load check and the eye


13.1 Functions and parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``AMI_GetWave`` takes the pad voltage (V), as an IBIS simulation hands it over, subtracts the
reference ``Vref`` plus ``Vref_Offset``, and returns the slicer input (V) through the whole DC
transfer and the two poles, which start settled at the first sample. The transfer limits at the
output limits of Table 13.3. ``AMI_Init`` must give a statistical simulation the same eye, so it
linearises the transfer at the signal level that the channel delivers. It forms the pad eye of a
PRBS7 stimulus of one unit peak to peak through the impulse matrix (the aggressors carry the same
sequence 42 and 84 bits later), and applies the secant gain of f between that eye's inner levels,
either side of the reference, then the two poles, to every column, the channel and up to two
aggressors. On a channel without ISI the pad eye is the whole swing, so the gain is the
large-signal gain at the trained swing (1.323 for plus and minus 0.36 V on the typical transfer
of the header). On the project's channel the inner levels sit near plus and minus 0.14 V, where
the secant gain of that transfer is 2.418, against its slope of 2.664 at zero input (failure
14.3). The message of ``AMI_Init`` gives the pad
eye and the gain. The impulse matrix is the pad's response to a stimulus step of one unit (one
bit value to the other). ``AMI_GetWave`` returns no clock times (the first is -1), because the
slicer is clocked by the strobe. A parameter string without a known corner or without ``Vref``
makes ``AMI_Init`` return 0 with a message that starts with ``abbot_pod_rx error:``.

The parameters are given in Table 13.2.

Table 13.2. Parameters of ``ibis/abbot_pod_rx.ami``

.. list-table::
   :header-rows: 1

   * - Parameter
     - Usage
     - Type
     - Value
   * - ``AMI_Version``
     - Info
     - String
     - 7.1
   * - ``Init_Returns_Impulse``
     - Info
     - Boolean
     - True
   * - ``GetWave_Exists``
     - Info
     - Boolean
     - True
   * - ``Max_Init_Aggressors``
     - Info
     - Integer
     - 2
   * - ``Ignore_Bits``
     - Info
     - Integer
     - 0
   * - ``Preamp_Corner``
     - In
     - String, format Corner
     - typical (typ), slow (min), fast (max)
   * - ``Vref``
     - In
     - Float, format Corner
     - 0.8514 (typ), 0.8038 (min), 0.8919 (max) V, the logic's trained pin 0 Vref (codes 33, 32, 33)
   * - ``Vref_Offset``
     - In
     - Float, format Range
     - 0, from -0.2 to 0.2 V, for margining


The preamp values of the library at each corner are given in Table 13.3. The gain, the poles
and the output limits are those of ``ibis/abbot_pod_rx_corners.h``, which ``ibis.ami_generate``
writes from the parameter files in the tree, ``model/parameters/{typical,slow,fast}.json``
(section 6). The bandwidths are those of the same parameter files.

Table 13.3. Preamp of the AMI library (``ibis/abbot_pod_rx_corners.h`` and ``model/parameters/*.json``, bench ``model``, schematic)

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
   * - Slope of the DC transfer at zero input (V/V)
     - 2.726
     - 2.664
     - 2.734
   * - Measured -3 dB bandwidth (GHz)
     - 1.726
     - 1.855
     - 2.029
   * - Each of the two poles (GHz)
     - 2.681
     - 2.882
     - 3.152
   * - Output limits of the DC transfer (mV)
     - -528, +610
     - -440, +534
     - -427, +523


13.2 Generation and build
~~~~~~~~~~~~~~~~~~~~~~~~~

``make ami`` runs ``python3 -m ibis.ami_generate``, which writes ``ibis/abbot_pod_rx_corners.h`` from the
three parameter files and ``ibis/abbot_pod_rx.ami`` with the Vref of the pin 0 code that the
logic's training (``tests/rtl/logic_train.py``) finds on each of them, then compiles
``ibis/abbot_pod_rx_x86_64.so`` with ``g++ -O2 -fPIC -shared -std=c++17`` beside the .ibs that names it
(ignored by git), and runs the load check. The trainings take about 70 CPU seconds a corner in
Icarus. Both generated files are committed with their generator, and tests fail when they no
longer match the parameter files, so ``make ami`` must follow ``make model-parameters``. The lane
bench compiles the library again in its run folder.

The load check (``ibis.ami.load_errors``) parses the ``.ami`` file with pyibis-ami 10.0.0, checks
the root name, the two reserved Booleans, the corner selection, ``Vref`` in volts at each corner
and ``Vref_Offset``, and loads the library with ``AMIModel`` at each corner. ``AMI_Init`` must
return the closed form of that corner's gain and poles on a unit impulse and a known aggressor
column within 1e-6 of the peak, and ``AMI_GetWave`` must return f of the pad less ``Vref`` on seven
flat levels within 1 uV. pyibis-ami's ``AMIModel`` drops the
return value of ``AMI_Init``, so ``ibis.ami`` reads the library's message instead (failure 14.2).

13.3 Eyes through the library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane measures two eyes through the library on the read burst's 144 bits and its two PRBS7
neighbours, at the ODT and pin 0 Vref codes that the logic found. ``AMI_GetWave`` takes the pad
that the model's own eye uses (``ibis.ami.model_pad``, the DRAM driver solved against the line,
the same sums as ``LaneModel.slicer_wave`` before its preamp), so its eye differs from the model's
only by the library, and equals it on the committed parameter files to the digits printed
(failure 14.5). The ``AMI_Init`` eye superposes the impulses that ``AMI_Init`` returns on stimuli of
plus and minus one half on the three lines, as a statistical simulation does. Its channel is the
superposed single-bit pulses, which stay 9 to 10% below the model's pad eye (failure 14.1). Each
impulse is the derivative of the step that the model's single-zero pulse sums to. The eyes are
measured with ``spicebench.measure``, as ``model.compare.model_eye`` measures the model's. The rows
``ami_height`` and ``ami_width`` hold the GetWave eye to the transistor eye within 20%, and the
project rows ``ami_init_height`` and ``ami_init_width`` hold the Init eye to it within 20% too.
Table 13.4 gives the figures.

Table 13.4. Eyes at the slicer input against the transistor eye (bench ``lane`` on commit b347f15, typical, transistors, schematic cells with the extracted slicer, 144-bit read burst)

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - Limit
   * - Transistor eye (mV, UI)
     - 739.2, 0.786
     -
   * - Model eye on the same bits (mV, UI)
     - 761.3, 0.752
     -
   * - ``AMI_GetWave`` eye on the model's pad (mV, UI)
     - 761.3, 0.752
     -
   * - ``AMI_GetWave`` height and width error (%)
     - 2.98, 4.32
     - 20 or less (rows ``ami_height``, ``ami_width``)
   * - ``AMI_Init`` eye, superposed on the same bits (mV, UI)
     - 686.2, 0.742
     -
   * - ``AMI_Init`` height and width error (%)
     - 7.18, 5.56
     - 20 or less (project rows ``ami_init_height``, ``ami_init_width``)
   * - Pad eye and gain that ``AMI_Init`` reports
     - 288.3 mV, 2.473
     -

The run (``signoff sim signoff/dqbyte.toml lane --corner typical``, 0 read and 0 write errors in
144 bits each, 1,197.9 CPU seconds with other work on the machine) printed 761.274 mV and
0.751747 UI for the GetWave eye and 686.173 mV and 0.742005 UI for the Init eye. The library build
took 2.4 CPU seconds and both eyes 0.79. The lane was not run at slow or fast with this library,
and the run was made before the pads carried their protection. From the committed parameter
files without ngspice (branch ami), the Init eye at slow and fast is 670.2 mV, 0.737 UI and
703.1 mV, 0.748 UI, and the GetWave eye equals the model eye (750.41 mV, 0.7597 UI and 770.90 mV,
0.7615 UI). On the same bits with GetWave fed the superposed pad, Init over GetWave is 0.9928 to
1.0010 at the three corners, where the small-signal Init of failure 14.3 gave 745.0 against
685.5 mV at typical.

``tests/test_ami.py`` holds the three checks that an SI engineer would make: the .ibs and .ami as
shipped load through pyibis-ami with the library built beside them, with no error or warning;
Init and GetWave agree within 5% in eye height, at the trained swing through a 50 ps RC at three
corners and on the channel at typical; and the pad wave itself, through GetWave with the file's
``Vref``, gives an open eye (above 900 mV, output mean under 100 mV) at three corners. Two planted
library bugs (``tests/cases/ami_init_gain_doubled.patch``, ``tests/cases/ami_getwave_no_reference.patch``)
are applied to a copy and must fail. Only ``ibis.ami`` has loaded the model. No commercial AMI
simulator has been run with it.

14 CI run and its cost
----------------------

The CI run of ``.ci/run`` on a clean clone of commit 0d2a3b6, with no other work on the machine,
ended ``SIGNOFF OPEN`` for ``dqbyte`` (58 of 59 rows met, the open one ``zq_nearer_codes``, faults 3
of 3) and ``SIGNOFF PASS`` for the slicer, with exit 0 and all 965 tests passed. It took 33 min 37 s
on 8 cores and 184 min 50 s of CPU, against 30 minutes and 150 CPU minutes (pending ``ci_wall``
and ``ci_cpu``). The run before it, on commit df97385 without the write ports' windows, the
serialiser in the read deck and the trim bench at every code, took 38 min 1 s and 212 min 54 s.
The dqbyte rows took 26 min 52 s and the planted faults 6 min 31 s after them. Signoff starts the
flow bench 11 min 34 s into the run, after the lanes, the offset samples and the strobe, model and
logic benches, and the flow takes 15 min 29 s. The lanes end 20 min 18 s into the run.

Table 14.1 gives the CPU seconds of each bench in that run, summed over its corners or samples.

.. list-table:: Table 14.1. CPU seconds by bench, CI run on 0d2a3b6
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
   * - ``lane``
     - 3 corners
     - 3,810 (1,244 to 1,290 a corner, bursts 3.2 to 3.4 a simulated bit)
   * - ``flow``
     - 1, on 4 threads
     - 2,129 (929 s of wall time)
   * - ``offset``
     - 20 samples
     - 1,564 (50 to 124 a sample)
   * - ``model``
     - 3 corners
     - 618
   * - ``slicer_trim``
     - 3 corners, and 3 more with the planted fault
     - 379, and 583 with the fault
   * - ``strobe``
     - 3 corners
     - 492
   * - ``logic``
     - 1
     - 258
   * - ``zq``
     - 3 corners
     - 156
   * - ``logic_train``
     - 1, and 1 more with the planted fault
     - 81, and 90 with the fault
   * - ``zq_offset``
     - 20 samples
     - 74
   * - ``ibis``
     - 3 corners
     - 62

The lane's read deck holds 2,155 devices, 220 of them in ``ser8``, and takes 5,747 to 5,824 time
points (pending ``lane_cpu``). The flow's detailed routing took one pass of 16 iterations with no
antenna repair (pending ``flow_cpu``). Every row of the specification from that run is in the
datasheet's figures table (``doc/datasheet_figures.rst``, generated from it).

15 Procedures
-------------

The README's two set-up commands, ``make lane`` and ``make test``, first install the packages
pinned in ``requirements.txt`` with pip into the Makefile's Python (``PYTHON``, ``python3`` unless
set). The Makefile's other targets are listed in Table 15.1.

Table 15.1. Make targets

.. list-table::
   :header-rows: 1

   * - Target
     - Action
   * - ``make lane CORNER=slow``
     - the lane at another corner, printing every figure of the bench
   * - ``make pytest``
     - the tests alone
   * - ``make channel``
     - regenerates ``channel/channel.sp``, runs its ngspice ``.ac``, redraws ``doc/plots/channel_loss.png`` and writes ``build/channel_dq.s6p`` (section 2)
   * - ``make plots``
     - redraws the eye plots from the typical lane that ``make lane`` leaves in ``build/signoff/dqbyte.sim.lane/spec/lane/typical`` (``python3 -m doc.plots.make_plots --run FOLDER`` for another)
   * - ``make logic``, ``make trace``
     - the logic bench, and the training trace (sections 5.4 and 5.5)
   * - ``make model-parameters``
     - regenerates the model's parameter files that the logic bench reads (section 6)
   * - ``make offset``, ``make offset-200``
     - the offset bench on the 20 mismatch samples of CI, or on 200 (section 9)
   * - ``make layout``, ``make layout-plot``
     - the slicer's GDS in ``build/layout/rx_slicer.gds``, and ``doc/plots/slicer_layout.png`` from it (section 10)
   * - ``make flow``, ``make flow-plot``
     - the logic through the OpenROAD flow, timed, and ``doc/plots/flow_layout.png`` from its GDS (section 11)
   * - ``make launch``
     - the flow bench, then its ``launch.json`` copied to ``flow/launch.json``, from which the lane launches the write ports (section 1.4)
   * - ``make ibis``
     - regenerates ``ibis/abbot_pod.ibs`` from the ibis bench at the three corners (section 12)
   * - ``make ami``
     - the AMI receiver's generated header and ``.ami`` file, and its library built into ``ibis/`` (section 13)

The generated tables are written from the ``values.csv`` that ``signoff run signoff/dqbyte.toml``
leaves in ``build/signoff/dqbyte/spec/``, each with the name of the run::

   python3 -m doc.datasheet_figures build/signoff/dqbyte/spec/values.csv --run "CI run of .ci/run on commit COMMIT"
   python3 -m doc.readme_results build/signoff/dqbyte/spec/values.csv --run "CI run of .ci/run on commit COMMIT"

The first writes the datasheet's figures table (``doc/datasheet_figures.rst``), the second Table 1
of the README, between its two markers.

The design benches of the blocks run while designing, for example
``signoff sim benches/gate.toml gate_timing --corner slow``. The gate timing bench also has the
crossed corners ``slow_cold`` and ``fast_hot_low``. They are not part of CI, and the
arithmetic inside their decks has no known-answer tests yet, so their figures are design
estimates until each bench enters ``signoff/dqbyte.toml`` with its tests. The strobe delay line has
done so with the bench ``strobe`` (Table 3.1). The design bench ``strobe`` of ``benches/strobe.toml``
still sweeps the whole strobe path one code at a time with in-deck arithmetic, and its figures
are estimates only.

