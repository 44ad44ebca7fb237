abbot-pod DQ byte slice
=======================

1 Design
--------

abbot-pod is one byte slice of the DRAM PHY in an accelerator's memory controller: eight DQ pins
and one DQS pair of a pseudo-open-drain interface at 1.6 Gb/s per pin, on IHP SG13G2 1.2 V CMOS.
Each DQ pin writes through an 8:1 serialiser of 2:1 muxes into a 40 ohm pull-down of six trimmed
240 ohm units, and reads through four trimmed 240 ohm PMOS termination units, an NMOS-input
preamp against a 6-bit Vref ladder, two StrongARM slicers on the two edges of the delayed strobe
and a 2:8 deserialiser in the strobe domain. The strobe is received by the same preamp, then
converted, gated and delayed in 6-bit binary steps. ZQ calibration sets the pull-down units
against a 240 ohm reference and the termination units against a calibrated pull-down replica.
The byte's logic (SystemVerilog) holds the register block, PRBS7 generator and checker, ZQ
control, training sequencer, write packing and the read FIFO.

One DQ pin with the strobe is designed at transistor level and simulated in ngspice. The slicer
with its trim is drawn from the kit's PCells and extracted, and the extracted slicer is
simulated in both slicer positions. The logic trains itself on a Python lane model whose
parameters come from block simulations at each corner, and the transistor lane then carries
PRBS7 bursts at the codes that the logic found.

The leaf cells are listed in Table 1.1 with their ports in SPICE order, each in one file under
``spice/``. A bus is written with its most significant bit first (``t4 t3 t2 t1 t0`` as ``t4..t0``).
The levels ``ser8``, ``ser_dqs``, ``rx_deser``, ``dqs_delay``, ``dqs_rx``, ``gate_ctl``, ``tx_dq``,
``tx_dqs``, ``rx_dq``, ``rx_dqs`` and ``lane`` are built from them. The strobe receiver ``dqs_rx``
(``inp inn en nbias out vdd vss``) is an ``rx_preamp`` with DQS_t and DQS_c at its inputs, followed
by ``dqs_conv``.

Table 1.1. Leaf cells

=================  ======================================  ========================================================================
Cell               Ports                                   Function
=================  ======================================  ========================================================================
``mux2``           ``d0 d1 ck ckb q vdd vss``              half-rate 2:1 stage, retiming latch on ``d1``
``div2``           ``ck ckb rstb q qb vdd vss``            static divide-by-2 with reset
``dff``            ``d ck rstb q vdd vss``                 static flip-flop with reset
``tx_predrv``      ``in out vdd vss``                      predriver of six pull-down units
``tx_pd_unit``     ``pad d t4..t0 vddq vss``               240 ohm NMOS pull-down unit, rppd ballast, 5-bit trim
``odt_unit``       ``pad en t4..t0 vddq vss``              240 ohm PMOS termination unit to VDDQ, 5-bit trim
``vref_ladder``    ``c5..c0 vref vddq vss``                6-bit rppd Vref ladder and tap tree, always on
``rx_bias``        ``en nbias vdd vss``                    resistor-referenced bias of the receivers
``rx_preamp``      ``inp inn en nbias outp outn vdd vss``  NMOS-input differential preamp
``rx_slicer``      ``inp inn clk q qb t4..t0 vdd vss``     StrongARM slicer with SR latch, signed capacitive trim
``dqs_conv``       ``inp inn en nbias out vdd vss``        differential to CMOS converter of the strobe
``dqs_dly_stage``  ``in out s3..s0 vdd vss``               delay stage with switched cmim loads
``dqs_gate``       ``in en out outb vdd vss``              glitch-free strobe gate
``sel4``           ``in0 in1 in2 in3 s1 s0 out vdd vss``   static 4:1 select of the gate timing
``zq_comp``        ``in clk q vdd vddq vss``               clocked ZQ comparator against VDDQ/2
``pad_esd``        ``pad vddq vss``                        primary pad protection, the kit's ``diodevdd_2kv`` and ``diodevss_2kv``
``rx_esd``         ``pad gate vdd vss``                    secondary protection before a receiver gate, rppd and a small diode pair
=================  ======================================  ========================================================================

2 Pins and registers
--------------------

The byte's pads and supplies are listed in Table 2.1, and the ports of its logic (``phy_byte``)
in Table 2.2. Packed buses carry pin n in bits [w n + w - 1 : w n].

Table 2.1. Pads and supplies

==============  =========  ==========================================================
Pin             Direction  Function
==============  =========  ==========================================================
DQ0 to DQ7      in, out    data, 40 ohm pull-down on write, 60 ohm to VDDQ on read
DQS_t, DQS_c    in, out    strobe pair, the same driver and termination as DQ
ZQ              analog     240 ohm reference resistor to VDDQ, off chip
VDDQ            supply     pad drivers and termination, 1.2 V
VDD             supply     core, receivers and logic, 1.2 V
VSS             supply     ground
==============  =========  ==========================================================

Every signal pad and ZQ carries ``pad_esd``, and every receiver gate behind a pad is fed through
``rx_esd``. A line may carry 200 fF of pad and ESD capacitance at each end. At the controller end
that includes the protection's own, 52.2 fF at typical (49.3 at fast, 55.5 at slow, bench
``esd_load``, schematic), so the channel model holds 148 fF there and 200 fF at the DRAM end. The
supply clamp between VDDQ and VSS belongs to the pad ring and is not part of the slice, and no
ESD rating is stated.

Table 2.2. Logic ports

=================================================================  =========  ===========  ======  =====================================================================
Port                                                               Direction  Width        Clock   Function
=================================================================  =========  ===========  ======  =====================================================================
``wclk``                                                           in         1                    200 MHz word clock from the serialiser
``rst_n``                                                          in         1            async   reset, released through two flip-flops on ``wclk``
``clk``                                                            out        1                    100 MHz clock, ``wclk`` divided by two
``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``           in         1, 1, 1, 8,  clk     APB
                                                                                32
``prdata``, ``pready``, ``pslverr``                                out        32, 1, 1     clk     APB, no wait states
``user_write_valid``, ``user_write_data``                          in         1, 8 x 16    clk     controller write words
``user_read_valid``, ``user_read_data``                            out        8, 8 x 16    clk     read words of user reads, bit 0 of the burst first
``dram_write``, ``dram_read``, ``dram_address``, ``dram_short``    out        1, 1, 2, 1   clk     training and user commands to the command path
``pd_code``, ``odt_code``                                          out        5, 5         static  unit trims of every driver and termination unit
``vref_code``                                                      out        8 x 6        static  Vref ladder code of each pin
``trim_even``, ``trim_odd``                                        out        8 x 5        static  slicer trims t4..t0: t4 high for a code of 0 or more, t3..t0 its size
``strobe_code``                                                    out        6            static  strobe delay code
``gate_shift``, ``gate_phase``                                     out        2, 2         static  read gate latency, code 4 shift + phase
``rx_en``, ``odt_en``                                              out        1, 1         clk     bias and receivers on; read termination on
``gate_en``                                                        out        1            wclk    read gate window
``write_valid``, ``write_data``                                    out        1, 8 x 8     wclk    write words to the serialisers, ``write_valid`` one ``wclk``
                                                                                                   period ahead of the first word. Each leaves the logic 0.0 to 4.8 ns
                                                                                                   (``write_valid``) or 0.0 to 3.6 ns (``write_data``) after the
                                                                                                   rising ``wclk`` edge at the port
``rclk``, ``read_data``                                            in         8, 8 x 8     rclk    deserialiser words, one rising ``rclk`` edge each
``zq_pad_high``, ``zq_inner_high``                                 in         1, 1                 ZQ comparator outputs
``zq_replica_en``, ``zq_pad_clk``, ``zq_inner_clk``                out        1, 1, 1      clk     ZQ replicas and comparator clocks
``zq_pd_trial``, ``zq_pu_trial``                                   out        5, 5         clk     ZQ trial codes
=================================================================  =========  ===========  ======  =====================================================================

The register block answers every APB transfer in its access phase, with ``pready`` high and
``pslverr`` low, so a transfer takes two clk cycles, and a transfer may follow another at once with
``psel`` held high. Read data is decoded from ``paddr`` within the cycle.

The registers are listed in Table 2.3. They sit on the APB at the byte's base address. Codes read
back are those that drive the lane outputs, which are the stored codes whenever the sequencer
rests, and stored codes can be written only while it rests. The slicer trims are read and written
as signed codes, and ``trim_even`` and ``trim_odd`` carry each one as sign and size, as
``rx_slicer`` decodes its pins. A trim of -16, which training never sets, is driven as -15.

Table 2.3. Registers

===========  =========  ===========  ===================================================================================
Address      Name       Access       Fields
===========  =========  ===========  ===================================================================================
0x00         CONTROL    write        [0] train, [1] wake, [2] idle, [3] user read, [4] 16-bit burst
0x04         ENABLE     read, write  [4:0] training steps, reset 0x1F; [8] periodic check
0x08         STATUS     read         [0] busy, [1] link up, [2] retrain request, [3] truncated, [4] ZQ busy,
                                     [5] FIFO overflow, [13:8] state, [19:16] error step, [23:20] error cause,
                                     [26:24] ``zq_ctrl`` error, [30:28] check moves
0x0C         TIMEOUT    read, write  [15:0] step time-out in clk cycles, reset 20000; [23:16] read window, reset 48
0x10         WAKE       read, write  [7:0] start-up count in clk cycles, reset 20; [13:8] gate training strobe code,
                                     reset 32
0x14         PERIODIC   read, write  [15:0] check interval in clk cycles, reset 1000
0x18         CYCLES     read         [15:0] last training, [31:16] last wake, in clk cycles
0x20         UNITS      read, write  [4:0] pull-down code, [12:8] ODT code
0x24         STROBE     read, write  [5:0] strobe code, [11:8] gate latency, [21:16] and [29:24] window edges,
                                     [31] truncated
0x28         SLIP       read, write  [3n+2:3n] slip of pin n
0x40 + 4n    PIN n      read, write  [5:0] Vref, [12:8] even trim, [20:16] odd trim, trims -15 to +15 in two's complement
0x60 + 4n    EDGES n    read         [5:0] and [13:8] pin window edges, [21:16] and [29:24] Vref failing codes
0x80         SWEEP      read         [5:0] last completed strobe code of the sweep, [15:8] pins passing at that
                                     code, [16] valid (cleared when training starts)
0x88         LIMITED    read         [7:0] even and [15:8] odd slicers whose trim did not switch inside the span
===========  =========  ===========  ===================================================================================

Error steps are 1 ZQ, 2 patterns, 3 gate, 4 strobe, 5 Vref, 6 trims, 7 wake and 8 periodic
check. Causes are 1 time-out, 2 nothing found, 3 code range (ZQ), 5 gate check and 6 strobe
check. While the Vref or trim step runs, ``EDGES n`` [29:16] and ``LIMITED`` may show another
pin's value for up to 16 clk cycles after each read, because the search's registers turn round
one shared unit. They are valid once the step ends.

Gate training holds the gate enable for exactly the burst's 19 word clocks and steps the 16 gate
codes, and a code passes when every pin delivers all 19 words, whatever its data eye. The gate
latency is the middle of the first run of passing codes, rounded down. The bench DRAM answers a
read with its static preamble 16 tCK after the command's word-clock edge, and the model finds
the runs 10 to 11 at typical and fast and 11 to 12 at slow against the gate cell's opening
measured at each corner (bench ``model``, CI run on a clean clone of 4ae81de).

With ``ENABLE[8]`` set, the periodic check's interval counts every clk cycle while the link is
up, user reads included, holds in idle and restarts after every completed two-code check
(training, wake or periodic). Once it has expired the check runs before the next user read and
never inside a wake. A user read on a busy link is therefore delayed by at most one check with
its three retries, 8 reads, which took 149 clk cycles (1.49 us) in the logic bench (case
``periodic_check_step_drift_busy``, typical parameter set, commit e0b7d88).

In idle the bias, the preamps, the slicers' clocks and the strobe receiver are off, and every
code is kept. The eight Vref ladders of the byte, one a DQ pin, have no enable and stay on,
because a ladder started from off settles too slowly for the 2 us wake. Table 2.4 gives the
byte's idle current. The VDD row is nine bias lines with their receivers, scaled from the one-pin
figure.

Table 2.4. Idle current of the byte (design bench ``rx_bias_start`` on branch bias, schematic)

============================  =====  =======  =====  ====
Supply                        slow   typical  fast   Unit
============================  =====  =======  =====  ====
VDDQ, eight Vref ladders      89     104      122    uA
VDD, bias and receivers off   9.0    0.6      0.1    uA
============================  =====  =======  =====  ====

3 Operating conditions
----------------------

The byte is specified for the conditions in Table 3.1. Every figure of section 4 is taken at the
three corners of Table 3.2.

Table 3.1. Operating conditions

=====================  =======  =======  =======  ======
Parameter              Minimum  Typical  Maximum  Unit
=====================  =======  =======  =======  ======
VDDQ                   1.14     1.20     1.26     V
Core supply            1.14     1.20     1.26     V
Junction temperature   -40      25       125      C
Data rate per pin               1.6               Gb/s
Word clock (wclk)               200               MHz
Logic clock (clk)               100               MHz
=====================  =======  =======  =======  ======

Table 3.2. Simulation corners

========  =======  ======  ===========  =========================
Corner    Devices  Supply  Temperature  Resistors and capacitors
========  =======  ======  ===========  =========================
slow      ss       1.14 V  125 C        worst case
typical   tt       1.20 V  25 C         typical
fast      ff       1.26 V  -40 C        best case
========  =======  ======  ===========  =========================

4 Figures
---------

Every row of the specification and of the project's own configuration is given in Table 4.1
with its value at each corner where it is judged. The figures come from one CI run of
``.ci/run`` on a clean clone of commit 0d2a3b6 (``signoff run signoff/dqbyte.toml``). A value is
the worst over the run's figures of that row and corner, and a row with samples gives the worst of its mismatch
samples. The source names the bench, what it simulates and whether the cells were schematic or
extracted. The transistor lane simulates every block of the data path, with the drawn slicer
extracted (capacitance only) in both slicer positions, through the project's channel model. Each
burst is 144 bits of PRBS7, so each corner compared 144 write bits and 144 read bits, which proves
no error rate. Rows of the model are estimates with the preamp's ``.noise`` output noise and an
assumed 5 ps rms of random jitter.

Table 4.1. Figures at the three corners (CI run of ``.ci/run`` on a clean clone of commit 0d2a3b6)

.. include:: datasheet_figures.rst

The eye rows, which the specification states at slow on extracted slicers, are the transistor eye
at the slicer input over the read burst. The residual offset rows come from 20 mismatch samples at
typical (bench ``offset``). On 200 samples (the command of ``make offset-200`` on commit 08b77a4, extracted slicers) the
largest residuals were 4.90 mV (even) and 5.46 mV (odd), with no sample failing, as section 9 of
the design description (``doc/design.rst``) records.

Four rows of the write burst hold the pad devices to the kit's ratings over the burst and the
3 ns of idle line after it, when the pad rises above VDDQ as the pull-down releases the line.
Table 4.1 gives them from its CI run, with the protection in: the largest gate voltage of the
pull-down legs was 1,323, 1,393 and 1,463 mV at slow, typical and fast, and the DQ pad peaked at
1,323, 1,393 and 1,463 mV. Table 4.2 gives the same figures from lane runs of their own, made
before the pads carried their protection. The gate figure is the largest voltage from
a device's gate to its source, drain or bulk, because an off leg with its gate at 0 V carries the
pad's overshoot on its drain. The kit states no operating limit for drain-source voltage, so its
breakdown voltage BVDSS (at VGS = VBS = 0 and 10 nA/um) is the limit, with no margin. The pads
themselves have no row, because the kit gives no pad limit.

Table 4.2. Pad and device stress in writes (bench ``lane`` on branch writepad, transistors, extracted slicers, 144 bits)

=====================================================  =====  =======  =====  ====================================================
Row, figure (mV)                                       slow   typical  fast   Limit, source
=====================================================  =====  =======  =====  ====================================================
``write_pd_gate_voltage``, pull-down units             1,323  1,394    1,463  1,650, VGS (SG13G2 Process Specification, 2.1)
``write_pd_drain_source``, pull-down units             1,325  1,405    1,479  2,000, NMOS BVDSS (SG13G2 Process Specification, 2.1)
``write_odt_gate_voltage``, termination units          1,238  1,298    1,350  1,650, VGS (SG13G2 Process Specification, 2.2)
``write_odt_drain_source``, termination units          1,238  1,298    1,350  2,200, PMOS BVDSS in magnitude (SG13G2 Process Specification, 2.2)
DQ pad peak, no row                                    1,323  1,394    1,463
=====================================================  =====  =======  =====  ====================================================

With the protection in, the DQ pad peaked at 1,317, 1,385 and 1,457 mV at slow, typical and fast
(bench ``lane`` on branch esd, transistors, extracted slicers).

5 Unmet rows
------------

Table 5.1 lists what is not met, as ``signoff/pending`` holds it, with the best figure and the
reason. The CI figures in it are those of the run on 0d2a3b6. The crossed corners are design targets of single blocks at supply
and temperature pairs that the three locked corners do not reach, run outside CI.

Table 5.1. Unmet rows and targets

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Best figure and reason
   * - ``flow_cpu``
     - The flow and its timing took 2,129 CPU seconds and 929 s of wall time on 4 threads in the CI run on 0d2a3b6 (3,191 and 1,313 s on df97385), 14,358 cells besides fill, 2,348 registers, every flow row met, against the plan's 25 CPU minutes; detailed routing took one pass of 16 iterations (3,786, 515, 462 and 13 violations, then 3 to 1 over eleven more, then 0) with no antenna repair; the same commit on 2 threads outside CI took 2,327 CPU seconds and gave the same arrivals; four attempts recorded (failure 12.8, trials 6 to 12: one access point a pin, antenna diodes at the input ports, the third cut of the logic with ABC's delay script, diodes at the output ports too); the first three iterations re-route the whole block at 280 to 460 CPU seconds each, so a smaller die or a hierarchical flow of the eight pin paths is the next step.
   * - ``dqs_gate_power_up``
     - The enable latch of dqs_gate has no reset, so after power-up it may stand open and pass one stray strobe edge to the deserialiser before the first read (failure 4.10); no word is lost because the count restarts at every gate opening, and the lane's read deck starts the latch closed as a previous read leaves it.
   * - ``gate_en_capture``
     - The routed logic delivers gate_en 1.17 to 1.30 ns after the wclk port edge at typical, 1.83 to 2.04 ns at slow and 0.79 to 0.88 ns at fast (flow bench on 7bbf10f, 5% derate), while gate_ctl takes it on the ck90 edge 1.56 ns after the ck0 edge that made wclk, which it meets only within about 0.79, 1.00 and 1.15 ns of the wclk edge at slow, typical and fast (design description Table 1.1), so at typical and slow the gate opens one ck90 cycle later than the lane and the model assume, both of which launch gate_en 300 ps after the edge (failure 8.5); no row sees it, and its constraint still counts from the registers' mean clock arrival.
   * - ``ci_wall``
     - The whole of CI took 33 min 37 s on 8 cores on a clean clone of 0d2a3b6 with no other work on the machine (38 min 1 s on df97385), against 30: the dqbyte rows took 26 min 52 s and its three planted faults 6 min 31 s after them, because signoff starts the flow bench only after the lanes, the 20 offset samples, the strobe, model and logic benches, 11 min 34 s into the run, and the flow then takes 15 min 29 s; the lanes end at 20 min 18 s, and pytest (965 tests) took 4 min 54 s beside them.
   * - ``ci_cpu``
     - The same run took 184 min 50 s of CPU against 150 (212 min 54 s on df97385): the flow 2,129 CPU seconds on 4 threads, the three lanes 3,810 (1,244 to 1,290 each), the offset bench 1,564 for 20 samples (50 to 124 each), the model bench 618 at three corners, the strobe bench 492, the slicer_trim bench 379 at three corners and its planted fault 583 more, the logic bench 258, zq 156, the short logic bench 81 and its planted fault 90, zq_offset 74, ibis 62; CPU seconds in CI are 1.3 to 2 times those of the same benches run with fewer jobs beside them.
   * - ``lane_cpu``
     - The lane cost 1,244 to 1,290 CPU seconds a corner in the CI run on 0d2a3b6 (1,330 to 1,444 on df97385), its bursts 3.2 to 3.4 CPU seconds a simulated bit, against the plan's 900 a corner and 2 a bit; the read deck holds 2,155 devices, 220 of them in ser8 on the logic's idle bytes (failure 2.5), and took 5,747 to 5,824 time points and 729 to 768 CPU seconds; third attempt recorded (failures 4.9, 4.12 and 4.13: units with m and the serialisers out of the read deck, of which ser8 is back, behavioural clock phases and DRAM controls without breakpoints, the extracted slicer's fingers as one instance each); every remaining device carries signal or load, and the deserialiser (502 devices) is the largest block.
   * - ``crossed_dff``
     - Setup plus clock-to-q 225 ps at slow_cold (dff_timing), against 150 ps, after three recorded attempts (two sizing attempts in section 9 of doc/failures.rst; third, a three-stage flop, master pass gate, inverter and clocked inverter onto q with reset holding the slave's clock phase, gives 149.65 ps there and 165.3 ps at slow, where the present flop gives 206, but doubles the clock pin load from 9.1 to 19.3 fF and is not adopted until ser8_reset_phase, ser_dqs_centre, gate_timing, deser_burst and the lane are run with it; ser8_pattern passes with it at fast and slow).
   * - ``crossed_rx_slicer``
     - 5 mV resolves in 338 and 394 ps at slow_cold (the two input signs) and 325 ps at slow on the extracted slicer (rx_slicer_resolve in benches/crossed.toml), against the 300 ps design target, after three recorded attempts (failures 9.5, 11.4 to 11.8 and the third in section 9); the outputs start 82 ps after the clock and the rest is regeneration, which sizing shortens by about 10 of the 94 ps needed, so a latch with a separate regeneration stage and a new layout are needed; the even capture keeps 132 ps at slow_cold (even_capture), above the project's 100 ps.
   * - ``dqs_conv_duty_slow``
     - The strobe converter alone gives a 17.5 ps duty error at slow (conv bench of benches/strobe.toml, ideal drive at 0.80 V common mode) against its 15 ps design target, after the tails were mirrored from nbias; a resize that meets it there moves the duty error at the slicer clocks at fast_hot_low to -13.3 ps, so it was not taken; at the slicer clocks the strobe bench gives 2.85 and 8.75 ps at typical (codes 0 and 63) and the crossed strobe bench 12.3 ps at slow_cold, within 15.
   * - ``logic_narrow_pin_centre``
     - The logic bench's case gate_narrow_pin trains strobe code 37 on the committed parameter files, while the model's window of PRBS reads at the trained codes is 1 to 15 (centre 8), because the sweep at the held Vref sees the narrow pin fail the first eye; the margin each side of every pin holds, and the centre check is a listed miss (failure 12.10) until the check takes the model's window at the sweep's Vref.
   * - ``model_slicer_clock``
     - The model's block run of the slicer (model/blocks.py, slicer_thresholds) clocks its 13 slicers through one 100 ohm resistor, which slows the clock edge, so the committed parameter files give a mean trim step of 3.93, 4.58 and 5.37 mV a code at slow, typical and fast against 4.03, 4.76 and 5.60 mV from the slicer_trim bench, whose slicers each have their own clock resistor (design description Table 9.3), 2.5 to 4.2% less; the model's rows are met on the files as they are, and the files are not regenerated until the block run clocks each slicer on its own.
   * - ``dqbyte:spec:zq_nearer_codes``
     - The ZQ loop ends one code from the nearer code at its crossing at typical and fast in the CI runs on df97385 and 0d2a3b6 (typical ODT 14 against 15, fast ODT 6 against 7; the typical pull-down miss went with the pad protection, whose input resistor moved the comparator's offset by one step), because zq_comp gives only the sign of the node, so no rule on the decisions alone can pick the nearer of the two codes; the four fixed rules of ending each search on one side were tried on the three parameter sets and each misses at some corner (three or more recorded attempts); the fix needs a half-step from the analog side (a replica leg of half the least weight, or a comparator reference that moves by half a step), and the logic bench holds the nearer-code checks as listed misses.


6 Read energy
-------------

The read energy per bit is the byte's, (8 E_DQ + E_DQS) / (8 N), from the supply currents of the
transistor read burst: the DQ read path (termination, Vref ladder, preamp, slicers, deserialiser)
and the strobe path (its terminations, receiver, gate and delay line) over the burst's 144 bits.
The termination floor is the current that the DRAM's 40 ohm pull-down draws through the 60 ohm
termination, VDDQ squared over 100 ohm for one UI of 625 ps on every low DQ bit (half of them)
and on every UI of the strobe pair (one of its two pads is always low), shared by eight pins.
Table 6.1 sets the two side by side.

Table 6.1. Read energy per bit against the termination floor (bench ``lane``, transistors, CI run of ``.ci/run`` on a clean clone of commit 7eea3ab)

=====================================  ======  =======  ======  ======
Figure                                 slow    typical  fast    Unit
=====================================  ======  =======  ======  ======
VDDQ                                   1.14    1.20     1.26    V
Termination floor, 40 ohm into 60 ohm  5.08    5.63     6.20    pJ/bit
Read energy, byte                      5.94    6.62     7.32    pJ/bit
Limit (stretch, typical)                       15               pJ/bit
=====================================  ======  =======  ======  ======

The floor uses the nominal 40 and 60 ohm. The rest of the read energy is the preamp, slicers,
deserialiser, Vref ladder and the shared strobe path.

7 Views
-------

The byte ships an IBIS file with an algorithmic model for its receiver. The channels that the
views were run with are the project's own models, and no compliance with a standard is claimed.

``ibis/abbot_pod.ibs`` (IBIS 7.0) holds the component ``abbot_pod_byte`` with the pins DQ0 to
DQ7, DQS_t and DQS_c and the three models of Table 7.1. Its typ, min and max columns are the
typical, slow and fast corners, each from transistor benches of ``tx_predrv``, ``tx_pd_unit``,
``odt_unit``, ``pad_esd`` and ``rx_esd`` at the codes that the byte's logic found on the lane model of
that corner. The file is written by ``ibis/generate.py`` (``make ibis``). The bench ``ibis``
regenerates each corner's tables and compares them with the file (row ``ibis_table_error``), and
at typical loads the file, the ``.ami`` and the library in pyibis-ami (rows ``ibis_load_errors``
and ``ibis_corners``).

Table 7.1. IBIS models

==================  ==============  ===================================================================
Model               Model_type      State
==================  ==============  ===================================================================
``dq_write_40``     I/O_open_drain  six pull-down units at the pull-down code, termination off
``dq_read_odt60``   Input           four termination units on at the ODT code, in [POWER Clamp], with the receiver's [Algorithmic Model]
``dqs_read_odt60``  Input           as ``dq_read_odt60``, for DQS_t and DQS_c, without the algorithmic model
==================  ==============  ===================================================================

Every DQ pin selects between ``dq_write_40`` and ``dq_read_odt60``, and each strobe pin between
``dq_write_40`` and ``dqs_read_odt60``. DQS_t and DQS_c are received differentially, and [Diff Pin]
gives the pair a vdiff of 15 mV, the residual offset that the DQ receivers are held to after
trim. The strobe receiver has no trim, and its offset has not been measured. C_comp holds the
units, their wiring and the pad's protection. The channel model holds the rest of the 200 fF of
pad and ESD capacitance, 148 fF at the controller end and the whole 200 fF at the DRAM end, so a
simulation with another channel must add that rest at the pad. The preamp's input gate is not in
C_comp.

``ibis/abbot_pod_rx.ami`` and the library ``abbot_pod_rx_x86_64.so`` model the DQ receiver from the
pad to the slicer input with the lane model's preamp: its DC transfer followed by two equal poles
that give the measured bandwidth, one set for each corner. ``AMI_GetWave`` takes the pad voltage
and subtracts ``Vref`` plus ``Vref_Offset``. ``AMI_Init`` applies the gain of the DC transfer between
the inner levels of the pad eye that the channel's impulse gives, so a statistical simulation
sees the same eye as a time-domain one. Its input parameters are given in Table 7.2.

Table 7.2. Input parameters of the AMI model

=================  ======================  =========================================================================
Parameter          Type                    Value
=================  ======================  =========================================================================
``Preamp_Corner``  String, format Corner   typical (typ), slow (min), fast (max)
``Vref``           Float, format Corner    0.8514 (typ), 0.8038 (min), 0.8919 (max) V, the logic's trained pin 0 Vref
``Vref_Offset``    Float, format Range     0, from -0.2 to 0.2 V, added to ``Vref`` for margining
=================  ======================  =========================================================================

``AMI_Init`` fails without ``Vref``. The library is built from ``ibis/abbot_pod_rx.cpp`` and the
generated ``ibis/abbot_pod_rx_corners.h`` with ``g++ -O2 -fPIC -shared`` into ``ibis/``, beside the
.ibs that names it (``make ami``). The lane bench passes the read burst's own pattern through
``AMI_GetWave`` on the model's pad and through the impulse of ``AMI_Init``, and compares both eyes
with the transistor eye (rows ``ami_height`` and ``ami_width``, project rows ``ami_init_height`` and
``ami_init_width``, 20% or less). Only pyibis-ami has loaded the model.

``make channel`` writes the channel model as a Touchstone file, ``build/channel_dq.s6p``: the DQ
line and its two neighbours with their pad capacitance, six ports in the order ``ctl``, ``dram``,
``ctl_n1``, ``dram_n1``, ``ctl_n2``, ``dram_n2``, 50 ohm reference, 0 to 20 GHz in 10 MHz steps, with an
exact DC point. It is not committed.

8 Logic and layout
------------------

The byte's logic goes through the kit's stock OpenROAD flow on ihp-sg13g2 with one script
(``flow/run.sh``, ``make flow``) and is timed after routing at slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty, one corner at a time, with a 5% early and late derate. The typical
Liberty (1.20 V, 25 C) times the write ports' arrivals for the lane's typical corner. The word clock
``wclk`` and the eight ``rclk`` are 5 ns, ``clk`` is generated from ``wclk`` at 10 ns, and each
``rclk`` is asynchronous to both, with its crossing through the read FIFO's Gray pointers. The
bench ``flow`` is part of ``signoff/dqbyte.toml``, so CI measures its rows. Table 8.1 gives its
figures in the last CI run.

Table 8.1. Logic flow (bench ``flow`` in ``.ci/run`` on a clean clone of commit 4ae81de, 6 threads)

======================================  ==========================  ==========
Figure                                  Value                       Limit
======================================  ==========================  ==========
Detailed-route violations               0                           0
Worst setup slack at slow               +0.268 ns                   0 or more
Worst hold slack at slow                +0.153 ns                   0 or more
Worst setup slack at fast               +2.116 ns                   0 or more
Worst hold slack at fast                +0.031 ns                   0 or more
Derate, early and late                  5%                          5% or more
Cells besides fill, of them registers   13,781, 2,284               15,000 (plan)
Cell area, utilisation                  251,294 um2, 57%
Wall and CPU time                       1,010 s, 2,909 s            25 CPU minutes (plan)
======================================  ==========================  ==========

The CI run before it (clean clone of commit 500101a, the same logic and flow on 4 threads) gave
the same cells and slacks in 1,051 s and 2,523 CPU seconds, so the bench runs on 4 threads. Its
CPU time is over the plan (section 5, ``flow_cpu``).

Table 8.2 gives the bench on commit 7bbf10f, outside CI, with the write ports held to the
serialisers' windows (section 2, Table 2.2) and the extra register stage of the write data. The
arrivals are those of ``flow/launch.json`` and of all 64 ``write_data`` bits, late and early,
after the rising ``wclk`` edge at the port.

Table 8.2. Logic flow with the write ports' windows (bench ``flow`` on commit 7bbf10f, 4 threads, outside CI)

======================================  ==========================  =====================
Figure                                  Value                       Limit
======================================  ==========================  =====================
Detailed-route violations               0                           0
Worst setup and hold slack at slow      +0.291 ns, +0.152 ns        0 or more
Worst setup and hold slack at fast      +2.126 ns, +0.031 ns        0 or more
Cells besides fill, of them registers   14,358, 2,348               15,000 (plan)
``write_valid`` at slow                 1.87 to 2.09 ns             0.0 to 4.8 ns
``write_valid`` at typical              1.19 to 1.34 ns             0.0 to 4.8 ns
``write_valid`` at fast                 0.81 to 0.91 ns             0.0 to 4.8 ns
``write_data`` at slow                  1.86 to 2.19 ns             0.0 to 3.6 ns
``write_data`` at typical               1.19 to 1.40 ns             0.0 to 3.6 ns
``write_data`` at fast                  0.81 to 0.96 ns             0.0 to 3.6 ns
Wall and CPU time                       930 s, 2,341 s              25 CPU minutes (plan)
======================================  ==========================  =====================

The drawn slicer occupies 48.0 by 52.3 um (2,510 um2), with no DRC error and an LVS match against
its schematic (``signoff run signoff/slicer.toml``).

9 Plots
-------

The plots below are committed with their generators, and each names the run it was drawn from.

==========================================  ==================================================================
Plot                                        Content
==========================================  ==================================================================
``doc/plots/channel_loss.png``              channel insertion loss and crosstalk, ngspice ``.ac`` of the netlist and the model
``doc/plots/write_eye.png``                 write eye at the DRAM pad, lane at typical
``doc/plots/read_eye.png``                  read eye at the slicer input, lane at typical
``doc/plots/bathtub.png``                   bathtub of the model's statistical eye, three corners (estimate)
``doc/plots/training_trace.png``            the logic's training on the model at typical
``doc/plots/zq_trace.png``                  the ZQ loop at typical
``doc/plots/slicer_layout.png``             the drawn slicer
``doc/plots/flow_layout.png``               the routed logic
==========================================  ==================================================================
