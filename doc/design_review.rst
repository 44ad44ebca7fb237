Design review
=============

The architecture was reviewed before design work by reviewers who had no part in the plan and
were given only the requirements and the plan. They worked concrete cases through it by hand and
reported only faults they could show. A second reading of the plan added five cases. Nothing was
simulated in either review; the cases were then checked against the design as it is built here.

1 Findings of the first review
------------------------------

Table 1 lists each finding with its failing case, its severity, the fix taken into the plan and
the run or test that covers it.

.. list-table:: Table 1. Findings of the first review
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 128-bit burst gives the strobe-domain word clock exactly 16 edges. The last word and
       the stages behind it waited for edges that the 0.5 tCK postamble never gives, so at most
       120 bits came out and every training read timed out.
     - high
     - ``rx_deser`` loads each word on a delayed copy of the strobe edge that completes it and
       gives ``rclk`` one edge per word. The bench DRAM stops the strobe after the postamble.
     - Lane bench, read burst: ``read_words`` and ``read_bits`` count every word that left the
       deserialiser. Logic-bench case ``every_word_reaches_clk``: three user reads give nine
       16-bit words on every pin, every bit equal from bit 0, with each pin's ``rclk`` at its
       own skew (0 to 3.1 ns).
   * - 2
     - At slow, the strobe-only delay at code 0 is 1.5 to 1.9 UI, so the slip-1 eye lay below
       code 0 and training found no window, or centred 0.12 UI off. A slip of 1 also lost bit 0.
     - high
     - Every pin accepts slips of 0 to 7 bits; the common window is the first whole eye in code
       order; the strobe bench prints s0 at every corner.
     - Lane bench at slow (slip 4 at the logic's codes); bench ``strobe``, s0 of 3.23, 2.25
       and 1.63 UI at slow, typical and fast; logic-bench cases ``slip_three_on_one_pin`` (pin
       2 stored 3 bits from the others) and ``window_cut_at_63`` (fast parameters, truncated
       flag, centre of the widest cut window).
   * - 3
     - The slicer trim spans about 60 mV, less than half the eye, so a trim sweep on live data
       found no failing code and returned full-scale trim, 30 mV at the pad.
     - high
     - Signed slicer codes; Vref swept with even and odd bits scored apart; Vref parked on each
       failing edge while each trim is swept to its own switching code; trim set midway.
     - Logic-bench case ``slicer_offsets_both_orders``: the trims equal the bench's own run of
       the procedure, and the even-minus-odd trim moves against the offset in both orders. Rows
       ``offset_even`` and ``offset_odd``: bench ``offset`` runs the procedure on the transistor
       ODT units, Vref ladder, bias, preamp and extracted slicers of 20 mismatch samples at
       typical, with a two-level pad input through the ODT units, and leaves at most 4.29 and
       4.14 mV of residual offset at the pad, against 15 mV (commit f14734a, failure 10.9). The planted fault ``fault_circuit_offset`` puts the trim
       capacitors on the opposite integrating nodes and leaves 23 to 46 mV on samples 1 and 2.
   * - 4
     - The wake budget was mis-added (1.85 us, not 1.6 us), and checks at plus and minus 2 codes
       see drift only when 0.04 UI of margin is left.
     - medium
     - Start-up and Vref settle in parallel; guard of a quarter of the trained window, at least
       2 codes; at most three retries; a failing wake raises a retrain request.
     - Row ``wake``: bench ``model`` at every corner prints ``wake_ns``, the start-up from the
       block runs plus the RTL's worst wake of a gate check and eight strobe checks on the model
       (1830, 1820 and 1790 ns at slow, typical and fast). Logic-bench case
       ``wake_recentres_after_drift``.
   * - 5
     - A 3.5% trim step, and a search that stops one step past the crossing in the same
       direction for both units, put the ODT at 53.7 ohm, under the 54 ohm limit.
     - medium
     - Ballast share keeps the untrimmed spread within 0.78 to 1.25, so each step is 2% or less;
       each search ends on the nearer code; ODT resistance at 0.84 V within 2% of that at
       VDDQ/2.
     - Bench ``zq`` at every corner (rows ``driver_ohm``, ``odt_ohm`` and ``zq_model_codes``);
       logic-bench cases ``zq_crossing_from_above`` and ``zq_crossing_from_below``; the Icarus
       test ``tests/test_zq_ctrl.py``, with crossings between codes in both orders. A comparator
       gives only a sign, so the pull-down ends on the strong side of its crossing and the
       pull-up on the weak side, and their errors do not add in the termination.
   * - 6
     - The model measured no unit resistance, comparator or slicer threshold per code, so
       training on the model could not converge, and the lane ran codes that nothing chose.
     - medium
     - The model measures each unit per code at 0.6 V and 0.84 V, the comparator decision and
       each slicer threshold per code; ZQ runs first on the model.
     - Bench ``model`` measures the units, the ZQ comparator and the slicer thresholds per code
       at every corner, runs the logic's training on the model and prints the codes it finds.
       Bench ``lane`` repeats those runs, trains on them, and runs its transistor bursts at the
       codes that the logic found, at typical, slow and fast.

2 Cases of the second reading
-----------------------------

Table 2 lists the five cases of the second reading, checked against the lane as built.

.. list-table:: Table 2. Cases of the second reading
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - At slow with s0 = 1.75 UI the slip is 2, so the first data strobe edge samples bit 2.
       Bits 0 and 1 are never captured, yet a 144-bit burst compared only from the surviving
       bits still passes.
     - high
     - Fixed in the bench DRAM and the comparison. The DRAM sends a toggling preamble of eight
       strobe edges before bit 0, the gate passes them, and the deserialiser output is compared
       with the burst from bit 0, the surplus samples being dropped by an offset of 0 to 8 samples. A bit
       that is not captured is either an error or missing from ``read_bits``.
     - Row ``read_first_sample_before_bit0`` of ``signoff/dqbyte.toml`` (lane bench,
       ``read_offset_bits`` at least 1) with ``prbs_read_bits`` and ``prbs_read_errors``.
       Logic-bench case ``short_burst_from_bit0``: a 16-bit burst reads bits 0 to 15, because
       ``rd_unpack`` keeps the last k samples of the preamble word at slip k.
   * - 2
     - Nothing times the strobe gate to the preamble and postamble. Between reads both DQS pads
       sit at VDDQ, and the control logic runs on the 10 ns clock, so ``en`` placed from it can
       pass false edges or lose data bits.
     - high
     - Fixed. The transistor cell ``gate_ctl`` captures the logic's word-clock enable on
       ck90, shifts it by 0 to 3 cycles and retimes it on one of the four 800 MHz phases, so the
       gate opens in the static preamble. The logic holds its enable exactly the burst's words,
       so the gate closes between the last rising strobe edge and the end of the postamble. The
       logic trains the latency on the model and re-checks it at wake.
     - Rows ``read_words`` and ``read_false_edges`` of ``signoff/dqbyte.toml`` (lane bench at
       the logic's gate code, three corners, with the logic's 19-cycle enable as a bench
       source); the logic bench's check of the enable's length at every training read and at a
       short read.
   * - 3
     - The write strobe driver could not be turned off, so during reads the slice's own pull-downs
       toggled DQS at 800 MHz against the DRAM's strobe.
     - high
     - Fixed. ``ser_dqs`` feeds the DQS muxes from a write enable retimed to the 800 MHz clock,
       and holds both pull-downs off outside writes. The read bench keeps all four 800 MHz phases
       running.
     - Row ``read_dqs_driver_off`` of ``signoff/dqbyte.toml``: the lane bench's read burst,
       with the phases running and the write enable low, prints the highest gate drive of both
       DQS pull-downs (``read_dqs_driver_max_mv``, at most 100 mV).
   * - 4
     - Wake can pass both checks at the wrong slip after a drift of half a UI, because each check
       accepts any slip from 0 to 7.
     - medium
     - Fixed. A wake or periodic check passes only at each pin's stored slip.
     - Logic-bench case ``wake_stored_slip``: half a UI of drift raises the retrain request, and
       a drift of one UI, which puts both checks in the next bit's eye, is refused.
   * - 5
     - The 200 MHz word clock comes from two dividers on the 800 MHz phases and can start in any of
       four phases, so the 100 MHz to 200 MHz crossing is timed as aligned when it is not.
     - high
     - Fixed in the logic. The 100 MHz clk is ``wclk`` divided by two in ``phy_byte`` behind a
       reset synchroniser on ``wclk``, so every clk edge is a known ``wclk`` edge whatever phase
       the word clock takes, and ``wr_pack`` takes each word a whole word-clock period after its
       launch. The flow's SDC creates clk as a clock generated from ``wclk``, and the flow
       delays the ``wclk`` tree to match clk's, which reaches its registers through the divider
       and a deeper tree (design description, section 11.2).
     - Logic-bench case ``clk_from_wclk`` releases reset at four ``wclk`` phases and sees the
       bytes in order each time. Design bench ``ser8_reset_phase`` still shows the word clock's
       phase spread of 3750 ps, which this fix makes harmless. Bench ``flow`` times the crossing
       on the routed logic at slow and fast with a 5% derate.

3 Findings of the review of the changed plan
--------------------------------------------

After the first lane, the plan gained a read-gate timing scheme, a 100 MHz clock derived from the
word clock, a ZQ loop closed in one transient with the RTL in d_cosim, a CPU budget, and a narrower
claim on the strobe's tracking. Table 3 lists the five findings of that review.

.. list-table:: Table 3. Findings of the review of the changed plan
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The deserialiser forms words by counting the strobe edges that the gate passes. Opened in
       the static preamble, 152 edges pass (19 words, the first holding preamble samples).
       Opened at fast just before edge -3, 147 pass, three edges stay in the deserialiser and
       the next burst's framing moves by three bits while the stored slip assumes the old count.
     - high
     - The gate opens in the one-tCK static preamble. ``gate_ctl`` holds the deserialiser's word
       counter in reset for one 800 MHz cycle from the opening, so the count restarts every
       burst. A burst of 152 edges ends in the counter's reset state, so the restart adds no
       word, and the word register keeps its own reset, so the last word stays. The first word
       holds the preamble samples and ``rd_unpack`` drops all but the data bits in it. Gate
       latency and slip are stored as a pair by the training logic, whose gate step counts the
       words and the framing delivered at each of the 16 gate codes.
     - Rows ``read_words`` (exactly 19) and ``read_false_edges`` (0) of
       ``signoff/dqbyte.toml``: lane bench at typical, slow and fast at the logic's gate code,
       19 words and one run of 152 strobe edges at each corner. Logic-bench case
       ``gate_one_step_early_and_late``, and the enable's length of exactly 19 word-clock
       cycles in every training.
   * - 8
     - The logic's enable changes on word-clock edges, so a flop on one 800 MHz phase can open
       the gate only within one 1.25 ns span of each 5 ns period, and a capture margin of
       0.2 ns is lost to the 0.4 ns that the enable's arrival moves from typical to slow.
     - high
     - ``gate_ctl`` captures the enable on the ck90 edge 1.56 ns after the ck0 edge that made
       the word clock. The dividers' own delay, 410 ps or more, keeps it clear of the ck90 edge
       before. It is then moved to ck0, shifted by 0 to 3 cycles and retimed on ck0, ck90,
       ck180 or ck270 through one shared flip-flop and clock select, so 16 codes place the
       opening in 312.5 ps steps anywhere in the word-clock period. A first design captured on
       ck0 and kept only 174 ps of setup slack at slow. Wake re-checks the latency.
     - Lane bench at typical, slow and fast: the gate opened 354 to 489 ps into the 1,250 ps
       static preamble at the logic's gate code 9. Design bench ``gate_timing``
       (``benches/gate.toml``): setup slack 486 ps or more and hold slack 243 ps or more, steps
       309 to 316 ps, at typical, slow, fast, ss at -40 C and ff at 125 C and 1.14 V.
   * - 9
     - With the 240 ohm reference tied to VDDQ on the one comparator node, adding the ODT
       replica gives 1.2 x 240 / (240 + 240 || R_pu), above 0.60 V for every code, so the
       pull-up search never flips the comparator.
     - medium
     - The pull-up is searched on an inner node against a second pull-down replica held at the
       calibrated code, with its own ``zq_comp``.
     - Bench ``zq`` at every corner: ``zq_ctrl`` in d_cosim against the transistor comparators
       and replicas in one transient (rows ``driver_ohm``, ``odt_ohm`` and ``zq_model_codes``),
       and once at the six crossed corners of ``benches/zq_crossed.toml``.
   * - 10
     - The lane was budgeted at 25 CPU minutes a corner while it measured 38, so the budget
       came to about 198 CPU minutes, over the 180 minute cap.
     - medium
     - The lane drops the searches that the model replaces (its own unit, strobe and probe
       runs) and the serialiser that sits idle in every read deck, and takes its codes from the
       logic on the model.
     - ``.ci/run`` prints its wall time and CPU minutes: 26 min 9 s and 124 min 14 s on 8
       cores in the last run, with the offset bench and the drawn slicer's sign-off added. The
       lane at the logic's codes, model runs included, cost 1,246, 1,343 and 1,295 CPU seconds
       at slow, typical and fast with the three corners side by side in that run (bench
       ``lane``, schematic), within its 30 minutes.
   * - 11
     - Only the preamp is shared by strobe and data. The rest of the strobe path, about 2.2 ns
       of open-loop CMOS at typical, moves the sampling point with voltage and temperature
       after training, and only wake re-centred it.
     - medium
     - The tracking claim is narrowed to the receiver's delay. The logic re-centres the strobe
       periodically between bursts with the two-code check that wake uses, and the model
       prints the drift and the margin that is left.
     - Row ``model_margin_after_drift`` of bench ``model``: the strobe path is run again at
       codes 0 and 63 at the other end of the temperature range, and the margin left at the
       trained code after that drift is 87, 149 and 90 ps at slow, typical and fast (bench
       ``model`` after the preamp change of section 4.1 of the design description). The model also prints the
       re-centre interval at an assumed 1 C/ms. Logic-bench case ``periodic_check_catches_drift``.

4 Changes to the architecture during design
-------------------------------------------

Table 4 lists the changes that the design made to the plan, each with the case that forced it.
They are numbered apart from the review's findings.

.. list-table:: Table 4. Changes to the architecture
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The leaf cells held no static select, and ``mux2`` holds its ``d1`` input while its
       select is high, so it cannot serve as a static 4:1 select for the gate's shift and phase.
     - medium
     - New leaf cell ``sel4``: a transmission-gate 4:1 select with local select inverters and a
       two-inverter output buffer, used for the shift, the phase data and clock selects, and the
       counter restart. It is listed in ``[library] cells`` and the lane's cell list.
     - Design bench ``gate_timing`` (equal steps over 16 codes at five corners) and the lane
       bench at three corners.
   * - C2
     - The plan gave the logic's flow 25 CPU minutes in CI. The stock flow on the byte's logic
       (39,580 cells, 4,444 registers) took 10,284 CPU seconds, 9,026 of them in detailed
       routing, so with the three lane corners CI would pass its 180 CPU minutes and, on two
       cores, its two hours.
     - high
     - The flow runs outside CI as ``make flow`` (``flow/flow.toml``). The logic was cut and
       the flow's routing settings changed (finding 12 below), and one CI run with the bench
       inside met its rows but took CI past its budget, so it stays outside. The changed plan
       was not reviewed again by another reader.
     - ``make flow`` (bench ``flow``), design description, section 11; pending ``flow_cpu``.
   * - C3
     - The drawn slicer's wiring added about 90 ps to its clock-to-q at slow, so the even sample,
       retimed 625 ps after the slicer's clock, kept 50 ps ahead of the flop's setup on the
       extracted slicers, against the project's 100 ps.
     - medium
     - Fixed. Every stage from the regenerative nodes to ``q`` is sized for its drawn wiring,
       which takes 66 ps off the extracted clock-to-q at slow for a large input.
     - Row ``even_capture_margin`` of the lane bench (111.9 ps in the lane at slow after the
       change); failure 11.8.

   * - C4
     - After two cuts the flow's synthesis still gave 17,417 cells, about 1,120 a pin in the read
       path: a 16 x 8:1 slip shifter, even and odd FIFO read ports with their swap, and two
       16-bit checkers on clk, so the routed logic held 18,626 cells against 15,000.
     - high
     - The read path moved to the strobe side, against the plan's table of modules: each pin's
       slip is applied as words arrive, one byte a strobe edge; the FIFO holds four 16-bit
       byte pairs (64 bits, as before) read one pair a clk cycle; each checker runs on its
       pin's ``rclk``, one byte an edge, and keeps its slip columns over the sweep's three
       patterns and along a run of passing gate codes. The slips, the checkers' settings and a
       burst reset cross from ``wclk`` registers under the SDC's existing 5 ns bound while
       ``rclk`` is still. Flow synthesis 14,026 cells, 2,287 flip-flops; read path 820 cells
       a pin. Every output word leaves in the same clk cycle as before, so the wake's cycles
       are unchanged (148 and 76 in the two wake cases). A read without strobe edges first
       misframed the next burst; every read command now re-arms the framing (failure 12.9).
       This change was read here only, not by another reviewer.
     - Bench ``logic`` (0 failures in 17 cases) and ``fault_logic``; ``tests/test_read_path.py``
       (686 checks, with a case of a read that gets no strobe edge) and
       ``tests/test_sweep_window.py``; bench ``flow`` (routed cells, slack of the new
       crossings at slow and fast).

   * - C5
     - No cell protected a pad (finding 16), so DQ, DQS_t, DQS_c and ZQ reached thin gates
       directly, and the plan's 200 fF of pad and ESD capacitance held no device.
     - medium
     - New leaf cells ``pad_esd`` (``pad vddq vss``, the kit's ``diodevdd_2kv`` and
       ``diodevss_2kv``, 52.2 fF at 0.84 V at typical) on every controller pin and ``rx_esd``
       (``pad gate vdd vss``, 242 ohm of rppd then the kit's ``dantenna`` and ``dpantenna``)
       before every receiver gate, placed in ``rx_dq``, ``rx_dqs``, the lane's write and idle
       decks, the ZQ pin, the offset bench, the model's block runs and the IBIS decks. The 4 kV
       pair was not used, because it doubles the capacitance. They add 4.7 ps from pad to preamp
       gate at typical, against the plan's 10 ps, and 41 devices to the lane's read deck (1,882
       to 1,923), with the solver's time points and iterations unchanged. The ZQ loop's end code
       moved by one at typical (failure 5.3). This change was read here only, not by another
       reviewer.
     - ``tests/test_pad_esd.py``; design bench ``esd_load`` (``benches/esd.toml``); bench
       ``lane`` at slow, typical and fast on branch esd (schematic, extracted slicers, 144 bits
       each way, no error; read eye at typical 763.0 mV and 0.771 UI against 739.2 mV and 0.786
       UI without the cells); ``zq`` and ``ibis`` at typical.
   * - C6
     - The channel model put 200 fF of pad and ESD capacitance at both ends of every line, so
       with ``pad_esd`` in the decks the protection's own 52 fF was counted twice at the
       controller end.
     - medium
     - The controller ports of the channel hold 148 fF (200 fF less ``pad_esd`` at typical) and
       the DRAM ports 200 fF (failure 1.6). C_comp of the IBIS view holds the units, their
       wiring and the protection, and the .ibs says that the channel holds the rest. This change
       was read here only, not by another reviewer.
     - ``tests/test_pad_esd.py`` (each end in the model's admittance and in the netlist's text,
       a swap of the ends fails); ``tests/test_channel.py``.
   * - C7
     - The write burst printed no pad or device voltage, so an overshoot past the kit's ratings
       would have passed (finding 16).
     - medium
     - Four rows of the lane at every corner: ``write_pd_gate_voltage`` and
       ``write_odt_gate_voltage`` (VGS at most 1.65 V, SG13G2 Process Specification, sections
       2.1 and 2.2), ``write_pd_drain_source`` (NMOS BVDSS, 2.0 V) and
       ``write_odt_drain_source`` (PMOS BVDSS, 2.2 V). The gate figure is taken to source, drain
       or bulk, whichever is furthest, because an off leg with its gate at 0 V carries the pad's
       overshoot on its drain. The kit states no operating limit for drain-source voltage, so
       the breakdown voltage is the limit, with no margin. The pad peaks are printed without a
       row, because the kit gives no pad limit. This change was read here only, not by another
       reviewer.
     - The four rows in the lane runs on branch writepad at three corners (schematic, 144 bits,
       all met); the planted overshoot cases of ``channel/step_response.py`` in failure 1.5.
   * - C8
     - The strobe converter's tails were switched on by ``en``, so their current at the preamp's
       output level spread 3.1:1 over slow_cold, slow, typical, fast and fast_hot_low, the
       converter drove a complementary output that nothing used, and with the receivers off the
       parked converter drew 136 uA from VDD at typical.
     - medium
     - ``dqs_conv`` and ``dqs_rx`` have the ports ``inp inn en nbias out vdd vss``: the tails
       are mirrored from ``nbias`` through an enable switch at 12 bias currents, PMOS headers cut
       the mirrors in idle, and the output ``outb`` and its stage are gone (failures 3.5 and 9.14
       to 9.17). The tail currents spread 1.7:1 over the same corners. The converter
       alone misses its 15 ps target at slow with the bench's ideal drive (17.5 ps), while the
       duty error at the slicer clocks is 2.6 and 1.2 ps there (pending ``dqs_conv_duty_slow``).
       This change was read here only, not by another reviewer.
     - Design benches ``conv`` (``benches/strobe.toml``, ``benches/crossed.toml``) and
       ``rx_bias_start`` (``benches/rx.toml``, 68 nA from VDD off at typical); bench ``strobe`` at
       typical (2.85 and 8.75 ps at codes 0 and 63) and the crossed ``strobe`` at slow_cold and
       fast_hot_low (12.3 and 8.0 ps), branch bias, schematic. The ``strobe`` bench was not run at
       slow or fast on these cells.
   * - C9
     - The AMI view declared no input reference, and the strobe pins took the DQ read model with
       its algorithmic model (finding 17).
     - medium
     - The .ami gains ``Vref`` (Float, format Corner, the logic's trained pin 0 Vref) and
       ``Vref_Offset`` (Float, range -0.2 to 0.2 V, default 0), and the .ibs a strobe read model
       ``dqs_read_odt60`` with ``[Diff Pin]`` vdiff 15 mV (failures 14.4 and 14.7). This change
       was read here only, not by another reviewer.
     - ``tests/test_ami.py``; ``make ami`` and its load check; bench ``ibis`` at typical.

5 Findings of the review of the built slice
-------------------------------------------

The built slice was read as at a design review, with the cells, the decks, the logic and its
synthesis, and CI's cost on a shared and on a two-core machine. Table 5 lists the findings that
the changes of this release answer, numbered as in that review. The other findings of the same
review are not answered yet and are not listed here.

.. list-table:: Table 5. Findings of the review of the built slice
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The flow's synthesis gave 42,094 cells and 4,444 registers, about four times what the
       logic's functions need, and the flow took 8,518 CPU seconds, so its six rows were not
       measured in CI.
     - high
     - The logic was cut in two rounds with every function kept (failure 12.7): window edges
       tracked during the sweep in place of a pass map, an eight-word FIFO with a reset, one
       end-of-burst mask a checker, a shared Vref and trim unit, one shared PRBS7 generator.
       The flow searches one access point a pin, keeps Metal2 freer, places an antenna diode
       beside every input port and synthesises with ABC's delay script (failure 12.8). A third
       cut moved the read path to the strobe side (Table 4, row C4). The routed logic holds
       13,781 cells besides fill and 2,284 registers, and the bench is in
       ``signoff/dqbyte.toml`` again. Not closed: the flow took 2,523 CPU seconds on 4 threads
       in CI, over its 25 minutes (pending ``flow_cpu``).
     - Bench ``flow`` in the CI runs on clean clones of 500101a and 4ae81de (rows
       ``flow_violations``, ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast``,
       ``flow_hold_fast``, ``flow_derate`` met); bench ``logic`` with its 26 cases and
       ``fault_logic`` on the short bench ``logic_train``; ``tests/test_read_path.py``,
       ``tests/test_sweep_window.py``.
   * - 13
     - With the pins' delays spread over 0.3 UI at typical, training ended "gate: none found"
       although strobe codes 34 to 47 read every pin, because the gate step read PRBS at four
       fixed strobe codes at Vref 32 and needed every pin to pass at one of them.
     - high
     - Each gate code is judged only by whether every pin delivered the burst's 19 words with
       the enable held for exactly the burst's words, and the gate is the middle of the first
       run of such codes, rounded down. The lane model closes the gate one enable after it
       opens, so an opening early in the floating strobe gives 18 words. With the enable exactly
       19 word clocks long only an opening in the last UI of the static preamble closes inside
       the postamble, so the run is two codes, not four.
     - Logic-bench cases ``gate_skew_spread_typical``, ``gate_skew_spread_slow``,
       ``gate_skew_spread_fast`` (0.3 UI spread) and ``gate_narrow_pin`` (one pin 0.3 UI
       narrower), each with the gate against the model's run of 19-word codes; the old logic
       ended "gate: none found" in the typical spread and narrow-pin cases.
   * - 14
     - A pending user read won over an expired check interval, so with back-to-back reads no
       check ran in 10 us, and a drift of 0.6 of the window gave errors in 30 of 52 bursts with
       no retrain request.
     - high
     - An expired interval goes before a pending read. The interval counts every clk cycle
       while the link is up, reads included, holds in idle and restarts after every completed
       two-code check, so a busy link's user read waits at most one check with its retries
       (8 reads, 149 clk cycles in the logic bench).
     - Logic-bench cases ``periodic_check_on_busy_link`` (10 us of back-to-back reads with the
       strobe drifting by 0.6 of the window: no burst wrong, no retrain request) and
       ``periodic_check_step_drift_busy`` (a step of 0.6 of the window: the retrain request
       raised); the old logic had 16 of 52 bursts wrong.
   * - 15
     - Four rows were measured on something other than what they name: the offset bench held
       a behavioural I-V source for the ODT units and an ideal source for the Vref ladder, the
       lane counted read errors at the best of slips 0 to 8, the bench DRAM placed its burst at
       the gate cell's opening plus 2,500 ps, and the logic bench scored the RTL only against
       its own copy of the procedure.
     - high
     - The offset bench holds the four ``odt_unit`` and ``vref_ladder`` as transistors (failures
       10.9 and 10.10). The lane counts its read errors at the slip that the logic stored and
       prints the best slip beside it. The bench DRAM starts its static preamble 16 tCK after
       the read command's word-clock edge, and the gate cell's opening after the command is a
       block run of the model at each corner, against which the logic finds its gate code. The
       logic bench checks each training's outcome on the model: the strobe centre within 2
       codes of the model's common-window centre and each pin's margin each side.
     - Rows ``offset_even`` and ``offset_odd`` (20 samples, transistor blocks), row
       ``read_slip_agrees`` of the lane at every corner, row ``model_margin_each_side`` (0.20
       UI), the lane's gate rows at every corner with the corner's own gate code, and the
       logic-bench cases ``dram_latency_one_late`` and ``dram_latency_one_early``.
   * - 16
     - At fast, in writes with the termination off, the controller's DQ pad peaked at 1.57 V and
       an off leg's drain-source voltage at 1.59 V (1.28 V with a lossless line in place of the
       channel), so the channel ladder's 73 nH a section of low-frequency inductance was
       suspected. No cell protected a pad: DQ, DQS and ZQ reached thin gates directly.
     - medium
     - The netlist's step from DC is compared with the model's through the same transform
       (``channel/step_response.py``). It agrees within 0.12% of the step after 6 ns on the
       through path, so the ladder was kept: the overshoot belongs to the specified line, whose
       conductor loss raises its impedance to about 86 ohm for an edge of a few nanoseconds
       (failure 1.5). The write burst prints the pad peaks and the largest gate and drain-source
       voltage of the pull-down and termination units, held by four rows to the kit's VGS of
       1.65 V and to its breakdown voltages (2.0 V NMOS, 2.2 V PMOS). ``pad_esd`` (the kit's
       ``diodevdd_2kv`` and ``diodevss_2kv``) sits on DQ, DQS_t, DQS_c and ZQ, and ``rx_esd``
       (242 ohm of rppd and a small diode pair) before every receiver gate. The channel's
       controller end is 148 fF, 200 fF less the 52 fF of ``pad_esd`` (failure 1.6). Not
       answered: the VDDQ-to-VSS supply clamp belongs to the pad ring and is not in the slice,
       the specification states no ESD rating, and no zap is simulated, because the kit models
       the small diodes for leakage and capacitance only.
     - Rows ``write_pd_gate_voltage``, ``write_pd_drain_source``, ``write_odt_gate_voltage``
       and ``write_odt_drain_source`` of the lane at every corner (at fast 1,463, 1,479, 1,350
       and 1,350 mV, lane on branch writepad before the protection, schematic, 144 bits);
       ``tests/test_channel.py::test_spice_step_from_dc_matches_model`` (5 paths, 0.5% past
       6 ns); ``tests/test_pad_esd.py`` (every receiver input behind ``rx_esd`` from a node with
       ``pad_esd``, the write deck's five controller pads, each channel end's capacitance); the
       design bench ``esd_load`` of ``benches/esd.toml``.
   * - 17
     - AMI_Init applied the preamp's small-signal gain (2.69), AMI_GetWave its limiting
       transfer, so a statistical simulation overstated the eye (on the lane's burst, 745.0
       against 685.5 mV at typical). The input reference (pad less Vref) was declared nowhere,
       so a raw pad wave gave a closed eye.
     - medium
     - AMI_Init forms the pad eye of a PRBS7 stimulus through the impulse matrix it is given and
       applies the secant gain of the DC transfer between that eye's inner levels (failure
       14.3). The .ami declares ``Vref`` (the logic's trained pin 0 Vref at each corner) and
       ``Vref_Offset``, GetWave subtracts their sum, and Init refuses a parameter string without
       ``Vref`` (failure 14.4). The lane drives GetWave with the model's own pad (failure 14.5).
       C_comp no longer holds the channel's pad capacitance (failure 14.6), the strobe pins have
       a differential read model of their own (failure 14.7), and the library is built beside
       the .ibs that names it (failure 14.8).
     - ``tests/test_ami.py`` (``test_init_and_getwave_agree_at_the_trained_swing`` at three
       corners, ``test_init_and_getwave_agree_on_the_channel``,
       ``test_pad_wave_with_the_declared_reference_gives_an_open_eye``,
       ``test_library_loads_from_where_the_ibs_names_it``, and the planted library bugs
       ``tests/cases/ami_init_gain_doubled.patch`` and
       ``tests/cases/ami_getwave_no_reference.patch``); project rows ``ami_init_height`` and
       ``ami_init_width`` of the lane at every corner (7.18% and 5.56% at typical, lane on
       b347f15, schematic, 144 bits), beside ``ami_height`` and ``ami_width``.
   * - 18
     - A CI run on a machine shared with other work took 69.5 minutes and 280 CPU minutes, and
       the model bench passed its 10-minute time-out at typical, which voided ``wake``,
       ``model_margin_after_drift`` and the model's fault. ``make signoff`` stopped at the
       first configuration that failed, so a failure of ``dqbyte`` hid the slicer's verdict.
     - high
     - Every bench has a time-out of at least three times its longest wall time in CI (the
       lane 90 minutes, the model, logic and offset benches 30, the others 20). ``make test``
       runs pytest and every configuration in ``signoff/`` whatever the verdict of another, and
       fails at the end.
     - ``.ci/run``, which prints the run's wall and CPU time and ``signoff/pending``; the
       ``minutes`` of every bench in ``signoff/dqbyte.toml`` and ``signoff/slicer.toml``. The
       last CI run (clean clone of 4ae81de, the flow inside) timed out nowhere and ran both
       configurations with the tests beside them, but took 33 min 51 s and 210 min 21 s of CPU,
       over its budget (pending ``ci_wall`` and ``ci_cpu``). Not tried on a two-core machine.
       The bench cuts listed under finding 20 have not been through a CI run yet.
   * - 19
     - From off, the Vref ladder's 43 kohm and 0.83 pF settle to half an LSB in 162 to 193 ns
       at typical and 228 to 272 ns at slow, so a ladder powered down in idle took the wake at
       slow to 1.94 to 1.98 us against 2 us.
     - high
     - The ladder has no power-down and stays on in idle, while the bias and the receivers are
       off and every code is kept. Its current is counted in the byte's idle current (datasheet
       section 2): 13.05 uA a pin from VDDQ at typical, 11.16 uA at slow and 15.21 uA at fast.
       The wake is start-up plus 9 reads.
     - The model's ``wake`` row at every corner (1,830, 1,790 and 1,760 ns at slow, typical and
       fast, bench ``model`` on branch esd, schematic); the design bench ``rx_bias_start`` of
       ``benches/rx.toml``, which prints ``ladder_idle_ua`` beside the receivers' current with
       ``en`` low (branch bias, schematic).
   * - 20
     - At 5.1 to 5.4 CPU seconds a simulated bit the three lanes alone came to about 75 CPU
       minutes, and with the offset bench on the real blocks and its fault rerunning all 20
       samples, CI came to about 270 CPU minutes, 135 minutes on a quiet two-core machine.
     - high
     - The lane's read and write decks evaluate parallel units once (``m``) and leave out the
       serialisers that carry no read signal, and the strobe drivers' gate drive in a read is
       measured in a short deck of its own (failure 4.9). The circuit fault of the slicer's trim
       side is caught by the short bench ``slicer_trim`` (row ``slicer_trim_direction``) in
       place of the 20 offset samples. The offset bench holds the real termination units and
       ladder, with reads of one level where the other cannot fail (failures 10.9 and 10.10),
       and the lane's clock phases and DRAM controls have no breakpoints and the extracted
       slicer's fingers are one instance each (failures 4.12 and 4.13), but its bursts still cost
       2.9 to 3.2 CPU seconds a bit in CI, against the plan's 2. Later cuts: the offset bench's
       one-level reads move the pad step past their end, its searches start from guessed codes
       and its threshold windows lie on one 0.625 mV grid, with every residual unchanged
       (design description, section 9.2); the ZQ comparator's offset search clocks at 1 ns
       with a 20 ps step limit; ``vref_step`` ends 50 ns after a step at 2 ns; ``slicer_resolve``
       runs at a 5 ps step limit; and the logic bench keeps the lane model's DRAM currents and
       line responses across its cases and drives the APB through cocotbext-apb.
     - The lane's CPU by part (``lane.cpu_*_s``) and device count by block
       (``lane.read_devices_*``) in every lane run; ``.ci/run``'s CPU time. Not closed: the last
       CI run (4ae81de) took 210 min 21 s of CPU with the flow inside, the lanes 1,170 to
       1,258 CPU seconds each, their bursts 2.9 to 3.2 CPU seconds a bit (pending ``ci_cpu``
       and ``lane_cpu``). Outside CI, on a machine shared with other runs: ``offset`` with 20
       samples at typical 1,307 CPU seconds against 1,768 (22% less when the two trees ran side
       by side on samples 1 to 4), ``zq_offset`` 100 against 342, ``vref_step`` 16.6 to 17.7
       against 18.6 to 28.4 a corner, ``slicer_resolve`` 14.9 to 17.9 against 62.3 to 77.8 a
       corner, ``logic`` 260 to 281 against 504 and ``logic_train`` 90 to 93 against 131 (runs of
       branches benchcpu and logicapb against commit fe4c718).
   * - 21
     - Counting every clk cycle, a 10 us interval expires during any idle over 10 us and during
       training, so a second check would follow the wake's own, inside the 2 us wake.
     - medium
     - The interval holds in idle, restarts after every completed two-code check (training,
       wake or periodic) and a check starts only from the active state, never inside a wake.
     - Logic-bench case ``periodic_after_long_idle_wake``: idle for three intervals, wake, then
       user reads, with no check in the first half interval after the wake and one once the
       interval has run; the model's ``wake`` row at every corner.
   * - 22
     - The plan's table gave a 1 tCK read preamble, while the gate scheme needs 1 tCK static and
       8 toggling edges (152 edges, 19 words), so a bench DRAM built to the table would deliver
       18 words and gate training would find nothing.
     - medium
     - The preamble is 1 tCK static then 4 tCK toggling, in the bench DRAM of the lane and of
       the model, the gate enable is held for exactly 19 word clocks, and the latency is the
       middle of the run of settings that give 19 words.
     - Rows ``read_words`` (19) and ``read_false_edges`` (0) of the lane at every corner; the
       logic-bench gate cases above.
   * - 23
     - Idle zero bytes from ``wr_pack`` turned the DQ pull-down on: 67 of 144 read bits failed
       at typical.
     - high
     - Idle bytes of all ones from reset, which both lane decks take from the logic.
     - Row ``read_dq_driver_off`` (failure 2.5).
   * - 24
     - Routed ``write_valid`` missed the ck90 capture in ``ser_dqs``: at typical and slow the
       strobe came two bits late.
     - high
     - Enable taken on ``wclk`` a word early, ports held to the serialisers' windows.
     - Row ``write_strobe_on_bit0`` (failure 2.6).
   * - 25
     - The logic drove two's-complement trims into the slicer's sign-and-size decode, so training
       ran trims to the ends of their span.
     - high
     - ``phy_byte`` drives sign and size; the benches use the logic's pins.
     - Row ``slicer_trim_least_step`` at every corner; failure 7.5.
