Design failures
===============

Each failure met while the lane was built is kept here with its symptom, cause, fix and the
run that showed it. Runs are named by bench and corner; all are schematic simulations.

1 Channel
---------

1.1 Vector fit of the delay-free line
   Symptom: the vector fit of each modal line, with its propagation delay taken out, left an RMS
   error of 0.7 to 1.4 with 10 and 11 poles. Cause: with the delay removed, the far-end reflection
   of the 100 mm line becomes non-causal, which a rational fit cannot follow. Fix: each mode is
   realised as an RLGC ladder of eight lossless T lines with lumped skin and dielectric branches
   between them. Run: ``channel/build_channel.py`` fit trials, typical (the channel has no corner).

1.2 Transient stall on the T lines
   Symptom: ngspice stalled at about 132 ps of the channel's pulse run. Cause: the T lines' own
   breakpoint control at default ``rel``. Fix: ``rel=10`` on every T line. Run:
   ``tests/test_channel.py`` pulse comparison.

1.3 Netlist loss short of the model at 800 MHz
   Symptom: an ngspice ``.ac`` of ``channel/channel.sp`` between 50 ohm ends gave 5.58 dB
   insertion loss and -25.34 dB far-end crosstalk at 800 MHz with the pads, where the model
   gives 6.03 dB and -25.89 dB (6.00 dB and -26.0 dB for the trace). The pulse comparison
   passed, with a peak error of 0.5% and an RMS error of 0.9% of the peak against its 3% and
   1.5% limits. Cause: the skin ladder had four corners over 3.5 decades, and its fit of the
   square-root impedance was 12% low in resistance at 800 MHz, while the three dielectric
   branches were 10% off. The Python copy of the ladder gave the same 5.58 dB, but it was only
   plotted, and nothing checked the netlist's own loss. Fix: the skin fit has two corners a
   decade from 1 MHz to 30 GHz and the dielectric fit one, each line has twelve sections
   instead of eight, and the trace subcircuits ``channel_dq_trace`` and ``channel_line_trace``
   stand apart from the pads. ``channel/netlist_ac.py`` runs the ``.ac`` of the netlist, and
   ``tests/test_channel.py`` holds the trace to 6.0 dB within 0.1 dB and -26 dB within 0.5 dB
   (now 5.98 dB and -25.96 dB) and the netlist to the model within 0.15 dB up to 1.6 GHz.
   A first fit with corners up to 100 GHz gave a 40 ns read deck at slow 10% more time points
   and 16% more CPU time than the old channel. With corners up to 30 GHz the same deck took
   3,496 time points and 253 CPU seconds, against 3,370 and 239 with the old channel. Over the repaired channel the
   lane at slow carried both 144-bit bursts with no error, with a read eye of 736 mV and
   0.78 UI at the slicer input and a write eye of 261 mV and 0.59 UI at the DRAM pad, against
   764 mV, 0.78 UI, 274 mV and 0.61 UI over the old netlist. Runs: ngspice ``.ac`` of
   ``channel.sp`` (``make channel``, no corner), the read deck of ``lane`` at slow cut to
   40 ns, and ``lane`` at slow (schematic).

1.4 Channel model found through an edited search path
   Symptom: the lane bench reached the channel model only by putting ``channel/`` at the head
   of ``sys.path`` when the read burst began, so every later import of the bench searched the
   channel folder first, and the model was loaded under another module name than in the tests,
   which loaded the file by its path. Cause: ``channel/`` was not a package. Fix: ``channel``
   is a package, the bench imports ``from channel import build_channel`` through its own root
   on the path, the tests import it the same way, and ``make channel`` runs the generator as a
   module. Run: found by reading ``benches/lane.py``, then ``pytest -q tests`` and ``lane`` at
   slow after the change.

1.5 Controller pad overshoot in writes
   Symptom: in the lane's write bursts the controller's DQ pad rose 0.18 to 0.20 V above VDDQ,
   highest about 3 UI after the burst when the line returned to idle. A reduced write deck at
   fast (``tx_predrv``, six ``tx_pd_unit`` at code 7, four ``odt_unit`` off, ``channel_dq`` with
   quiet neighbours, 60 ohm to VDDQ at the DRAM end, the pad held low for 4.5 ns and then released into 64 bits of PRBS7) peaked at 1.564 V, with
   an off leg's drain at 1.564 V, and at 1.311 V with a lossless 50 ohm line and the two 200 fF
   pads in place of the channel. The skin ladder's 73 nH a section below 1 MHz, against 2.6 nH
   of the line's own, was suspected, because the pulse check cannot see it. Cause: the channel
   model itself, not its realisation. The netlist's step from DC, taken from its own ``.ac`` on
   an FFT grid and compared with the model's through the same transform, agrees within 0.12%
   of the step after 6 ns on the through path (0.92% at the edge), within 0.01% of the peak on
   the crosstalk (8.1% at the edge, as in the pulse check) and within 0.10% at the near end
   (3.2% at the edge). Seen from the controller, the model's line presents about 86 ohm to an
   edge of a few nanoseconds (a near-end step of 0.633 of the source from 50 ohm, against 0.50
   for a lossless line), because the conductor loss that gives 6.0 dB at 800 MHz, 250 ohm/m at
   100 MHz against an inductive reactance of 199 ohm/m, raises the line's impedance below a few
   hundred MHz. The pad rises by the released 12 mA times that impedance. The ladder's low
   inductance is the model's own skin inductance at 1 MHz and below, where the model's is
   larger still. Shorting the two lowest skin blocks took the reduced deck to 1.477 V but put
   the netlist's step 6.3% off the model's, so it is not a fix. Fix: the ladder is kept, and
   ``channel/step_response.py`` holds the netlist's step to the model's in
   ``tests/test_channel.py`` (0.5% past 6 ns). The write burst prints the pad peaks and the
   largest gate and drain-source voltages of the pull-down and termination units, held to the
   kit's ratings by four rows. One termination unit on during writes would take the reduced
   deck to 1.477 V. It was not adopted, because every row holds without it. Runs: the reduced
   write deck at fast (schematic), ``python3 -m channel.step_response``, and ``lane`` at
   typical, fast and slow (schematic, 144 bits each way, no write or read error). At typical the
   DQ pad peaked at 1,394 mV, DQS_t at 1,342 mV and DQS_c at 1,341 mV, the pull-down units'
   largest gate voltage was 1,394 mV and drain-source 1,405 mV, and the termination units'
   1,298 mV. At fast the same figures were 1,463, 1,413, 1,412, 1,463, 1,479 and 1,350 mV, and
   at slow 1,323, 1,271, 1,270, 1,323, 1,325 and 1,238 mV.

1.6 One capacitor for both channel ends
   Symptom: once every controller pin carried ``pad_esd``, the controller end's pad capacitance
   could not be lowered by its 52 fF without changing the DRAM end too. Cause:
   ``channel/build_channel.py`` had one constant, ``PAD_F``, for every port. Fix: ``CTL_PAD_F``
   (148 fF, 200 fF less the 52 fF of ``pad_esd`` at typical) holds the controller ports (``ctl``,
   ``ctl_n1``, ``ctl_n2`` and the strobe line's ``ctl``), and ``PAD_F`` (200 fF) the DRAM ports.
   ``channel/channel.sp`` was regenerated with ``python3 -m channel.build_channel``, and only its
   four ``cpad_ctl*`` lines changed. Run: ``tests/test_pad_esd.py``, which holds each end's value
   in the model's admittance and in the netlist's text, so a swap of the ends fails.

2 Write path
------------

2.1 Flip-flop setup plus clock-to-q at slow
   Symptom: ``dff`` setup plus clock-to-q is 206 ps at slow against the 150 ps target (clock-to-q
   119 ps, setup 80 ps). Cause: four gate delays in the D-to-Q path of the transmission-gate
   master-slave flop. Fix: none yet. The 8:1 tree still carries 64 bits with no error at slow,
   so the target is open for a faster (true single-phase) flop. Run: ``dff_timing``, slow.

2.2 Write enable sampled on the wrong phase
   Symptom: at slow the write strobe came out one tCK late. Cause: ``ser_dqs`` sampled the write
   enable on ck270, which raced the ck270 edge at slow. Fix: the enable is retimed on ck90, which
   leaves about 690 ps of setup at slow and 145 ps of hold at fast. Run: ``ser_dqs_centre``,
   slow and fast.

2.3 Pad capacitance of the units
   Symptom: each pull-down unit puts 38 to 41 fF and each ODT unit 55 to 61 fF on the pad, about
   470 fF in all on the DQ pad against the 200 fF assumed beside the channel's own. The pad rise
   and fall then differ by 35% at slow (fall 134 ps, over the 120 ps target) and 23% at fast.
   Cause: drain junctions seen through the ballast. Fix: none yet; a narrower ODT PMOS is the
   first step, since its 0.84 V to VDDQ/2 error of 0.7% leaves room. Run: ``driver_edge``, three
   corners.

2.4 Word-clock phase after reset
   Symptom: with reset released in four successive 800 MHz cycles, the word clock starts in
   four phases 1250 ps apart (spread 3750 ps at typical, slow and fast). Cause: the two reset
   flip-flops in ``ser8`` release the dividers cleanly on an 800 MHz edge, but which edge
   depends only on when reset rises, and nothing marks a four-cycle frame. Fix: open. The logic's
   100 MHz clock must be derived from the word clock (pending as ``clk_from_wclk``), so that
   the crossing holds whatever phase the word clock takes. Run: ``ser8_reset_phase``, three
   corners.

2.5 Pull-down on between bursts
   Symptom: in the lane's read burst at typical, with ``ser8`` on the running phases fed the
   byte that ``wr_pack`` sent between bursts (0x00), the DQ pull-down's gate sat at 1,211 mV and
   the pad between 0.31 and 0.53 V, 67 of 144 bits were wrong at the deserialiser, and the bench
   stopped because the even slicer never switched. After the write burst DQ at the DRAM settled
   at 543 mV. The same lane with the serialiser's output held high read 0 of 144 wrong with a
   687 mV eye. Cause: ``wr_pack`` sent zero bytes whenever it had no burst word, and the inverting
   ``tx_predrv`` turns the six pull-down units on for a 0. Neither ``tx_dq`` nor ``lane`` has an
   output enable, so the controller's own 40 ohm held DQ low against the DRAM. The read deck had
   held the predriver's input high through 100 ohm and the write deck had padded its burst with
   words of ones, so no bench took the serialiser's input from the logic. Fix: ``wr_pack`` sends
   bytes of all ones whenever it sends no burst word, reset value included. The logic's training
   run on the model reports pin 0's byte outside the bursts, the read deck runs ``ser8`` with its
   word inputs held at that byte, and the write deck pads its burst with it. The row
   ``read_dq_driver_off`` holds the DQ pull-down's gate below 100 mV over the read. Runs:
   ``lane`` at typical on 90d19d2, the fault, with its figures read from the run's waveforms by
   the bench's own functions, since the bench stopped, and on 8d5f352 for the held output; after
   the fix ``lane`` at slow, typical and fast on 6b23dfb, idle byte 0xFF, gate drive 17.6, 14.4
   and 13.2 mV, every lane row met, 144 bits each way, and the logic bench with 26 cases and
   no failure.

2.6 Write strobe one tCK late at the routed logic's launch
   Symptom: with ``write_valid`` and ``write_data`` launched at the routed block's port arrivals
   (``write_valid`` 1.30 ns late at typical and 2.04 ns at slow, flow of 6b23dfb), the DRAM's
   first strobe edge fell on bit 2 of the write burst at typical and slow and 72 of 144 write
   bits were wrong. Cause: ``ser_dqs`` took ``write_valid`` on the ck90 edge 1.56 ns after the ck0
   edge that made ``wclk``, so the enable had to arrive within 0.8, 1.0 and 1.0 ns of the ``wclk``
   edge at slow, typical and fast (enable windows -0.2 to 0.8, 0.0 to 1.0 and 0.0 to 1.0 ns). The
   routed logic delivers ``write_valid`` 0.79 to 2.04 ns after the port edge over the corners,
   because the clock-balance cells and the tree sit in front of its output registers (1.65 ns of
   insertion at slow), and the arrival moves by about one ck90 period over the corners, so no
   fixed ck90 edge covers it. The lane had launched both ports 300 ps after the edge, the flip-flop's
   clock-to-q alone, and the flow counted them from the registers' mean clock arrival with 30%
   of the period outside, so it reported 3.0 ns of slack. Fix: ``ser_dqs`` takes ``write_valid``
   on the rising ``wclk`` edge from ``ser8`` that launches the first data word, and its ck90 chain
   retimes that flip-flop's output as it retimed the enable before. ``wr_pack`` keeps
   ``out_valid`` where it was and passes its bytes through one more register, so ``write_valid``
   rises one word before the first data word. One register stage of 64 flip-flops delays the
   training bytes and the user words alike, where holding both halves of the user word on the
   clk_phase edge and stepping the pattern later would need the same 64 more flip-flops and 128
   enable multiplexers. The enable's window is now 0.0 to 4.8 ns at every corner and the data
   keep theirs (0.0 to 3.6, 4.0 and 4.2 ns). ``flow/phy_byte.sdc`` times both ports from the
   ``wclk`` port edge with the tree's insertion and holds them to the windows common to the
   corners, the lane launches them from ``flow/launch.json``, which the flow bench writes and
   checks (row ``flow_launch_file``), and the row ``write_strobe_on_bit0`` holds the first
   strobe edge on bit 0. Runs: ``lane`` at typical and slow on 26bd2b9, the fault; design bench
   ``write_window`` at three corners on the design before the fix (0.2 ns steps) and on
   aa03429; after the fix ``lane`` at three corners on aa03429 with that commit's
   ``flow/launch.json``, the first strobe edge on bit 0 and no write error in 144 bits, and the
   flow bench (no route violation, setup and hold slack 0.340 and 0.137 ns at slow and 2.140
   and 0.026 ns at fast, 2,928 CPU seconds on 3 threads).

3 Read path
-----------

3.1 Slicer resolution and clock-to-q at slow
   Symptom: a 5 mV input resolved in 350 ps at slow against the 300 ps target, and clock-to-q was
   up to 601 ps. The opposite sign resolved in 282 ps. Cause: the integrating nodes carried the
   unselected trim capacitors, whose sources and drains the decode NANDs hold at VDD, and the
   4 um input pair and tail gave little current to discharge them. At code 0 the NAND of the
   positive side holds its capacitors through two PMOS devices and that of the negative side
   through one, so the positive side was the more heavily loaded. Without the trim capacitors
   the slicer resolved in 276 ps either way. Fix: input pair and tail of 8 um, trim capacitors
   of equal 0.4 um fingers (two thirds of the former area) and decode NANDs scaled with their
   capacitors (entry 6.4), which load both sides equally. A 5 mV input now resolves in 251 and
   248 ps at slow and 191 ps at typical, and clock-to-q is 502 ps at slow. A NAND latch driven
   straight from the regenerative nodes was tried and dropped, because its state-dependent load
   held one node at 0.65 V and the latch did not flip. Runs: ``rx_slicer_resolve``, typical and
   slow, before and after; sizing variants in a stand-alone copy of the same deck at slow.

3.2 Vref ripple from the preamp
   Symptom: with 1010 data on the pad, Vref rippled 8.8 mV peak to peak at code 63 (``rx_vref``)
   and 10.4 mV at code 32 with both slicers clocked (``vref_ripple``), at typical, against half an
   LSB (3.8 mV). Cause: kick-back from the reference side of the preamp's input pair. The pad's
   full swing switches the pair completely, the tail follows the pad by about 0.3 V, and the
   reference device gives up its channel and overlap charge as it turns off, while its drain rise
   adds more through the gate-drain capacitance. The first part comes with the pad edge, the second
   as slowly as the output settles. Attempts: cross-coupled neutralisation alone, on the 16/0.3 um
   pair, left the early charge in place and overshot the late one, giving 7.2, 9.4 and 15.7 mV at
   typical with 5, 10 and 20 fF. A 6.9/0.13 um pair alone gave 3.5 mV at typical but a gain of 1.27
   to 1.75 at a 0.60 V common mode, where its higher threshold leaves the tail in triode. Fix: an
   input pair of 10.4/0.13 um, with 3.6 times less gate area than before, and about 5 fF of cmim
   from each input to the opposite drain, which draws back the late charge as that drain falls. The
   ripple is now 2.0 to 2.5 mV at code 32 and 2.2 to 2.6 mV at code 63 at typical, slow and fast
   (row ``vref_ripple``), and the least DC gain from 0.60 to 1.08 V is 2.09 at slow. Runs: the
   ``vref_ripple`` deck at typical, and ``preamp_cm`` and ``rx_preamp_ac`` at typical, slow, fast,
   slow_cold and fast_hot_low, for each preamp tried, in ngspice with the kit's corner libraries
   outside signoff; ``vref_ripple`` through signoff at typical, slow and fast, and ``preamp_cm`` at
   all nine corners, for the fix.

3.3 Floating plates in the strobe delay stages
   Symptom: the first strobe edge after idle came about 215 ps late. Cause: the bottom plate of an
   unselected cmim unit floated and charged while the strobe was idle. Fix: a small PMOS ties an
   unselected unit's bottom plate to its top plate. Run: ``strobe`` (delay sweep), typical.

3.4 Strobe-only delay larger than planned
   Symptom: the strobe-only delay at code 0 (s0) is about 1.6 UI at fast, 2.2 UI at typical and
   3.2 UI at slow, against about 0.6 UI and 1.5 to 2 UI in the plan. Cause: the gate cell stands
   twice in the path (as the gate and as the output splitter), and the unselected units load
   every node. Fix: none yet. The eight-edge read preamble keeps bit 0 sampled up to a slip of
   eight bits. Run: ``strobe``, three corners.

3.5 Idle current of the parked strobe converter
   Symptom: with ``en`` low, the bias, two preamps and the strobe converter drew 136 uA from VDD
   at typical (88 uA at slow, 195 uA at fast), where the bias and the preamps alone drew 22 nA.
   Cause: with the receivers off the preamp's outputs rest at VDD, both input pairs of the
   converter conduct, and the complement mirror's diode current ran through ``xmnb2`` into the
   parked ``ob`` and its pull-down. The cell had done so since it was first drawn, and no bench
   loaded the bias with the converter. Fix: PMOS headers (16/0.13 um) between VDD and each
   mirror, on while enabled. Pulling the tail nodes to VDD while disabled was tried first and
   left 139 uA, because the pair then conducts from the tail node into ``ob``. Headers of 6 um
   moved the duty error at the slicer clocks by +6 to +18 ps (24.8 ps at slow_cold), those of
   16 um by +1 to +7 ps (12.8 ps at slow_cold). ``rx_bias_start`` now loads the bias with the
   converter and a ladder and gives 68 nA off at typical (999 nA at slow, 10 nA at fast). Runs:
   ``rx_bias_start`` (``benches/rx.toml``) on branch bias, a stand-alone operating point of its
   deck, and path runs of ``benches/strobe.py``.

4 Lane bench
------------

4.1 Unit codes tied to floating nodes
   Symptom: the stand-in search gave 264 ohm for the pull-down unit at code 31, against 191 ohm
   on the unit bench. Cause: the search deck wrote the trim levels as numbers in the pin list,
   which ngspice reads as node names, so every trim gate floated. Fix: trim pins are tied to the
   vdd node or to ground. Run: ``lane``, typical, unit deck.

4.2 Strobe code sweep too slow
   Symptom: one transient per code of the 64-code delay line took about 8 CPU seconds each, and a
   deck with 64 copies of the line took 2 GB and over ten minutes. Cause: each copy holds about
   250 transistors and 105 cmim units. Fix: the lane simulates code 0, the six single-bit codes and
   code 63, builds the other codes from the bits' increments, and prints the error of that sum at
   code 63. Run: ``lane``, typical, strobe deck.

4.3 Lane cost per time point
   Symptom: a 30 ns run of the whole lane took ten CPU minutes, 86 ms a time point. Cause: about
   1,800 PSP transistors evaluated at every iteration with a 5 ps step limit. Fix: the write deck
   holds only the write side and the read side's terminations; the step limit is 20 ps; the word
   clock's phase is taken from the serialiser alone; the write burst, the strobe sweep and the
   read probe run side by side. The lane still costs about 5.2 CPU seconds a burst bit against the
   one second planned, about 27 ms an iteration in the read deck. Run: ``lane``, three corners.

4.4 Receiver bias still starting during the burst
   Symptom: in the first read probe the slicer input grew from 0 to 0.5 V over the first 29 ns,
   and the first preamble edges never left the strobe receiver. Cause: the bench switched the
   receivers on at 0.2 ns, and ``rx_bias`` takes about 70 ns to start. Fix: the read bench
   holds the receivers and terminations on from the operating point; start-up belongs to the
   wake figure. Run: ``lane``, typical, read probe.

4.5 Word data launched in the wrong half of the word clock
   Symptom: the DRAM captured the write burst four bits late (59 errors in 124 compared bits).
   Cause: the bench changed the word data midway between word-clock edges, but the first mux
   stage of ``ser8`` takes its inputs in the first half of the period, as from flip-flops on the
   word clock. Fix: the bench changes the data 300 ps after each word-clock edge. Run: ``lane``,
   typical, write burst.

4.6 Waveform cut short by the print precision
   Symptom: the waveform reader refused the write waveform as truncated, ending at 141.467 ns
   against a stop time of 141.4672 ns. Cause: the decks set ``numdgt=7``, so the last time point
   was printed with too few digits. Fix: the decks keep signoff's ten digits, and stop times are
   rounded up to 0.1 ns. Run: ``lane``, typical, write burst.

4.7 Lane CPU time over its budget with three corners side by side
   Symptom: in CI the lane, model runs and training included, cost 1,773, 1,878 and 1,963 CPU
   seconds at slow, typical and fast, against the plan's 1,800 a corner. Run alone, one corner at
   a time, the same bench cost 1,480 to 1,563 seconds. Cause: the read burst evaluates about 1,900
   PSP devices at every time point, and with three corners and their side runs on eight cores each
   evaluation takes longer. Fix so far: the searches that the model replaces (unit codes, strobe
   line, read probe) and the serialiser that sits idle in every read deck were dropped, which
   took the transistor part of the lane at typical from 1,665 CPU seconds to about 1,270, with
   the model runs and the training (about 215 seconds) added beside it. Second attempt: the first
   Newton solve of the burst decks' operating point always failed and gmin stepping followed, so
   the decks now go straight to gmin stepping (``noopiter``, 20 CPU seconds less a deck, the same
   flip-flop states). The decks take a truncation error factor of 12 (``trtol``) in place of 7,
   which cost 8% fewer CPU seconds on a 30 ns part of the read deck at typical, with every
   slicer-input crossing within 0.4 ps of the default's. The write burst starts on the first
   word-clock edge after reset with one idle word in front, 10 ns less. The eye moved by 0.2 mV
   and 0.0002 UI at typical. In the next CI run the lane cost 1,631, 1,597 and 1,709 CPU seconds
   at slow, typical and fast (read 1,028 to 1,135, write 420 to 441), within the plan. Runs:
   ``lane`` at three corners alone and in CI, schematic; 30 ns and 8 ns parts of the typical read
   deck with each option apart.

4.8 Even capture not measured in the first lane runs
   Symptom: the first lane runs with the even capture row ended with an error after both bursts
   had passed, at typical and slow. Cause: the flop's setup deck did not log its analysis time,
   which the bench reads for every deck, and the read deck had not saved the even slicer's output
   or ``dqs_db``. Fix: the setup deck calls ``rusage``, and both nodes are saved. The names were
   checked on a 20 ps run of the read deck before the lanes were run again. Runs: ``lane``,
   typical and slow, schematic.

4.9 Lane CPU time over its budget with the flow in CI
   Symptom: the plan gives the lane 15 CPU minutes a corner, the bursts at 2 CPU seconds a
   simulated bit, so that CI can hold the logic's flow within 150 CPU minutes. A lane run at
   typical on the tree before this change, with other simulations sharing the machine, cost
   2,349 CPU seconds, 1,501 of them in the read burst and 468 in the write burst (6.8 s a burst
   bit). Cause: the read deck evaluated 2,870 compact-model devices at every Newton iteration,
   among them six pull-down units per pad and four termination units per pad evaluated one by
   one, and the strobe serialiser toggling on the running phases with its outputs held high.
   Fix: units in parallel that share every net are one instance with ``m`` (6 or 4), which gave
   figures equal to every printed digit on stand-alone decks at a quarter of the CPU; the DQS
   serialiser left the read deck, its outputs held at their idle level through 100 ohm, and the
   row ``read_dqs_driver_off`` is measured on ``ser_dqs`` and both DQS drivers on the running
   phases in a short deck of its own (``benches/lane_dqs_idle.sp``); the gate enable is launched
   a whole number of tCK earlier, right after the read side's reset. The read deck now holds
   2,144 devices and the write deck 547 (from 1,123). The lane then cost 1,711 to 1,817 CPU
   seconds at typical and 1,672 at slow on the shared machine, read burst 987 to 1,059 and
   write burst 214 to 289 (4.2 to 4.7 s a burst bit), with every lane row met as before. The plan's
   2 s a bit is not reached: the read deck's devices all carry signal or load, a third of them
   (743) are the two extracted slicers and the Vref ladder, and the time goes into evaluating
   them (82 time points a ns, 3.7 Newton iterations each). The next cut is the model's slicer
   threshold run, 202 of the lane's 328 CPU seconds of block runs. Runs: ``lane`` at typical
   (twice) and slow, extracted slicers, beside a run of the tree before the change under the same
   load; stand-alone decks of four ODT units against ``m=4`` and six pull-down units against
   ``m=6``.

4.10 Strobe gate's latch left open by the operating point
   Symptom: the first typical run of the shortened read deck gave ``read_false_edges`` = 1, with
   every other read figure within 0.1%. The extra edge was a fall of ``dqs_d`` at 3.65 ns, before
   the gate enable. Cause: the enable latch of ``dqs_gate`` has no reset, and the deck's
   operating point left it open while the strobe floated, so the receiver's drift passed to the
   deserialiser. Fix: the read deck starts that latch closed (``.ic`` on its node), as the
   previous read's postamble leaves it. In silicon the latch powers up in either state, so one
   stray edge can reach the deserialiser after reset, before the first read. No word is lost,
   because the deserialiser restarts its count at every gate opening, but a reset on the latch
   would make the idle state a property of the design (pending ``dqs_gate_power_up``). Runs:
   ``lane`` at typical, and a 4.5 ns part of its read deck outside signoff.

4.11 DQS idle deck counted ringing as strobe edges
   Symptom: the first run of the DQS idle deck failed its own check with 11 rising strobe edges
   at the pads, against 8. Cause: rises were counted through zero difference, where the pads sit
   while the strobe floats. Fix: rises are counted through +0.1 V. Run: the DQS idle deck at
   typical outside signoff.

4.12 Bursts' time points set by source breakpoints
   Symptom: the typical read burst took 9,405 accepted time points for 112 ns, 84 a ns, where
   its 20 ps step limit allows 50, and a quarter of its steps were 4 ps or shorter. Cause:
   every corner of a pulse or PWL source is a breakpoint after which ngspice cuts its step to a
   tenth, and the four 800 MHz clock phases alone give eight corners every 1.25 ns for the whole
   run, in decks where they only drive ``gate_ctl`` (read) or the serialisers (write). Fix: the
   four phases of every lane deck are behavioural sources with the pulse sources' trapezoid
   through the same 50 ohm (``benches/clock_phases.sp``, within 9e-15 V of the pulse sources),
   and the bench DRAM's pull-down controls are behavioural PWL sources too. The typical read
   burst then took 5,773 points and the write burst 5,633 (6,779 and 6,406 with the clocks
   alone), and on the read deck's first 25 ns, run side by side, Newton iterations fell by 21%
   and CPU seconds by 21% for the clocks alone. Every lane row was met at typical, and at slow
   with the clocks alone. The eye height at typical moved from 748.3 to 739.3 mV. Against a
   5 ps step reference of the first 25 ns, the 20 ps deck's strobe edges at ``dqs_d`` were
   already 6.2 ps late on average, and the two changes add about 1.3 and 1.4 ps, so the even
   capture margin is known to several ps. A behavioural PWL continues its last segment past its
   last point where a PWL source holds its value, so the first control ran away after the burst
   in ``tests/test_driver_controls.py``; every control now ends with a flat point 1 us after its
   last. Runs: ``lane``, typical (all three decks) and slow (clocks alone), extracted slicers,
   and the 25 ns cuts of the typical read deck outside signoff.

4.13 Extracted slicer simulated finger by finger
   Symptom: the extracted ``rx_slicer`` holds 204 MOS devices where its schematic holds 53, so
   the read burst's two slicers took about a fifth of its device evaluations and the model's
   slicer threshold deck (13 slicers) 2,652 devices. Cause: the extraction writes every gate
   finger of a multi-finger device as a device of its own, and ngspice evaluates each. Fix:
   where a corner has no mismatch, the benches simulate a copy of the cells in which the
   fingers that share all four nets, the model and every parameter but the junction areas and
   perimeters are one instance with ``m``, taking their mean junction figures
   (``spicebench/fingers.py``): 73 devices a slicer. Mismatch samples keep every finger, because
   each draws its own mismatch. The merged netlist gives the same operating point to every
   printed digit, and ``tests/test_fingers.py`` holds the currents of a merged pair against the
   fingers to 1e-6 with the kit's models. The threshold deck alone took 28.5 CPU seconds in
   place of 83.2, run side by side, with the thresholds within 0.38 mV of each other (the
   search resolves about 0.35 mV). Runs: the model's threshold deck at typical, both netlists;
   ``model`` and ``lane`` at typical.

5 ZQ calibration
----------------

5.1 Comparator offset over its target
   Symptom: the first ``zq_comp`` showed 1.98 mV sigma of input offset over 20 mismatch samples,
   about 6 mV at 3 sigma against the 3 mV target. Cause: the latch's regenerative pair at
   minimum length (about 0.13 um2 a device) was divided only by a preamp gain estimated at 6,
   and the preamp pair was 16 um2 a device. Runs with mismatch on one group of devices at a time
   gave the preamp pair and the latch about equal shares, and the rest under 0.1 mV. Fix: preamp
   loads of 50 kohm (gain 8.9 at typical), a preamp pair of 48 um2 a device, latch devices of 2
   to 4 um2 at 0.5 um length, and a divider of two 400 um2 rppd resistors. Now 0.74 mV sigma,
   and the 3 sigma band about the mean is -2.47 to 1.99 mV. Run: ``zq_offset``, typical, 20
   samples.

5.2 Offset read before the latch had resolved
   Symptom: the same 20 samples gave 2.0 mV sigma when the offset bench stopped 1.5 ns after the
   comparator clock, against 0.74 mV when it stopped 3 ns after it. Cause: within a fraction of a
   millivolt of the threshold the latch takes over a nanosecond to resolve, and the bench read the
   SR latch's previous state. Fix: the bisection reads ``q`` 3 ns after the clock edge. The loop
   itself reads the comparator two clk cycles (20 ns) after its clock. Run: ``zq_offset``,
   typical, 20 samples.

5.3 ZQ end code at a crossing moved by one
   Symptom: once the comparator's input carried ``rx_esd``, the ``zq`` loop at typical ended on
   pull-down and ODT codes 14 and 14 instead of 15 and 15 (39.97 and 60.65 ohm, against 39.37 and
   59.73 ohm), and the logic's codes on the model moved the same way. Cause: the comparator's
   kickback now reaches its gate through 242 ohm and a smaller capacitance, which moved the
   model's comparator offset by one step of its 0.16 mV bisection, from -0.39 to -0.23 mV. On the
   model's units the pad node at code 14 is 599.75 mV, 0.25 mV below VDDQ/2, so the trip point
   moved across it. No fix: both codes border the crossing, ``zq_model_codes`` is met, and
   ``zq_nearer_codes`` stays pending with 1 miss at typical instead of 2. Run: ``zq`` at typical
   (schematic, 59 CPU seconds) with the protection and on the commit before it.

6 Lane model
------------

6.1 Pad waveform from superposed edge responses
   Symptom: the first model read 26 errors in 144 bits at its best strobe phase, where the
   transistor lane reads none. Cause: the DRAM's pull-down changes the line's termination. With
   the driver on, the pad settles with a tail of about 100 mV over 16 ns through the channel's
   skin-effect ladder; with it off, the pad is within 5% in 4 ns. Rise and fall responses with
   unequal tails, superposed, drift away from both levels over a burst. Fix: the DRAM's pull-down
   is modelled as a conductance against the line's measured response to a current step, solved
   sample by sample, and the pads follow from the resulting current. The model's DQ pad is then
   within 10 mV of the transistor pad for one zero bit on each line (``check_pad_error_mv``).
   Run: ``model``, typical, decks ``inject_*`` and ``dq_check``.

6.2 Preamp crossings early with one pole
   Symptom: with the DC transfer and one pole at the measured 2.8 GHz bandwidth, the model's
   slicer-input crossings came 13 to 17 ps before the transistors'. Cause: the preamp has a
   second pole near the first. Fix: the bandwidth is taken as two equal poles that together give
   the measured -3 dB frequency, which leaves 2 ps. Run: ``model``, typical, deck ``dq_check``.

6.3 Preamp transfer in a transient
   Symptom: during a pad step the transistor preamp's output sits 20 to 30 mV nearer zero than
   its DC sweep gives, for inputs of -150 to -250 mV. A ramp at 10 mV/ns follows the DC curve.
   Cause: a slow memory in the preamp, most likely its tail current set through the bias line
   from ``rx_bias``, whose loop recovers in tens of nanoseconds. Fix: none. The model keeps the
   DC curve and its slicer input stays within about 11 mV RMS of the transistors over the check
   run. Run: ``model``, typical, deck ``dq_check``.

6.4 Slicer trim not monotonic at the 7-to-8 carry
   Symptom: the slicer's threshold at signed code 7 was 64.9 mV and at code 8 55.7 mV, at the
   slicer input. The single-bit codes stepped the threshold by 12.6, 23.1, 39.6 and 58.0 mV, and
   code 15 by 106.1 mV against 133.3 mV for the sum of its bits. Cause: a selected capacitor's
   charge flows through its decode NAND, and every NAND had the same 0.6 um devices, so the larger
   capacitors lagged the integration and gave less than their share. Fix: each NAND has one 0.6 um
   finger for every unit capacitor of its bit, and each capacitor is made of equal 0.4 um fingers.
   All 31 codes then step the threshold upward, at slow from -66.5 to +67.2 mV with steps of 2.7
   to 6.5 mV (code 7 at 42.2 mV, code 8 at 46.2 mV) and at typical from -84.8 to +84.9 mV, steps
   of 4.1 to 7.7 mV. The model keeps its table from the single-bit codes mapped through codes 7
   and 15, because code 15 still gives less than the sum of its bits. Runs: the model's
   tracking-loop deck at all 31 codes, slow and typical, at the preamp's output common mode;
   ``rx_slicer_trim`` at slow (-83.1 to +92.8 mV) and typical (-86.3 to +99.2 mV).

6.5 Slicer threshold sweep too slow
   Symptom: the design bench's triangle ramp of 250 ns took about 25 CPU seconds a trim code.
   Cause: 200 slicer clocks a code at 3.2 mV a clock. Fix: each slicer sits in its own tracking
   loop, whose step shrinks from 8 mV to 1 mV a clock, and the 13 measured codes run in one
   28 ns deck (about 50 CPU seconds at typical). Run: ``model``, typical, deck ``slicer_trim``.

7 Logic
-------

7.1 Even and odd slicers swapped at odd slips
   Symptom: with unequal slicer offsets, the trims moved with the offsets instead of against
   them, and the even trim answered the odd slicer's offset. Cause: the checker scored even and
   odd errors by the parity of the burst bit, but at slip k bit n is deserialiser sample
   n + 8 - k, so the even slicer takes the bits of k's parity. Fix: ``prbs7`` takes the parity of
   the stored slip. Run: logic bench, ``slicer_offsets_both_orders``, typical parameters.

7.2 No trim switch where the even and odd eyes differ
   Symptom: parked on its pin's lower failing Vref code, one slicer passed at every trim code
   from -15 to +15, so the trim step found no switching code. Cause: at the lower Vref edge the
   even and odd eyes of a pin differ by several Vref codes, more than the trim span moves the
   threshold. Fix: the switching code is taken by direction (first failing code at the upper
   park, first passing code at the lower), a slicer that does not switch takes 16, just past the
   span, and is flagged in ``LIMITED``; the step no longer ends on it. Run: the procedure run in
   Python on the typical parameter file, pin 6.

7.3 Check reads delivered as user data
   Symptom: user reads issued while a periodic check ran returned the check reads' words, with
   every pin wrong. Cause: ``user_read_valid`` followed every word of the read path. Fix: it is
   asserted only during user reads. Run: logic bench, ``periodic_check_catches_drift``, on a
   development stand-in of the lane model.

7.4 Checker too slow to simulate
   Symptom: one training took 19 s of Icarus time for 90 us simulated. Cause: the slip checker
   compared 8 x 16 bits one at a time, each with its own range test, and Icarus re-ran the whole
   loop on every input change. Fix: each slip column is one masked 16-bit compare; the training
   took 6 s. Run: logic bench, ``train_typical``, on the development stand-in.

7.5 Slicer trims driven in two's complement
   Symptom: driven with the pins that ``phy_byte`` gave each code, the extracted slicer's threshold
   rose from +3.2 mV at code -15 to +69.5 mV at -1, dropped to -2.2 mV at 0 and fell to -73.3 mV at
   +15 at typical, a mean step of -2.55 mV a code and a least step of -71.7 mV from -1 to 0 (-2.16
   and -60.9 mV at slow, -3.01 and -83.8 mV at fast). On the lane model the logic bench's trainings
   set the trims at -15 to 0, most at -15 or -14, which the slicers read as 0 to +7, and four cases
   failed their check of the trim reads' order. In the offset bench's 20 samples most trims ended
   at -15 or -14 and eight at +15, and the residuals reached 26.0 mV (even) and 23.3 mV (odd),
   eight samples over 15 mV on each slicer. Cause: the sequencer and the registers keep the trims
   in two's complement, and ``phy_byte`` passed them to ``trim_even`` and ``trim_odd`` unchanged,
   while ``rx_slicer`` decodes sign and size (``t4`` high puts the capacitors on the ``inp`` side,
   which raises the threshold). A positive code had ``t4`` low and lowered the threshold, and a
   negative code selected the ``inp`` side with a size of 16 plus the code. No bench drove the
   slicer from the logic's bits: the ``slicer_trim`` deck, the offset bench and the lane made the
   pins from the code in Python with the slicer's own decode, the model's table is indexed by the
   slicer's code, and the logic bench read the ports as two's complement. Fix: ``phy_byte`` drives
   ``t4`` high for a code of 0 or more and the size on ``t3..t0``, and a write of -16 as -15. The
   benches take the pins from a run of the RTL in Icarus, the logic bench reads them as the slicer
   decodes them, and ``slicer_trim`` measures every code with the row ``slicer_trim_least_step``.
   That bench's first form shared one clock resistor among its 31 slicers, which slowed the edge
   and shrank the trim step by 7 to 13%, and with the planted fault it took loops that had run out
   of reach for thresholds when their first decision went the wrong way, so every slicer now has
   its own clock and a loop counts only when its last decisions switch. Runs before the fix, with
   the logic of 6c8fc79: ``slicer_trim`` at the three corners in the bench of 442ea53, and
   ``logic``, ``logic_train`` and ``offset`` (20 samples) at typical on 6c8fc79. After it:
   ``logic`` and ``logic_train`` without failure and ``offset`` at 3.65 and 3.08 mV on 34da44a, and
   ``slicer_trim`` on 442ea53 (design description, Table 9.3), all with extracted slicers.

8 Read gate timing
------------------

8.1 Enable captured late in the ck0 cycle at slow
   Symptom: with the logic's enable captured on the ck0 edge 1.25 ns after the ck0 edge that
   made the word clock, the setup slack at slow was 174 ps, of which the flip-flop's setup takes
   80 ps, while the hold slack at fast was 553 ps. Cause: the enable reaches the cell 1,076 ps
   after that ck0 edge at slow (774 ps through the dividers of ``ser8`` and 302 ps from a
   transistor launch flop on wclk) and 553 ps after it at fast. Fix: the enable is captured on
   the ck90 edge 1.56 ns after the ck0 edge and moved into the ck0 shift register by one more
   flip-flop. The dividers alone (410 ps at fast) keep the enable clear of the ck90 edge before
   it, and setup slack at slow is 486 ps. Run: ``gate_timing`` (``benches/gate.toml``), slow and
   fast.

8.2 Closing instants taken from failed measures
   Symptom: the design bench gave a closing error that grew by one gate step a code from code 7
   on, up to 2,685 ps at code 15. Cause: the run stopped before the later codes closed, and a
   failed measure keeps its previous value inside an ngspice loop. Fix: the run is long enough for
   code 15 to close at slow, and each measure starts from zero, so a missing closing gives a
   figure that is plainly wrong. Run: ``gate_timing``, typical.

8.3 Idle serialiser evaluated in every read
   Symptom: the read deck carried ``ser8`` (about 180 devices) clocked at 800 MHz while its
   output stayed high through the whole read. Cause: the level ``lane`` held the whole write side.
   Fix: ``lane`` takes the serialiser's output as a port, and the read deck holds it at its idle
   level through 100 ohm. The gate timing cell, about 250 devices, now takes a similar share of
   the read deck. Run: ``lane``, typical.

8.4 Read gate enable held three cycles past the burst
   Symptom: ``phy_byte`` held ``gate_en`` for the burst's words plus three word-clock cycles (22
   for a 144-bit burst), while ``gate_ctl`` closes the gate exactly as long after its opening as
   the enable lasted, so the gate stayed open about 15 ns into the floating strobe after the
   postamble. Cause: the logic bench required the enable to be high at every word's ``rclk``, but
   the last word's ``rclk`` follows the burst's last strobe edge by the deserialiser's load delay,
   after the gate must already have closed, and the enable's three cycles of margin met that check.
   Fix: the
   enable lasts exactly the burst's words (19, or 3 for a 16-bit read). With the opening in the
   one-tCK static preamble, the closing then falls between the last rising strobe edge and the end
   of the postamble. The logic bench now checks the enable's length at every read of a training
   and of a short read, and the lane bench, which drives the same 19-cycle enable into the
   transistor cell, checks the opening and closing against the strobe. Runs: ``gate_timing``
   design bench and ``lane`` at three corners (closing inside the postamble with 19 cycles);
   ``logic`` with the rclk check (3 failures with 19 cycles) and with the length check (none).

8.5 Gate enable behind the routed clock tree
   Symptom: the routed logic delivers ``gate_en`` 1.21 to 1.35 ns after the ``wclk`` port edge
   at typical, 1.89 to 2.10 ns at slow and 0.82 to 0.92 ns at fast (flow bench on aa03429, 5%
   derate), while ``gate_ctl`` captures it on the ck90 edge 1.56 ns after the ck0 edge that made
   ``wclk``, which the enable meets only within about 0.79, 1.00 and 1.15 ns of the ``wclk`` edge
   at slow, typical and fast (design description Table 1.1, the enable at the cell plus the setup
   slack at ck90). At typical and slow the enable is therefore taken one ck90 cycle later than in
   the lane and the model, which launch it 300 ps after the edge, so the gate opens 1.25 ns later
   than the logic's gate code assumes. Cause: the same clock-tree insertion as failure 2.6, with
   ``gate_en`` still counted from the registers' mean clock arrival. Fix: none yet, pending as
   ``gate_en_capture``. A capture on the ``wclk`` edge in ``gate_ctl``, as ``ser_dqs`` now has,
   would move the gate code that training finds by a fixed amount. Run: the flow bench's launch
   section.

9 Crossed corners
-----------------

The shortest design bench of each block was run once at the crossed corners of
``benches/crossed.toml`` (design description, section 8). The failures met there follow.

9.1 Driver edge bench trimmed from the supply
   Symptom: at fast_hot_low the pad's low level in ``driver_edge`` was 407 mV, against 457 mV
   with the unit trimmed to 240 ohm. Cause: the deck chose the pull-down code from VDDQ alone, so
   every corner at 1.14 V got the slow corner's code 24 (200 ohm a unit there), while the unit
   needs code 11 at fast_hot_low and code 20 at slow_cold. Fix: the deck searches the code nearest
   240 ohm on one unit at a 0.6 V pad, at its own corner, before the transient. At typical, slow
   and fast it finds codes 14, 24 and 7 as before, with the same edges. Run: ``driver_edge`` and
   ``driver_pd_ohm``, all nine corners of ``benches/crossed.toml``.

9.2 Preamp gain lost at a high input common mode
   Symptom: at fast_hot_low the first preamp's DC gain was 0.89 at a 1.08 V input common mode,
   against 2 or more from 0.60 to 1.08 V (2.72 at 0.60 V, 2.65 at 0.84 V). The AC gain was 8.5 dB
   at 0.84 V and -1.1 dB at 1.08 V. Cause: the constant-gm bias raises the tail current with
   temperature, and with the fast corner's resistors the load drop reaches 0.44 V. The drains of
   the input pair then sit at 0.68 V, below gate less threshold for a 1.08 V common mode. Attempt:
   an input pair of 32 um and a tail of nine times the bias diode (16 um and sixteen times in the
   cell) kept the DC gain at 2.2 or more at all nine corners, 2.22 at fast_hot_low and 1.08 V. The
   same change raised the preamp's output common mode at slow_cold from 0.95 V to 1.03 V, where
   ``dqs_conv`` has no headroom, and the duty error at the slicer clocks rose from 13.1 ps to 37.9
   ps (16.8 ps at fs), against the 15 ps budget. The attempt was withdrawn. Fix: the minimum-length
   pair of 3.2, whose higher threshold gives the drains more room below the gate, gives 2.07 at
   fast_hot_low and 1.08 V with the tail and loads unchanged. The output common mode at 0.84 V at
   slow_cold rises by about 10 mV, and the duty error at the slicer clocks stays 13.1 ps there. The
   same threshold puts the tail in triode at a 0.60 V common mode, where the gain is 1.65 at
   slow_cold (2.09 at slow), so the row stays open with that figure. Runs: ``preamp_cm`` and
   ``rx_preamp_ac``, all nine corners; ``strobe`` at slow_cold, fast_hot_low and fs with each
   earlier preamp, and at slow_cold with the preamp of 3.2.

9.3 Deserialiser word counter races through
   Symptom: ``deser_burst`` at fast_hot_low gives 37 words instead of 19, with 424 bit errors,
   and so does the fast corner at 125 C with 1.20 V and 1.26 V. The other eight corners, and sf
   and fs at 125 C and 1.14 V, give 19 words and no error. Cause: the word counter's first ``div2``
   is clocked by ``ckbd`` and ``ckd``, which come from two delay chains and are both low for
   about 410 ps of every 1250 ps strobe cycle. Both transmission gates of ``div2`` conduct
   through their PMOS halves in that window, and at this corner the loop toggles through, so
   ``count1`` follows ``ckbd`` instead of halving it (15 rises in 23 ns, against 8 at typical).
   Fix: the counter's complementary clock is now an inverter on ``ckbd`` itself, and the ``ck``
   chain stays only as that phase's matching load. ``deser_burst`` then gives 19 words and no
   error at fast_hot_low and at typical, slow and fast. The case is not a row of the
   configuration yet, because that bench's in-deck measurements have no known-answer tests, so it
   stays listed. Runs: ``deser_burst``, nine corners and the fast corner at 125 C, before the fix;
   ``deser_burst`` at fast_hot_low, typical, slow and fast, after it; the lane bench at three
   corners in CI, after it. The rows ``crossed_rx_deser_words`` and ``crossed_rx_deser_errors`` of
   ``benches/crossed.toml`` now hold the case. ``deser_burst``, whose strobes now come from the gate
   cell held open and whose measurements have known-answer tests (``tests/test_deser_burst.py``),
   gives 19 words and no error in each of its two copies at typical, fast_hot_low, slow_cold, sf,
   fs, typical_wcs and typical_bcs (schematic, branch crossed).

9.4 Flip-flop setup plus clock-to-q at slow and cold
   Symptom: ``dff`` setup plus clock-to-q is 225 ps at slow_cold (setup 100 ps, clock-to-q
   124 ps), against 206 ps at slow and the 150 ps target. Cause: as in 2.1, with the higher
   thresholds of the cold slow corner. Fix: none yet. Run: ``dff_timing``, slow_cold.

   Attempts, each in a stand-alone copy of the ``dff_timing`` deck at slow_cold: a run with
   probes on the flop's nodes showed the clock-to-q to a falling q as 36 ps to ``ckn``, 37 ps
   for ``s1`` to rise through the slave's PMOS pass device and 51 ps for the output inverter.
   (1) A clock inverter NMOS of 2.4 um instead of 1.2 um gave 219 ps (setup 100 ps, clock-to-q
   117 ps). (2) Every forward device and the clock inverter widened 1.3 to 2 times at once gave
   191 ps (setup 80 ps, clock-to-q 111 ps), as a bound on sizing. (3) The NMOS of (1) with the
   slave's PMOS pass device and the master NAND's pull-up of 3.2 um instead of 1.6 um gave
   199 ps: clock-to-q fell to 97 ps, but the larger pull-up loads ``m1`` and the setup stayed
   100 ps. (4) The same with a master pass gate of 1.6 and 2.4 um, a NAND pull-down stack of
   4.8 um and a keeper inverter of twice the width gave 184 ps (setup 80 ps, clock-to-q 104 ps),
   with 38% more gate on the clock pin. At 60 ps setup its clock-to-q to a rising q was 110 ps,
   21% over that at 150 ps. None was kept, because none meets 150 ps. Sizing recovers about 40 ps
   of the 75 ps needed, so the target asks for a flop with fewer stages from d to q, which must
   then be run again in ``ser8``, ``rx_deser`` and ``gate_ctl``. Runs: ``dff_timing`` deck,
   slow_cold, the deck as it stands with probes and four sizings, about 340 CPU seconds.

9.5 Slicer resolution at slow and cold
   Symptom: a 5 mV input resolved in 398 ps at slow_cold, and clock-to-q reached 653 ps, more than
   the 625 ps after which ``rx_deser`` captures the even sample. Cause: as in 3.1. Fix: the slicer
   of 3.1 resolves in 318 ps at slow_cold, with a clock-to-q of 569 ps, still over the 300 ps
   target. Attempts in a stand-alone copy of the resolve deck, at slow_cold: a 12 um input pair
   with a 10 um tail and a 3 um and 2 um regenerative pair gave 305 ps, at 21 fF of clock load
   against 18.5 fF; a 2 um regenerative PMOS gave 325 ps; a 3 um and 2 um regenerative pair with
   smaller output reset devices and first latch inverters gave 313 ps. None was kept. The even capture holds there: one slicer and its retiming flop at
   the slow lane's smallest even input (228 mV) keep 138 ps ahead of the flop's 90 ps setup.
   Runs: ``rx_slicer_resolve`` and ``even_capture``, all six crossed corners.
   On the extracted slicer with the output path of 11.8, the same decks give a 5 mV resolve of
   338 and 394 ps at slow_cold (325 ps at slow) and an even capture margin of 125 ps at
   slow_cold. Runs: ``rx_slicer_resolve`` at slow_cold and slow and ``even_capture`` at
   slow_cold, ``benches/crossed.toml``, extracted.

9.6 Vref ripple at fast, hot and low supply
   Symptom: with 1010 data on the pad and Vref at code 63, Vref rippled 19.6 mV peak to peak at
   fast_hot_low (8.8 mV at typical), 2.7 LSB. Cause: the kick-back of 3.2, made larger because the
   preamp's input pair left saturation at a 1.03 V reference at this corner (9.2). Fix: the preamp
   of 3.2, whose shorter pair keeps more headroom at a high common mode. The ripple at the six
   crossed corners is now 1.7 to 2.2 mV at code 32 and 2.1 to 2.9 mV at code 63, the largest 2.89
   mV at fast_hot_low, against 3.8 mV. Runs: ``rx_vref``, fast_hot_low, before; ``vref_ripple``,
   the six crossed corners, after.

9.7 Converter duty error at slow and cold
   Symptom: ``dqs_conv`` alone shows a 15.5 ps duty error at slow_cold, against its 15 ps target
   (9.0 ps at slow), and 15.0 ps at sf, -40 C and 1.14 V. Cause: the input pairs and tails of
   the converter work in triode at the cold slow corner, and the output's falling delay is 16 ps
   longer than its rising delay. Fix: none. Driven by the preamp in the strobe bench, the error
   at the slicer clocks is 13.1 ps at slow_cold and 3.0 ps at sf, -40 C and 1.14 V, within
   budget. Runs: ``conv`` and ``strobe``, slow_cold and sf at -40 C and 1.14 V.

   Attempt 1: level-restore NMOS (``xmna3``, ``xmnb3``) of 0.6 um instead of 0.5 um. This
   lowers the trip of the inverters behind the mirror, so the slower rising edge of ``oa`` and
   ``ob`` is taken sooner. Alone, the converter gave 9.9 ps at slow_cold, 10.1 ps at sf, -40 C
   and 1.14 V, and -3.2 to 5.8 ps at the other eight corners. At the slicer clocks, the
   ``strobe`` bench of ``benches/crossed.toml`` gave at most 6.2 ps over the 64 codes at
   slow_cold, but the ``strobe`` bench of ``signoff/dqbyte.toml`` gave -8.4 and -20.1 ps at codes
   0 and 63 at slow, where -1.5 and -6.7 ps had been. The attempt was withdrawn.

   Attempt 2, kept: the same NMOS at 0.55 um. The converter alone gives 12.6 ps at slow_cold,
   12.4 ps at sf, -40 C and 1.14 V, 5.5 ps at fs there, and -1.0 to 8.1 ps at the other eight
   corners. At the slicer clocks the crossed ``strobe`` bench gives 2.7 to 9.3 ps over the 64
   codes at slow_cold (13.1 ps before), and the ``strobe`` bench of ``signoff/dqbyte.toml`` gives
   -5.1 and -13.7 ps at codes 0 and 63 at slow, -2.7 and 3.1 ps at typical, and -7.5 and -5.7 ps
   at fast. At the other crossed corners the largest error over the 64 codes is 13.2 ps at
   fast_hot_low (8.7 ps before), 2.7 to 6.8 ps at sf, fs, typical_wcs and typical_bcs, and
   6.4 ps at sf, -40 C and 1.14 V (3.0 ps before). Range,
   step and monotonicity are unchanged at those nine corners. The change moves the error at
   the hot corners toward its limit while it clears slow_cold, because the converter bench's
   ideal drive and the preamp's output do not give the converter the same asymmetry. The
   ``gate`` bench passes four pulses at slow_cold and slow, the narrowest 608 ps and 606 ps
   (610 ps at slow before). Runs: ``conv``, nine corners and sf and fs at -40 C and 1.14 V, for
   each attempt; crossed ``strobe`` at slow_cold and ``strobe`` at slow for each; ``strobe`` at
   typical and fast, crossed ``strobe`` at the other five crossed corners and at sf, -40 C and
   1.14 V, ``gate`` at slow_cold and slow, and ``lane`` at slow, for the second.

9.8 Pad fall time at slow and cold
   Symptom: the pad's 20-80% fall time is 121 ps at slow_cold, against the 60 to 120 ps target.
   Cause: the pad capacitance of 2.3. Fix: none yet. Run: ``driver_edge``, slow_cold.

   The fall is set by the predriver's rising edge. Attempt 1: a wider output PMOS alone, 12 and
   14 um instead of 10 um in a stand-alone copy of the deck, gave 103 and 90 ps at slow_cold but
   52.6 and 47.2 ps at fast, against the 60 ps minimum (60.4 ps before), because it moves every
   corner alike. It was withdrawn. Attempt 2, kept: the output PMOS drives ``out`` through about 180 ohm of rppd
   (2 by 1.1 um) and is widened to 20 um. The resistor spreads by 10% where the PMOS spreads far
   more, so the fall from slow_cold to fast narrows from 2.0:1 to 1.7:1. The resistor length was
   chosen from 0.6, 1.0 and 1.1 um with a 20 um PMOS and 1.0, 1.3 and 1.6 um with a 30 um PMOS,
   at slow_cold and fast, in the same copy. The pad fall is now 109.8 ps at slow_cold, 109.1 ps
   at slow (133.7 ps before), 82.0 ps at typical and 63.7 ps at fast, and 74.4 to 84.3 ps at the
   other crossed corners. The rise is 74.9 to 101.0 ps. The predriver's supply current in the
   deck at typical rose 4.4% (248 to 259 uA), against 12.0 mA drawn from VDDQ while the pad is
   low. The unit and ``driver_pd_ohm`` are unchanged (largest step 1.89 to 1.94%).
   The lane at slow carries both 144-bit bursts with no error, and its write eye at the DRAM pad
   is 286 mV and 0.75 UI. Runs: ``driver_edge`` and ``driver_pd_ohm``, nine corners, after the
   change; the stand-alone sweeps, about 800 CPU seconds; ``lane`` at slow.

9.9 Slicer resolution at slow and cold, third attempt
   Symptom: as in 9.5. On the extracted slicer 5 mV resolves in 338.4 and 394.1 ps at slow_cold
   (positive and negative input), and the schematic gives 315.3 and 314.4 ps. Cause: in the
   schematic at slow_cold the outputs start to fall 82 ps after the clock, and the remaining
   233 ps are regeneration, set by the regenerative pair's own time constant at low overdrive.
   The layout's wiring adds 23 to 80 ps. Attempts, each a copy of the resolve deck with the
   schematic netlist edited: (1) trim capacitors removed, 322.6 and 323.1 ps; (2) output reset
   switches of 1 um and first latch drivers at half width, 314.2 and 313.5 ps with the
   clock-to-q up by 37 ps; (3) a 12 um tail and a 3 um regenerative NMOS pair, 305.9 and
   304.3 ps. Fix: none. Sizing gains about 10 ps of the 94 ps needed on the drawn slicer, so the
   row needs a latch with its own regeneration current and a new layout. The even capture keeps
   131.8 ps at slow_cold (``even_capture`` with the strobe from the gate cell). Runs:
   ``rx_slicer_resolve`` at slow_cold, extracted and schematic (``benches/crossed.toml``), and
   copies of the schematic run's deck with probes and edited netlists.

9.10 Flip-flop setup plus clock-to-q at slow and cold, third attempt
   Symptom: as in 9.4. Cause: four stages from d to q. Attempt: a flop with three, the master's
   pass gate, an inverter and a clocked inverter onto q with a clocked keeper. With reset only in
   the keepers it gave 146.0 ps at slow_cold, but q followed d at every rising clock edge in
   reset (0.28 V 400 ps after an edge with d high). A NAND in the master's forward path cured
   that and gave 164.9 ps. The kept form holds the slave's clock phase high in reset with a NAND
   of ck and rstb, gives the master its own inverted phase, and pulls m1 low in reset while the
   master is opaque. It gives 149.65 ps at slow_cold (setup 80 ps, clock-to-q 69.6 ps), 285 ps
   from reset to q with ck high, and no q movement in reset with ck running. At the locked
   corners it gives 165.3 ps at slow (the falling q pushed out 11.4% at 80 ps setup), 111.8 ps
   at typical and 83.3 ps at fast. Its clock pin takes 19.3 fF against 9.1 fF at typical. Fix:
   not yet adopted, because ``ser8_pattern``, ``ser8_reset_phase``, ``ser_dqs_centre``,
   ``gate_timing``, ``deser_burst`` and the lane were not run with it. Runs: ``dff_timing`` at
   slow_cold (``benches/crossed.toml``) and at the locked corners (``benches/tx_logic.toml``) with
   the candidate, copies of the ``dff_timing`` deck for the other forms, and a one-flop reset
   deck at slow_cold.

9.11 Preamp gain at 0.60 V and slow and cold with a low-overdrive tail
   Symptom: with the tail mirrored from a local diode of low current density (16 bias currents,
   160 um) and the 10.4 um input pair, the gain at a 0.60 V common mode at slow_cold rose only
   from 1.65 to 1.79. Cause: at 0.60 V the pair's own gate-source voltage (0.56 V at slow_cold)
   leaves the tail 34 mV, so the tail stays in triode whatever its overdrive. Fix: a wider pair,
   14.4 um giving 2.17 and 16.8 um 2.27 to 2.38. Runs: a stand-alone operating point and DC deck
   of the preamp at slow_cold (branch bias).

9.12 Preamp gain at 1.08 V and fast and hot with the wider pair
   Symptom: the 14.4 um pair with 16 bias currents in the tail gave a gain of 1.57 at a 1.08 V
   common mode at fast_hot_low. Cause: the tail, now saturated, carries 528 uA there against 470
   uA before, the load drop takes the outputs to 0.63 V and the pair into triode, as in 9.2. Fix:
   the tail cut to 12.8 and then 12 bias currents. The 16.8 um pair (ng 8) with a 120/1.0 um tail
   of 12 bias currents, mirrored from a 10/1.0 um local diode fed through a PMOS 1:1 mirror, gives
   a least gain of 2.06 at slow_cold and 2.42 at fast_hot_low over 0.60 to 1.08 V, and 2.50 to
   2.64 at the other corners (1.65 and 2.07 before). At a 0.84 V common mode the tail's drain-source
   voltage exceeds its saturation voltage at every corner. At 0.60 V the tail stays in triode
   (59 to 166 mV), which the pair's threshold leaves no room to avoid. Runs: ``preamp_cm``
   (``benches/crossed.toml``, nine corners) on commit c693b61, and ``rx_preamp_ac``, which now
   prints the tail's drain-source and saturation voltage.

9.13 Vref ripple with the wider preamp pair
   Symptom: ``vref_ripple`` gave 3.803 mV at fast against the 3.8 mV row (2.93 mV before), and
   3.89 mV at fast_hot_low (2.89 mV before), with 8 fF of neutralisation and a 128 um tail. Cause:
   the wider pair couples more charge into Vref as the pad switches. Fix: the neutralisation
   capacitors swept at fast (5, 7.1, 7.2, 8, 8.6 and 10 fF; the best at codes 32 and 63 do not
   coincide) and kept at 7.1 fF (2.18 um square), and the tail cut to 120 um, which lowers the
   current at the high Vref codes. ``vref_ripple`` then gives 3.44 and 3.62 mV at codes 32 and 63
   at fast (commit 3632081), 2.51 and 3.17 mV at typical and 1.98 and 2.87 mV at slow (commit
   c693b61), and 3.34 and 3.71 mV at fast_hot_low, so the margin to the row is 0.2 mV at fast.
   Runs: ``vref_ripple``, one corner a run, on trial trees and on branch bias.

9.14 Converter duty error with mirrored tails
   Symptom: with the converter's tails mirrored from ``nbias`` at four bias currents (10 um), the
   duty error at the slicer clocks was -23.6 and -17.8 ps at typical and -23.5 and -54.7 ps at
   slow (codes 0 and 63). Cause: the tails carried 61 uA at typical, 60% of the switched tails'
   current, and the mirror's rising edge of ``oa`` and ``ob`` slowed. Fix: 8, 12 and 16 bias
   currents tried, and 12 (30/1.0 um tails, ng 12) kept with the 0.5 um level restore: -0.4 and
   5.4 ps at typical, -0.8 and -5.4 ps at slow, -10.8 and -8.6 ps at fast, 4.2 and 11.4 ps at
   slow_cold and -13.7 and -13.4 ps at fast_hot_low. Runs: path runs of ``benches/strobe.py``
   (codes 0 and 63) at five corners, 20 to 25 CPU seconds each.

9.15 Converter duty error spread between slow and cold and fast and hot
   Symptom: 16 bias currents in the converter's tails gave 22.6 ps at slow_cold against -11.7 ps
   at fast_hot_low. Cause: the converter's current rises with temperature, because the bias is
   constant-gm, and more current moves slow_cold far more than fast_hot_low. Fix: the
   cross-coupled pair at twice its width (0.8/0.4 um), which narrowed the spread by 6 ps (0.2 and
   5.6 ps at slow_cold, -13.3 ps at fast_hot_low with 12 bias currents). Three times the width
   gave no further gain at fast_hot_low. Runs: path runs at slow_cold and fast_hot_low.

9.16 Duty error moved by the new preamp
   Symptom: the old converter behind the preamp of 9.12 gave -8.6 and -20.7 ps at slow and
   -18.2 ps at fast_hot_low at the slicer clocks. Cause: the new preamp's lower tail current
   raises its output common mode by about 50 mV at slow, where the converter is sensitive to it
   (-7 ps). With a preamp tail of 16 bias currents the same converter gave -2.6 and -9.0 ps at
   slow. Fix: the converter was sized behind the final preamp, which keeps 12 bias currents for
   its gain and ripple. With the final cells the path runs give 5.6 and 12.8 ps at slow_cold, 2.6
   and 1.2 ps at slow, 2.8 and 8.8 ps at typical, -7.0 and -5.3 ps at fast and -11.2 and
   -11.0 ps at fast_hot_low. Runs: path runs at five corners.

9.17 Converter duty error alone at slow
   Symptom: the ``conv`` bench gives 17.5 ps at slow against the converter's 15 ps target (12.7 ps
   before the headers of 3.5, 5.4 ps before the tails were mirrored). Cause: the headers and the
   mirrored tails slow the mirror's rising edge under the bench's ideal drive at 0.80 V, while
   the preamp now gives the converter 0.84 V at slow. A level restore of 0.55 um would cut it but
   gives -13.3 ps at fast_hot_low at the slicer clocks. Fix: none, because the figure at the
   slicer clocks, which the read timing uses, is 2.6 and 1.2 ps at slow. The target stays open in
   ``signoff/pending`` (``dqs_conv_duty_slow``). Run: ``conv`` at slow (``benches/strobe.toml``) on
   branch bias.

10 Offset bench
---------------

10.1 Reads too slow with the ladder in the transient
   Symptom: one read of the front end, with the Vref ladder and four ODT units in the same
   transient, cost about 5 CPU seconds, so a sample of about 27 reads would cost over two
   minutes against the plan's 30 seconds. Cause: the ladder holds 264 of the 541 transistors,
   and every one is evaluated at every time point although none moves during a read. A
   maximum step of 20 ps added time points where nothing switches. Fix: the ladder is a second
   circuit in the same session, solved at its operating point for each code, and the read
   circuit takes its level behind its measured output resistance and decoupling. The maximum
   step is 50 ps and the read was shortened to 2.83 ns. A read then costs about 1 CPU second.
   Run: ``offset``, typical, sample 1, the deck in one session by hand.

10.2 Time step too small at the pad
   Symptom: with a 100 ps maximum step, one read in a threshold bisection stopped with "Timestep
   too small, trouble with node pad", 0.13 ns after the even slicer's clock edge. Cause: not
   found; the slicer was resolving an input of a few millivolts. Fix: a 50 ps maximum step,
   under which the 543 reads of the 20 samples ran without a stop, and a read that still stops
   is run again at reltol 1e-4. Runs: ``offset``, typical, sample 1, code 13, and the 20
   samples.

10.3 Threshold moved by the solver settings
   Symptom: on the same sample the even slicer's pad threshold at code 32 came out 0.33 mV
   above Vref with a 2 ps time step, 1.15 mV with 5 ps and 1.75 mV with Gear integration,
   against 1.17 mV with reltol 1e-4 at two time-step settings. Cause: not isolated. The spread
   closes at reltol 1e-4, which doubles the cost of a read. Fix: the bench uses a 5 ps step
   with a 50 ps maximum, which agreed with reltol 1e-4 within 0.05 mV at both slicers. Run:
   ``offset``, typical, sample 1, code 32.

10.4 Lane trims applied with the opposite sign
   Symptom: ``benches/lane.py`` drives a slicer's ``t4`` high for a negative trim, while
   ``model/decks.py`` and the offset bench drive it high for a positive one. Cause: ``t4``
   puts the capacitance on the ``inp`` side, which raises the threshold, and the lane's mapping
   takes the other side. The offset bench's switching codes at the two Vref parks lie within
   -2 to +2 on every sample, which holds only when a positive code raises the threshold.
   With the capacitors on the opposite nodes (the planted fault) they run to -15 and 16. The
   lane's trims at typical were -3 and 0, and its bursts read without error with them applied
   this way, but a trim that the logic sets against an offset added to it in the lane. Fix: the
   lane sets ``t4`` for a positive code, and a test holds its pins equal to the model's decks at
   all 31 codes. Runs: ``offset``, typical, 20 samples, and the planted fault on samples 1 and
   2; ``lane`` at three corners in CI after the fix.

10.5 Slicer still resolving at the read
   Symptom: 2 of 200 samples stopped in the threshold bisection with the odd slicer's output at
   0.73 and 0.84 V, 0.6 ns after its clock edge. Cause: the bisection had brought the pad level
   onto the slicer's threshold, within the few microvolts where the latch takes longer than
   0.6 ns to resolve. Fix: in the bisection an undecided read gives the threshold itself, at
   that read's pad voltage. In the procedure's reads an undecided output counts as an error,
   as the deserialiser would take either value. Both samples then gave values. Runs:
   ``offset``, typical, samples 97 and 193 of ``make offset-200``.

10.6 Offset bench over its CPU plan, first attempt: fewer reads
   Symptom: the CI run at commit 4d0a601 printed 29.0 to 47.4 CPU seconds a sample for the offset
   bench, 725 for the 20 samples, against 30 a sample planned. Run two at a time with little else
   on the machine, samples 1 and 2 took 31.1 and 31.8. Cause: in sample 1 the 26 reads took 24.5
   of its 26.4 seconds of ngspice time, about 0.94 s each, of which 0.15 s is the operating
   point. Starting the session took 1.5 s and the ladder's operating points 0.3 s. Some reads
   were not needed. The trim searches bisected from the middle although the reads at trim 0 on
   both parks were already made, the Vref searches started from codes rounded down (11 and 52)
   where CI's failing codes lay at 10 to 13 and 50 to 53, most often 12 and 51, and the threshold
   bisection spent two reads narrowing 40 mV to 10 mV. Fix: the trim searches start at code 0 and
   widen in doubling steps, the Vref searches start at the codes nearest the pad levels (12 and
   51), and the threshold is first bisected in 6 steps over 10 mV either side of the middle, with
   the same 0.31 mV step, before the 40 mV window and the whole span. Samples 1 to 4 then took 13
   to 20 reads where CI made 23 to 28, and 17.7 to 25.4 CPU seconds beside other simulations on
   the machine, with every code and residual as in CI. Run: ``offset``, typical, schematic,
   samples 1 to 4.

10.7 Offset bench over its CPU plan, second attempt: termination by its I-V
   Symptom: after failure 10.6 a read still cost about 0.9 CPU s, so a sample took about 20 s.
   Cause: the four ``odt_unit`` hold 88 MOS devices and 24 resistors, about 40% of the read
   circuit's devices, and are evaluated at every time point although their codes never change and
   they only load the pad. With a 60 ohm resistor in their place one read's transient fell from
   1.03 to 0.57 s and its operating point from 0.15 to 0.05 s. Fix: the termination is a circuit
   of its own, loaded first in the session with the seed, swept at DC over 27 pad levels and
   measured at 100 MHz, and the read circuit takes its current as a piecewise-linear source and
   its capacitance as a capacitor (60 ohm and 85 fF at typical). The mismatch is drawn in the
   same order as before. On sample 1 the threshold shifts of a device each in the bias, the
   preamp and both slicers are equal to every printed digit in both arrangements, and in all 20
   samples the ladder's output resistance equals CI's to six digits. On the 20 samples a sample
   then took 13 to 24 reads and 9.7 to 17.2 CPU seconds, 260 for the 20, beside other simulations
   on the machine. The trims and Vref codes equal CI's in all 20, and the residuals lie within
   0.044 mV of CI's. One intermediate code moved: in sample 5 the second upper failing code came
   out 52 where CI had 51, because at code 51 the even slicer read the 990.64 mV level high with
   the equivalent and low with the transistors, the pad differing by 5 uV. Run: ``offset``,
   typical, schematic, ``make offset``.

10.8 Odd slicer's decision follows the even slicer's
   Symptom: in sample 20 the odd slicer's switching code at the upper park came out -2 with the
   searches of failure 10.6 and -1 with the bisection, while all else matched. Cause: at Vref
   code 52 with the odd trim at -2, the odd slicer read the high level low when the even slicer
   (trim 0), sampling 0.625 ns earlier, read it low, and high when the even slicer (trims -1, -2,
   -4 and -8) read it high. The pad at the odd sample was 990.454 and 990.455 mV with the even
   trim at 0 and -1. The two slicers share only the preamp outputs and ideal supplies in this
   circuit, so the even slicer's decision reaches the odd slicer through the preamp outputs. At
   the trained codes of the same sample (Vref 32, trims +1 and -1), the odd slicer's threshold at
   its first sample, bisected with the pad held at one level, was 840.80 and 840.81 mV with the
   even slicer trimmed to -7 and -15 so that it read high, and 841.71 and 841.97 mV with it
   trimmed to +7 and +15 so that it read low. The odd slicer thus leans about 1 mV at the pad
   towards the even slicer's last decision. The bench takes the even threshold at the first
   sample, before any odd decision, and the odd threshold after the even slicer has read the low
   level, so the odd residual holds the low side of this memory. Fix: none in the bench. Both
   trims are set in every read, so at a marginal read the other slicer's code is whatever its own
   search asked for. Runs: ``offset``, typical, schematic, sample 20, six reads at Vref code 52
   and four threshold bisections of 7 reads.

10.9 Termination and ladder replaced by their equivalents
   Symptom: the read circuit of failure 10.7 held the four ``odt_unit`` as a piecewise-linear
   behavioural source of their I-V and the Vref ladder as an ideal source behind its output
   resistance and decoupling, measured at code 32 and used at every code, while the README and
   the review table said that both were transistors. No ideal or behavioural element may stand in
   for an IP block in a bench that judges a row. Cause: the stand-ins were brought in to save
   CPU time (failures 10.1 and 10.7). Fix: the read circuit holds the four units (one instance of
   four, as in ``rx_dq``) and ``vref_ladder`` with its code pins on sources, Vref changes through
   those sources, and the circuit is the session's only one, with the seed. With the real ladder
   a read of both levels took 4.2 s of ngspice time where it had taken 2.3 s, most of it the
   ladder's 335 devices. Fewer and shorter reads took most of it back: a Vref search near one
   level reads that level alone from a held pad in a 1.33 ns transient (failure 10.10), the
   first Vref search starts from the circuit's failing codes without mismatch (12 and 52 at
   typical, where it started from 12 and 51), the threshold bisection stops at 0.63 mV (5 steps
   over 10 mV, where it took 6 to 0.31 mV), and ``trtol=12`` took 10 to 17% fewer CPU seconds a
   read with residuals within one bisection step. The 20 samples then took 16 to 25 reads and
   1,768 CPU seconds in all while other simulations kept every core busy, against 1,330 CPU
   seconds for the stand-in circuit in the last CI run. Runs: ``offset``, typical, extracted
   slicers, samples 1 and 2 in each arrangement and all 20 on commit f14734a.

10.10 Settling mixed into the Vref search at the low level
   Symptom: sample 1 on the transistor ladder found its first lower failing code at 14 with reads
   of both levels and at 13 with the pad held at the low level, and its trims came out -2 and +1
   against 0 and +2, with residuals of -3.58 and -3.03 mV against +0.08 and +0.67 mV. Cause: in
   a read of both levels the low level is sampled 0.56 ns after the pad's step from the high
   level, when the pad and the preamp have not fully settled, so the low level looks higher at
   the slicers and the lower failing code and the lower park's switching codes move up. The
   upper level is sampled from the operating point in either read, so the search saw a window
   narrowed on one side only. Fix: Vref codes 27 and below read the low level alone, and codes 36
   and above the high level alone, from a held pad, since the other level is 180 mV or more from
   Vref there and cannot fail. The threshold bisection keeps reads of both levels, whose steps
   are then a few mV. Runs: ``offset``, typical, extracted slicers, samples 1 and 2 (bench
   outputs in each arrangement).

11 Drawn slicer
---------------

11.1 Well enclosure of the n-taps
   Symptom: the kit's DRC deck reported six NW.e errors on the first GDS of ``rx_slicer``,
   one at each end of the three n-tap rails. Cause: the tap rails ran to 0.2 um from the well's
   edge, which must enclose an n-tap by 0.24 um. Fix: every tap rail stops 0.3 um short of the
   cell's edge. Run: ``signoff run signoff/slicer.toml --only drawn``.

11.2 Clock coupling unequal on the regenerative nodes
   Symptom: the first extraction put 1.68 fF between ``clk`` and ``outn`` and 0.68 fF between
   ``clk`` and ``outp``, and 7.70 fF of wiring on ``outn`` against 7.31 fF on ``outp``, although
   every device and trunk was mirrored. Cause: the gate tracks of ``outn`` and ``outp`` both
   cross the axis, so they took adjacent tracks, and in the row of the PMOS pair only ``outn``
   lay next to the clock's track. Fix: a mirrored pair whose tracks overlap takes two adjacent
   tracks with a free track on either side, and the order of the two alternates from one
   channel to the next. The same extraction then gives 0.63 fF and 0.86 fF to the clock, and
   6.98 fF and 7.13 fF of wiring. The remaining difference still moves the threshold at trim 0
   to -1.99 mV, 5.0 mV below the schematic's 3.01 mV. A second fix put the clock's track
   between the two and ran its trunk on over the far one, which gave 1.70 fF and 1.71 fF and a
   threshold of 3.98 mV, but the lane bench at slow then stopped in the model's slicer runs
   (the tracking loop at code -15 moved 4.7 mV over its averaging window, against 4 mV), and it
   lengthened the clock-to-q of 11.4. It was withdrawn, so the kept layout has the first fix
   and its 5 mV, which the trim takes up. Runs: ``signoff extract signoff/slicer.toml``,
   ``rx_slicer_threshold`` (``benches/rx.toml``) at typical, extracted and schematic, and
   ``lane`` at slow with the second fix.

11.3 Layout script errors that KLayout passed
   Symptom: a layout script that stopped with ``SystemExit`` left KLayout's exit status at 0,
   with no message, so ``make layout`` would have gone on with an old GDS. Cause: KLayout's
   batch mode treats ``SystemExit`` as a normal end. Fix: the script raises ``RuntimeError``,
   which gives exit status 1 and the message. Run: the script with ``KLAYOUT_PATH`` pointing at
   no kit, which now fails on the missing PCell library.

11.4 Clock-to-q of the extracted slicer at slow
   Symptom: for a 5 mV input of alternating sign at trim 0, the extracted slicer gives q
   652.3 ps after its clock at slow (475.9 ps at typical, 356.8 ps at fast), against the 625 ps
   after which ``rx_deser`` takes the even sample. The schematic, with its estimated wire loads
   removed, gives 592.6 ps at slow. Cause: the layout adds 4 to 10 fF of wiring and the drain
   and source junctions to each fast node, against the 1.5 fF that the schematic had assumed
   on four of them. In one evaluation at slow the integrating nodes reach mid-rail 19 ps later
   than in the schematic and ``outn`` 31 ps later. The step from ``outn`` to ``setb_i`` is
   22 ps shorter, and each of the four stages after it is 6 to 17 ps longer. The figure also
   depends on the slicer's threshold at trim 0, since a +5 mV input overdrives a threshold of
   a few mV by little. Attempts, each a change of the layout script, all extracted and clean
   in DRC and LVS: (1) each trunk at the slot that adds the least track to its channels,
   648.4 ps, with 4% more area; (2) the same, with a free slot kept beside each fast node's
   trunk, 679.6 ps; (3) the output buffers moved beside the cross-coupled latch devices,
   676.4 ps; (4) the integrating node on the middle diffusion of the regenerative NMOS pair,
   661.7 ps; (5) the clock's track between ``outp`` and ``outn`` (11.2), 779.6 ps for the
   +5 mV decision and 571.6 ps for the -5 mV one, with the threshold at 3.98 mV.
   None reaches 625 ps, and the first gains only 3.9 ps, so the layout keeps its first form.
   Fix: none in the layout at these sizes. The slicer was then resized (8 um input pair and
   tail, trim capacitors of 0.4 um unit fingers, decode NANDs scaled with their capacitors) and
   redrawn, which meets the row at all three corners (11.5). Runs: ``slicer_resolve`` at slow
   on each extraction (``signoff sim``), and at all three corners on the kept layout
   (``signoff run signoff/slicer.toml``).

11.5 Clock coupling of the resized slicer at slow
   Symptom: redrawn at the new sizes with the track rules of 11.2, the extracted slicer at slow
   decided the same way for +5 mV and -5 mV at trim 0 (``outn`` fell first in every evaluation),
   so ``slicer_resolve`` gave no clock-to-q there. Typical gave 501.1 ps and fast 344.8 ps, and
   the schematic without wire loads gives 488.5 ps at slow. Cause: in the channel below the PMOS
   pair the clock's track lay three tracks from ``outp`` and four from ``outn``, which again put
   0.86 fF from the clock on ``outp`` and 0.63 fF on ``outn``. At the clock's rising edge ``outp``
   started 10 mV above ``outn``, more than a 5 mV input overcomes at slow. Attempts, each
   extracted and matched by LVS, clock-to-q at typical and slow: (1) a free trunk slot beside each
   trunk of ``dip``, ``din``, ``outp`` and ``outn``, 503.4 ps and no value; (2) two free tracks
   either side of every overlapping mirrored pair, 0.76 and 0.64 fF, 439.0 and 654.6 ps; (3) three
   such tracks, 446.2 and 624.2 ps, with the cell 3 um taller than in (4); (4) three free tracks
   only where an unpaired net crosses the pair, which is the clock over ``outp`` and ``outn``; (5)
   five there, 0.77 and 0.71 fF, 451.3 and 635.0 ps, since the longer trunks add wiring to every
   fast node. Fix: (4), which leaves 0.75 and 0.66 fF and gives 443.3 ps at typical, 624.2 ps at
   slow and 329.9 ps at fast. A free trunk slot on either side of ``dip`` and ``din`` alone, added
   to (4), then took their wiring from 13.15 fF to 11.14 fF and gives 429.1, 591.9 and 319.5 ps,
   which is the kept layout. Runs: ``signoff sim signoff/slicer.toml slicer_resolve`` on each
   extraction, ``signoff run signoff/slicer.toml`` on the kept one, and the schematic's figure
   from the same bench with the layout left out.

11.6 Trim loop of the resized slicer at slow
   Symptom: the lane at slow on the redrawn slicer stopped in the model's block run
   ``slicer_trim`` (slicer code -15, the tracking loop moved 8.0 mV over its averaging window,
   against 4 mV). All 13 codes moved 4.2 to 8.0 mV, where the same run moved 2.0 to 2.9 mV at
   typical and 2.0 to 2.5 mV at slow on the schematic at the new sizes with its estimated wire
   loads. Cause: at the clock's rising edge ``dip`` minus ``din`` was still -3.7 mV after a
   decision of 1 and +4.3 mV after a decision of 0, so the integrating nodes do not reset fully
   within the clock's 625 ps low phase at slow. The slicer then has about 5 mV of hysteresis, and
   the loop swings across it. This was seen at code 0 in a copy of the bench's deck with those
   nodes probed. Attempt: the free trunk slots beside ``dip`` and ``din`` (11.5) took 2.0 fF off
   each, after which codes -15 and +15 moved 7.6 and 5.5 mV and the others 3.0 to 3.9 mV (the same
   deck copy with the new extraction). Fix: none yet. The layout alone does not take off enough,
   so the lane and the model's parameters at slow can't be produced on the extracted slicer.
   Until the reset switches are resized, ``signoff/dqbyte.toml`` gives the slicer no layout key
   and the byte's benches simulate its schematic (pending ``slicer_layout``). Runs:
   ``signoff sim signoff/dqbyte.toml lane --corner slow`` on the first redrawn layout, and the
   deck ``slicer_trim.sp`` of that run with the later extraction.

11.7 Reset switches of the extracted slicer at slow
   Symptom: on the kept layout of 11.5, at slow and trim code 0, the integrating nodes still
   differed by -0.53 mV after a decision of 1 and +0.73 mV after a decision of 0 at the next
   rising clock edge. An input ramp of 0.2 mV a clock, up through the threshold and back, found
   the slicer's threshold at -1.0 mV going up and -2.4 mV going down, so the slicer had 1.4 mV
   of hysteresis. The model's tracking loop on the 13 probe codes moved 3.0 to 4.1 mV over its
   averaging window, and 5.6 mV at code -15, where the schematic's loop moves 1.0 to 2.1 mV.
   Cause: the four reset switches of 1 um leave too little of the clock's low phase at slow. The
   integrating nodes climb from ground to within 100 mV of VDD in about 300 ps and then settle
   with a time constant near 100 ps. As they rise they lift the regenerative nodes up to 100 mV
   above VDD through the gate capacitance of the regenerative NMOS pair, by unequal amounts after
   a 1 and a 0, and the 1 um switches return them as slowly. Both residues favour the last
   decision. Trials on the extracted netlist with only the reset switches' widths scaled, loop
   movement and clock-to-q at slow: (1) ``xmr3`` and ``xmr4`` at twice the width, 3.0 to 3.6 mV
   and 590.6 ps; (2) all four at twice, 2.0 to 2.9 mV and 589.2 ps; (3) all four at three times,
   2.0 to 2.6 mV and 592.2 ps. Fix: all four reset switches are 2 um wide in two 1 um fingers,
   with the drain on the middle diffusion, in the schematic and the layout script. The drawn and
   extracted slicer then has 0.2 mV of hysteresis at slow, which is the ramp's resolution, and
   residues of -0.08 and +0.07 mV. Its loop moves 2.0 to 2.6 mV on the 13 codes, and a loop at
   each of the 31 codes steps upward at every code, by 2.6 mV at least, and moves 2.0 to 2.7 mV.
   The clock-to-q is 434.7, 593.5 and 324.6 ps at typical, slow and fast, against 429.1, 591.9
   and 319.5 ps before. In the schematic the 5 mV input resolves in 239.2 and 236.5 ps at slow
   (241.3 and 238.7 ps before), and the clock's input capacitance rises from 18.7 to 24.3 fF.
   Runs: a ramp deck and copies of the model's ``slicer_trim.sp`` at slow on the extraction
   before and after (the 31-code copy on the extraction after), the trials as copies of
   ``slicer_resolve.sp`` and ``slicer_trim.sp`` with edited netlists, ``signoff run
   signoff/slicer.toml`` on the kept layout, and ``rx_slicer_resolve`` at slow on both
   schematics.

11.8 Even capture margin on the extracted slicer at slow
   Symptom: with the extracted slicer in both positions, the lane at slow passed both bursts
   without error and met both eye rows (671.7 mV, 0.780 UI), but the even slicer's output
   settled only 50.2 ps ahead of the retiming flop's setup, against the 100 ps of row
   ``even_capture_margin``. Its clock-to-q at that bit was 491.2 ps for a 336 mV input, where
   the CI run on schematic slicers gave 398.3 ps and a margin of 143.0 ps. Typical keeps
   229.9 ps. Cause: the wiring of the output path, not the reset. For a +-300 mV input at slow
   in a copy of ``slicer_resolve.sp``, q crosses mid-rail 470 and 478 ps after the clock on the
   extraction, 465 and 470 ps with the 1 um reset switches, and 375 and 379 ps on the
   schematic. ``outn`` falls 17 ps later on the extraction, and each of the five stages from
   ``outn`` to ``q`` (latch driver, second driver, the two NANDs of the SR latch and the output
   buffer) takes 6 to 24 ps longer for a rising q, with 2 to 8 fF of wiring on each of their
   outputs (design description, section 10, Table 10.3). Attempts, clock-to-q for +-300 mV at slow in
   a copy of ``slicer_resolve.sp`` with the same source, clock and loads, taken from the clock's
   mid-rail crossing (463.4 ps rising and 440.5 ps falling on the extraction before): (1) the
   extracted netlist with only the widths of the output path scaled, twice for the first latch
   drivers, 1.5 times for the second drivers, the set and reset PMOS of the SR latch and the
   output buffers, and 1.33 times for the latch's NMOS stacks, 388.7 and 371.5 ps; (2) the same
   with twice for all but the stacks (1.67 times) and the latch's feedback PMOS halved, 369.0
   and 358.9 ps, not drawn because (1) already cut more than 50 ps and keeps the latch's hold
   devices; (3) the sizes of (1) in the schematic and the layout script (first drivers 2.0 and
   1.0 um, second drivers 3.6 and 1.8 um, set and reset PMOS 3.0 um, NMOS stacks 4.0 um,
   output buffers 3.0 and 1.5 um), with every device keeping its fingers and place, so that
   only the latch and regenerative rows grow taller. Fix: (3), kept. Its extraction gives
   397.8 and 379.4 ps for +-300 mV, 65.6 ps less than before, and 535.1 ps for +-5 mV
   (593.5 ps before). The wiring on the output path rises by 0.2 to 0.8 fF a node, and the
   larger first drivers add 0.4 fF of wiring and about 1.5 fF of gate to ``outn`` and
   ``outp``, which fall 7 ps later for 5 mV. The lane at slow then keeps 111.9 ps of even
   capture margin (slicer clock-to-q 427.3 ps at the worst even bit, for a 334 mV input), and
   the row is met. In the schematic at slow the 5 mV input resolves in 253.6 and 250.9 ps
   (239.2 and 236.5 ps before, limit 300 ps), and the trim sweep of ``rx_slicer_trim`` gives
   -89.4 to +102.4 mV over its seven codes, rising at each (-89.6 to +102.5 mV before). Runs:
   ``signoff sim signoff/dqbyte.toml lane`` at slow and typical, extracted, before the fix, and
   at slow after it. The copy of ``slicer_resolve.sp`` at slow on both extractions, on the
   scaled netlists and on the schematic. ``signoff run signoff/slicer.toml`` on the kept
   layout. ``rx_slicer_resolve`` and ``rx_slicer_trim`` at slow (``benches/rx.toml`` with the
   layout key removed) on both schematics. The lane was not rerun at typical or fast, nor the
   31-code trim loop on the new extraction.

12 Logic flow
-------------

12.1 Clock tree not built behind the divider
   Symptom: after clock tree synthesis the word-crossing registers of ``wr_pack`` missed setup
   by 8.9 ns at slow, and the tree builder had reported that net ``clk`` already had a clock
   buffer and skipped it. Cause: ``clk`` is created on the buffer ``clk_root`` after the
   divider register, because a generated clock on a register's own output stops the tree
   builder, and ``insert_buffer`` marks the buffer it places as the timing repair's. The tree
   builder skips a net driven by such a buffer. Fix: ``flow/clock_root.tcl`` marks
   ``clk_root`` as the netlist's own, after which the tree of ``clk`` holds its 3,208
   registers. Run: the stock flow to clock tree synthesis (``flow/config.mk``, 3 threads).

12.2 Divided clock 2.4 ns behind the word clock
   Symptom: with both trees built, ``user_write_data`` missed setup at ``packer.high_half``
   by 2.26 ns at slow, and the synchronised reset missed removal at the clk registers by
   1.35 ns. Cause: the tree builder balances each clock alone. The registers of ``clk`` see
   the word clock's tree, the divider's clock-to-q, ``clk_root`` and an 11-level tree of
   3,600 sinks, about 2.9 ns at slow, where those of ``wclk`` see 0.5 ns, and ``wr_pack``
   has one word-clock period for the crossing. Fix: ``flow/clock_balance.tcl`` clocks the
   divider from the ``wclk`` port ahead of its tree and places delay cells between the port
   and the tree until the two mean arrivals agree at slow (three ``sg13g2_dlygate4sd3_1``,
   0.10 ns left). The write words' port budget is a fraction of the word period, because
   ``wr_pack`` takes them one word period after their clk edge, and the reset's removal at the
   clk registers is not checked, because the same reset holds the divider and ``clk`` has no
   edge until a word period after the release. The crossing's setup slack at slow became
   +1.14 ns before timing repair. Run: an OpenROAD session on the flow's tree database with
   ``flow/phy_byte.sdc``, slow Liberty.

12.3 APB read decode short of hold
   Symptom: the flow's timing repair after the tree left ``prdata`` 0.32 ns short of hold with
   0.006 ns of setup slack, inside its 0.05 ns margin, and reported both as not repaired. Cause: APB read
   data is decoded from ``paddr`` within the cycle, and with 30% of the period at each port
   the decode had 4 ns at slow, so no delay could be added for hold without breaking setup.
   Fix: the bus ports keep 20% of the period at each end, and the derate that the bench
   applies is also in the SDC, so that the flow repairs against it. Run: the stock flow
   (``flow/config.mk``, 3 threads), timing repair after the tree and after global routing.

12.4 Flow far over its CPU budget
   Symptom: the bench's run took 10,284 CPU seconds and 3,773 s of wall time on 3 threads,
   against the 25 CPU minutes and about 15 minutes of wall time planned for CI. Detailed routing
   took 9,026 CPU seconds and 51 minutes of it: its first four iterations cost 39, 32, 33 and
   14 CPU minutes and left 15,729, 7,301, 6,971 and 345 violations, mostly shorts and spacing on
   Metal2. Pin access before global routing took 123 s of wall time on 3 threads. Cause: the
   logic is 39,580 cells besides fill (4,444 registers, 26,092 gates of more than one input and
   1,026 tie cells, one for each FIFO word register's reset), where the budget came from the
   kit's example design of a few hundred cells. Attempts: (1) the track pitches and layer
   adjustment of the platform notes, used from the start; (2) the flow's per-stage metrics
   skipped, which took the floorplan and placement stages from 5.0 to 2.3 minutes of wall time
   between an earlier run and this one. Fix: the logic was cut (failure 12.7) and the flow's pin access and routing settings changed (failure 12.8). Runs: ``signoff sim signoff/dqbyte.toml flow``
   with ``FLOW_THREADS=3``, and an earlier run of the stock flow to its first routing
   iteration (41.6 CPU minutes, 15,479 violations).

12.5 Clean route report refused by the bench
   Symptom: the bench's run in ``signoff sim`` routed without a violation and timed both
   corners, then stopped with "5_route_drc.rpt is empty" and printed no figure. Cause: the
   bench refused every empty report, and the detailed router writes its violation list empty
   when there is none. Fix: the violation list alone may be empty; it must exist, and its entry
   count must equal the last count of the router's log, which must show the end of routing.
   The mended parser read that run's reports as 0 violations, +0.791 and +0.199 ns of setup and
   hold slack at slow, +2.334 and +0.040 ns at fast, and a derate of 5%. The bench was not run
   again in this session, so the rows stay pending. Run: ``signoff sim signoff/dqbyte.toml
   flow``, then the bench's parser on its folder.

12.6 Tree buffers of the strobe clocks without parasitics
   Symptom: reading the flow's SPEF, OpenSTA reported 688 pins of 344 instances not found, in
   the flow's own final report and in both timing sessions of the bench. Cause: the tree
   builder names the buffers of each strobe clock after its port, for example
   ``clkbuf_5_10__f_rclk[3]``, and the SPEF escapes the brackets, which the reader then fails to
   match. Every miss is a buffer of an ``rclk`` tree, so those nets are timed without their wire
   parasitics, and the rclk latencies are short by an unknown amount. The ``rclk`` paths had 1.9
   to 2.2 ns of setup slack at slow on placement parasitics before the derate, and the
   crossings from ``rclk`` ignore clock latency. Fix: ``flow/post_cts.tcl`` renames the tree
   buffers without brackets once the tree is built. That run's routed database, renamed,
   extracted and read again, left no pin unmatched and no driver partly annotated (352
   before); the 555 outputs of the tree builder's unconnected dummy loads and the input port
   ``pwdata[30]`` stay without parasitics. A whole run of the bench with the rename (5 threads)
   gave the same worst slacks and no warning in its timing sessions.
   Runs: ``signoff sim signoff/dqbyte.toml flow``, ``timing_slow.log``; an OpenROAD session on
   its ``6_final.odb``; ``flow/post_cts.tcl`` on a tree database of an earlier run.

12.7 Logic four times its function
   Symptom: the flow's synthesis of ``phy_byte`` gave 42,094 cells and 4,444 flip-flops, and the
   routed block held 39,580 cells besides fill, while the functions of the logic need a fraction
   of that. Cause: a 64 x 8 pass map with four 64:1 read ports in ``train_seq``, a 32-bit buffer
   shifted by a variable amount in and out of each pin's unpacker with two 16:1 read ports of a
   16-word FIFO behind it, a FIFO memory without reset (1,026 tie cells in the routed block),
   an end-of-burst mask for each of the eight slip columns of every checker, Vref and trim
   searches with per-pin widths and switching codes and sixteen midway adders, and a 64:1 map
   port on the APB read mux. Fix, in two cuts, with every function kept and the logic bench
   passing (0 failures in 17 cases, no unknown output after reset) after each:

   * The strobe sweep's window and each pin's run around it are tracked code by code in the
     new ``sweep_window``, and ``SWEEP`` replaces the map port. The Vref and trim searches keep
     their state in the trial registers, because every pin or slicer is driven with the swept
     code during a sweep, and one shared unit on a ring of the per-pin registers does their
     arithmetic while the next read runs. One counter serves as the step time-out and the
     periodic interval.
   * ``rd_fifo`` holds eight words with a reset and is read as two banks. ``rd_unpack`` takes
     each output word through one fixed 16-bit window at the burst's slip. The checker's
     columns 1 to 7 compare the first 8 bits with the pattern and every later bit through the
     pattern's recurrence, with one end-of-burst mask. One PRBS7 state in ``prbs7_gen`` makes
     the eight pins' training bytes at the word clock, each pin's seed a fixed map of it.

   The flow's synthesis then gave 17,417 cells and 2,343 flip-flops (``train_seq`` with
   ``sweep_window`` 6,871, ``phy_regs`` 1,258, each pin's read path about 1,157). Aims of 6,000
   cells for the sequencer with its registers and 1,000 for a pin were not reached, because most
   of what is left is registers with their hold muxes and the liberty's fanout limit of 8, which
   puts 1,900 buffers into the placed block. Runs: the flow's synthesis (``make -f
   $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk synth``) of the whole block and of each
   module as its own top; ``signoff sim signoff/dqbyte.toml logic --corner typical`` after
   each step (224 to 287 CPU seconds with other simulations sharing the machine);
   ``tests/test_read_path.py`` (567 checks) and ``tests/test_sweep_window.py`` (164 pass maps).

12.8 Flow's CPU time on the lean logic
   Symptom: on the first cut of the logic the stock flow's detailed routing took 44 CPU minutes
   for its first iteration alone, against 25 CPU minutes planned for the whole flow and timing.
   Cause: the two pin-access searches (one before global routing, one at the start of detailed
   routing) looked for several access points on every pin of the kit's cells, and each of the
   router's first three iterations re-routed the whole block with Metal2 crowded by pin access.
   Each floorplan and setting tried is listed below, all at ``CORE_UTILIZATION`` 50 and
   ``PLACE_DENSITY`` 0.60 unless named, with the tracks of ``flow/make_tracks.tcl``:

   1. First cut of the logic (flow synthesis 20,906 cells), layer adjustment 0.3 on Metal2 to
      Metal5, 3 threads: 22,690 cells placed, pin access before global routing 215 s of wall
      time, the router's own pin access 9 CPU minutes, first iteration 44.1 CPU minutes with
      8,964 violations. Stopped in the second iteration.
   2. The same logic, ABC's buffers removed and the layer adjustment raised to 0.6 on Metal2 and
      0.4 on Metal3, 2 threads: 21,577 cells after the tree, pin access 288 s of wall time and
      8.4 CPU minutes, iterations 0 and 1 19.2 and 18.4 CPU minutes with 4,610 and 1,279
      violations. Stopped in the third iteration. Rerun from its global route with the router's
      pin access skipped, the first iteration gave the same 4,610 violations in 19.8 CPU minutes,
      and with via generation disabled it was no faster.
   3. The lean logic (17,417 cells synthesised), no port buffers, 2 threads: 17,407 cells placed,
      1,879 of them buffers for the fanout limit; pin access 263 s of wall time, 704 CPU seconds
      for the global route stage. Stopped in the first iteration.
   4. Pin access with one access point a pin on that placement: 25 s of wall time against 263 s.
      The router's first iteration with one access point a pin on the same global route took 5.4
      CPU minutes and left 4,618 violations.
   5. ``CORE_UTILIZATION`` 65 and ``PLACE_DENSITY`` 0.72, and 60 and 0.70 (17,342 cells placed):
      both stopped before detailed routing finished, the second with 265 CPU seconds in its
      global route stage against 218 at 50%, so neither was measured to the end.

   6. Antenna margin in the global route stage's repair (``repair_antennas -ratio_margin 20``):
      no effect, the repair found and mended the same violations (10, 5, 1; 17 and 1 diodes),
      and margins of 50 and 90 found none on the repaired route. The one net that broke the
      rule after detailed routing (``pwdata[14]``) had a cumulative area ratio of 114 against
      200 on the global route, so the detailed wires ran almost twice the global ones.
   7. An antenna diode beside every input port's pin before global routing (248 diodes,
      ``flow/route_setup.tcl``): the global route stage's repair needed 4 jumpers and no diode,
      detailed routing gave 4,546, 576, 484, 23, 2, 2 and 0 violations and the antenna check
      after it found none, so the router's second pass (479 CPU seconds in the CI run) was
      gone. The bench met every flow row with 18,856 cells besides fill in 2,782 CPU seconds
      and 1,250 s of wall time on 3 threads (load average 5 to 7.5).
   8. ``CORE_UTILIZATION`` 65 and ``PLACE_DENSITY`` 0.72 with the input-port diodes: die 648.8
      um square, wirelength 913 against 930 mm, detailed routing 4,932, 880 and 732 violations
      in its first three iterations at no lower cost an iteration (423 to 474 CPU seconds at
      load 7 to 8). Stopped there.
   9. Two access points a pin in the detailed router: pin access 272 against 62 CPU seconds,
      iteration 0 with 4,224 violations against 4,546 in 643 against 458 CPU seconds. Stopped.
   10. The settings of trial 7 on the third cut of the logic (review table row C4, 14,292 cells
       synthesised): 15,701 cells besides fill, every flow row met in 2,464 CPU seconds and
       1,096 s of wall time on 3 threads (load 4 to 8.5), 1,827 of them in detailed routing,
       357 of those in a second pass for one antenna violation on an output port's net
       (``odt_code[4]``).
   11. Trial 10 with ABC's delay script (``ABC_AREA`` 0), which keeps each 2:1 multiplexer as
       one cell where the area script splits it into three: 13,898 cells besides fill, 2,287
       registers, 249,995 um2 of cells, detailed routing 3,813, 462, 384, 1 and 0 violations,
       no antenna violation after routing, and every flow row met (setup +0.200 and hold
       +0.151 ns at slow, setup +2.094 and hold +0.027 ns at fast, 5% derate) in 2,048 CPU
       seconds and 1,002 s of wall time on 3 threads (load 3 to 5).
   12. An antenna diode beside every output port as well as every input port (653 diodes in
       place of 248, ``flow/route_setup.tcl``, 2 threads, load average 15 to 16): the global
       route stage found the same 5 then 4 antenna violations and inserted the same 4 diodes,
       detailed routing gave 3,888, 451, 356, 4 and 0 violations in iterations 0 to 4, the first
       four at 408, 409, 287 and 275 CPU seconds (1,382 CPU seconds for the pass), and the
       check after it still found 2 antenna violations, inserted 4 diodes and started the
       second pass. The nets that break the rule after routing are therefore not port nets.
       Stopped in the second pass.

   The detailed router's first three iterations rip up and re-route the whole block whatever
   the violation count, at 280 to 460 CPU seconds each depending on the logic and the load, and
   the fourth starts from 380 to 480 violations spread over the die and costs about as much
   again. A pass in which nothing is left to route still took 275 CPU seconds an iteration, so
   the cost is in setting up each tile, not in the violations.

   Fix: one access point a pin in both searches (``flow/route_setup.tcl`` wraps the global
   route stage's call, and ``DETAILED_ROUTE_ARGS`` passes it to the router), the Metal2 and
   Metal3 adjustment of trial 2, no port buffers, ABC's buffers removed, an antenna diode beside
   every input port (trial 7) and ABC's delay script (trial 11). On the lean logic of the first
   two cuts the bench routed 18,626 cells besides fill in 2,844 CPU seconds and 1,051 s of wall
   time on 4 threads, and inside a whole CI run (clean clone of 320fb9c) in 3,002 CPU seconds,
   when CI took 46 min 43 s and 265 CPU minutes, so the bench went to ``flow/flow.toml`` for a
   time. On the third cut with trials 7 and 11 it routes 13,898 cells, within the plan's 15,000,
   in one detailed-route pass and 2,048 CPU seconds, and it is back in ``signoff/dqbyte.toml``.
   That is still over the plan's 25 CPU minutes after three recorded attempts (pending
   ``flow_cpu``). Runs: the stock flow to detailed routing in trials 1 to 3, 5, 8, 9 and 12,
   OpenROAD sessions on their databases for trials 2, 4 and 6, and ``signoff sim`` of the bench
   with ``FLOW_THREADS`` 3 or 4 for the rest.

12.9 Burst framing lost after a read without strobe edges
   Symptom: in the third cut of the logic (the read path on the strobe side, review table row
   C4) each pin's first word of a burst was found from a toggle that the read command flipped in
   the wclk domain. A read command that got no strobe edges flipped it once, and the next
   command flipped it back, so that burst's word 0 was not seen: its bytes paired one byte off,
   and the checker kept the flags of an older burst, which could pass a gate code falsely. The
   logic bench never issues a read without edges, so it passed. Cause: the framing state lived
   in the strobe domain and was only toggled from wclk, never reset per read. Fix: each read
   command pulls ``burst_rst_n`` (a wclk register) low for one wclk period, which clears every
   pin's ``in_burst`` flag while its ``rclk`` is still, as the synchronised reset does. Run:
   ``tests/rtl/read_path_tb.sv`` (``tests/test_read_path.py``), whose case of a read without a
   burst before a framed one fails the toggle version and passes the fix.

12.10 Narrow pin centred on the second eye
   Symptom: on the parameter files regenerated after the pad protection and the receiver bias
   changes, the logic bench case ``gate_narrow_pin`` (typical, pin 5 narrowed by 0.3 UI) failed
   its centre check: the logic trained strobe code 37, while the model's common window of PRBS
   reads at the trained codes ran from code 1 to 15, centre 8. Every other check of the case
   passed, the margin each side of every pin included. Cause: the logic finds the window in the
   sweep at the held Vref, where the narrow pin fails the first eye, and centres the next whole
   eye; the check scores the model with the trained Vref and trims, which open a first eye at
   codes 1 to 15. Both eyes are whole and hold the margin. Not mended: the centre check of this
   case is a listed miss of the logic bench (pending row ``logic_narrow_pin_centre``), and the
   check's model window should be taken at the sweep's own Vref. Run: ``signoff sim
   signoff/dqbyte.toml logic --corner typical`` on the tree of the crossed-corner merge with
   the regenerated parameter files, RTL in Icarus.

13 IBIS view
------------

13.1 Termination read between grid points at slow
   Symptom: the ibis bench at slow stopped with "the table has no point at +0.30 V" after its
   sweeps had finished. Cause: the termination's resistance is read at a pad of 0.84 V, which in
   the [POWER Clamp] table is VDDQ less 0.84 V. That is 0.36 V at typical and fast but 0.30 V at
   slow, between two points of the 0.04 V grid, and the bench looked for an exact point. Fix: the
   resistance is interpolated between table points (``ibis.tables.ohms_at``), with the grid kept.
   Run: ``signoff sim signoff/dqbyte.toml ibis --corner slow``.

13.2 Pad current balance refused at fast
   Symptom: the ibis bench at fast refused its ground-referenced sweep, because 1.33e-07 A of the
   pad source's current, 1.0e-6 of the largest, returned through none of the rail sense sources.
   Cause: the check's tolerance of 1e-6 was too tight. The same arithmetic on the sweeps of the
   three corners gives the largest imbalance at the -1.28 V end of the sweep every time, 1.3e-08 A
   at slow, 4.6e-08 A at typical and 1.3e-07 A at fast, so it grows at low temperature and with
   the fast models. Its path (gate current into the predrivers' outputs and the termination's
   enable node, or gmin) was not separated further. Fix: the tolerance is 1e-4 of the largest
   current, which still refuses a missing sense source, because every state carries milliamperes
   through each rail at one end of the sweep or the other. Run: ``signoff sim signoff/dqbyte.toml ibis
   --corner fast``, and the balance recomputed from the sweep files of all three corners.

13.3 IBIS tables out of date once the pads carry their protection
   Symptom: the ``ibis`` bench at typical missed ``ibis_table_error`` with 256.6% against 2%,
   from the clamp tables (write ground clamp 233%, write power clamp 257%, read power clamp 84%),
   while the pull-down and the four waveforms stayed within 0.15%. Cause: the committed
   ``ibis/abbot_pod.ibs`` had been made without the ESD diodes, which carry 71 mA at -1.28 V in
   the ground clamp and 54 mA at VDDQ + 1.28 V in the power clamp. Fix: the file is regenerated
   by ``make ibis`` after ``make model-parameters``. C_comp at typical rose by the 5 fF of
   ``rx_esd``, from 741 to 746 fF (write) and from 600 to 606 fF (read), in decks that still
   held the channel's pad capacitor (failure 14.6 took it out later). Run: ``ibis`` at typical,
   slow and fast (schematic), 27 CPU seconds each.

14 AMI receiver model
---------------------

14.1 Pad waveform of the AMI eye from superposed pulses
   Symptom: the AMI eye, replayed from linear impulse responses of the pad on the lane's 144 bits,
   came out 9 to 10% below the model's eye on the same bits (690.1 against 765.5 mV at typical),
   and its slicer input differed from the model's by up to 157 mV. Cause: the DRAM's pull-down
   current depends on the line voltage, and the model solves it sample by sample for the whole
   pattern, so its pad is not a linear sum of single-bit responses. An AMI channel must be one
   impulse response a line. Attempts, AMI eye and errors against the transistor eye at typical,
   slow and fast: (1) the impulse as the derivative of the model's falling step (ones, then zeros),
   809.4, 801.9 and 810.7 mV, errors 3.8, 12.7 and 3.2% in height and 6.9, 6.6 and 7.8% in width,
   because every run of zeros then reaches the settled low level at the first bit's current;
   (2) the mean of the falling step and the negated rising step, the rising step taken after
   only four zero bits, 708.1, 702.2 and 717.5 mV, errors 9.2, 1.3 and 8.7% in height and 8.0,
   6.1 and 7.6% in width. The slicer input differed from the model's by 44 to 50 mV RMS in (1)
   and 60 to 64 mV RMS in (2). Kept: the impulse is the derivative of the step that the model's
   own single-zero pulse sums to, which is the pulse that the statistical eye of the design description's section 6.2
   superposes. It gives errors of 11.5, 4.7 and 10.2% in height and 4.9, 5.5 and 3.8% in width,
   inside the limit of 20%, and the difference from the model's eye remains. Runs: ``ibis.ami``
   replays on the parameters, codes and bits of the saved lane folders of the CI run of 4d0a601
   (bench ``lane``, all three corners, schematic), without ngspice.

14.2 Failed AMI_Init not seen through pyibis-ami
   Symptom: ``AMIModel.initialize`` of pyibis-ami 10.0.0 raised nothing for a corner that the
   library lacks (``Preamp_Corner`` set to ``nokit``), and handed back the channel's impulse
   unchanged, which reads as a receiver of unity gain. Cause: it discards AMI_Init's return
   value. Fix: the library's message starts with ``abbot_pod_rx error:`` whenever AMI_Init
   returns 0, ``ibis.ami`` raises on that message, and ``load_errors`` also compares the
   returned impulse with the closed form at every corner. Run: ``tests/test_ami.py``
   (``test_init_fails_on_a_corner_the_library_lacks``).

14.3 AMI_Init and AMI_GetWave disagree
   Symptom: on PRBS7 of plus and minus 0.36 V about Vref through a 50 ps RC (254 bits), the eye
   through AMI_GetWave was 1,128.1 mV at typical and the eye of AMI_Init's impulse 1,932.2 mV
   (1,221.5 against 1,968.9 mV at slow, 1,033.5 against 1,908.5 mV at fast). On the model's own
   impulses and the lane's 144-bit burst, Init's eye was 8.7% taller than GetWave's on the same
   superposed pad at typical (745.0 against 685.5 mV). Cause: Init applied the preamp's
   small-signal gain at the threshold (2.685 at typical), while GetWave applies the whole DC
   transfer, which limits at -534 and +615 mV. Taking the large-signal gain at the trained swing
   alone (plus and minus 0.36 V, gain 1.567) does not cure the channel case: there the pad eye's
   inner levels sit at about plus and minus 0.14 V, where the transfer is still steep, and that
   gain gave a linear eye of 435 mV against GetWave's 685 mV. Fix: AMI_Init forms the pad eye of
   a PRBS7 stimulus through the impulse matrix it is given (the aggressors on the same sequence
   shifted 42 and 84 bits), and applies the secant gain of the DC transfer between that eye's
   inner levels, either side of the reference. On a channel without ISI the eye is the whole
   swing, so the gain is the large-signal gain at the trained swing. The message reports the pad
   eye and the gain. Runs: a replay script outside the project on the model (no ngspice), with the
   library of commit fe4c718 against the new one.

14.4 No declared input reference
   Symptom: the library, fed the pad wave itself (0.49 to 1.20 V, the 50 ps RC case above), put
   out a slicer input with a mean of 613 mV and a 2.1 mV eye at typical. Cause: GetWave expected
   the pad less Vref, and the .ami declared no reference. Fix: ``Vref`` in the .ami (volts, the
   logic's trained pin 0 Vref at each corner: codes 33, 32, 33, so 0.8514, 0.8038 and 0.8919 V)
   and ``Vref_Offset`` (volts, default 0) for margining; GetWave subtracts their sum, and Init
   refuses a parameter string without ``Vref``. Run: same script.

14.5 AMI eye compared on its own pad
   Symptom: the lane's AMI eye used a pad built by superposing single-bit pulses (428 to 1,254 mV
   at typical), while the model's eye solves the DRAM driver against the line (519 to 1,259 mV),
   so the AMI figure carried the channel's superposition error (failure 14.1), and the test fed
   both sides the same superposed pad. Fix: the lane and the tests drive AMI_GetWave with
   ``ibis.ami.model_pad``, the same sums as ``LaneModel.slicer_wave`` before its preamp; the GetWave
   eye then equals the model eye to the digits printed (761.27 mV and 0.7517 UI at typical), so
   the row holds the receiver alone. The superposed pad stays where it belongs, in the Init
   eye, which is what a statistical simulation sees. Runs: same script and
   ``tests/test_ami.py::test_getwave_eye_is_the_model_eye_on_the_same_pad``.

14.6 Pad capacitance counted twice
   Symptom: C_comp was 741 fF (write model) and 600 fF (read model) at typical, and the channel
   model adds 200 fF at each end again. Cause: the ibis decks carried the channel's 200 fF pad
   capacitor at the pad. Fix: the capacitor is out of ``benches/ibis_iv.sp`` and
   ``benches/ibis_edges.sp``, so C_comp holds the units and their 80 fF of wiring (541 and 400 fF
   at typical) and the edge tables are taken on the same pad load. Run: ``make ibis`` (bench
   ``ibis``, three corners, schematic), then ``signoff sim signoff/dqbyte.toml ibis --corner
   typical --out build/ibis-check``.

14.7 Strobe pins on the DQ read model
   Symptom: DQS_t and DQS_c selected the DQ read model, with its AMI receiver and Vref
   thresholds, and ``[Diff Pin]`` gave vdiff NA. Fix: model ``dqs_read_odt60`` (Input, the same
   clamp tables and C_comp, no algorithmic model) in the ``dqs`` selector, and vdiff 15 mV. Run:
   as 14.6.

14.8 Library not where the .ibs names it
   Symptom: ``make ami`` left the library in ``build/``, while the .ibs names
   ``abbot_pod_rx_x86_64.so`` without a path, so pyibis-ami looks for it beside the .ibs. Fix:
   ``make ami`` builds into ``ibis/`` (ignored by git). Run: ``make ami``, and
   ``tests/test_ami.py::test_library_loads_from_where_the_ibs_names_it``.
