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
       deserialiser. The logic-bench check that every word reaches the FIFO waits for the logic.
   * - 2
     - At slow, the strobe-only delay at code 0 is 1.5 to 1.9 UI, so the slip-1 eye lay below
       code 0 and training found no window, or centred 0.12 UI off. A slip of 1 also lost bit 0.
     - high
     - Every pin accepts slips of 0 to 7 bits; the common window is the first whole eye in code
       order; the strobe bench prints s0 at every corner.
     - Lane bench at slow (pending); strobe bench (not built yet); logic-bench cases with slip 3
       and with a window cut at code 63 (not built yet).
   * - 3
     - The slicer trim spans about 60 mV, less than half the eye, so a trim sweep on live data
       found no failing code and returned full-scale trim, 30 mV at the pad.
     - high
     - Signed slicer codes; Vref swept with even and odd bits scored apart; Vref parked on each
       failing edge while each trim is swept to its own switching code; trim set midway.
     - Offset bench with 20 mismatch samples (not built yet); logic-bench case with unequal
       slicer offsets in both orders (not built yet).
   * - 4
     - The wake budget was mis-added (1.85 us, not 1.6 us), and checks at plus and minus 2 codes
       see drift only when 0.04 UI of margin is left.
     - medium
     - Start-up and Vref settle in parallel; guard of a quarter of the trained window, at least
       2 codes; at most three retries; a failing wake raises a retrain request.
     - Row ``wake``: bench ``model`` at every corner prints ``wake_ns``, the start-up from the
       block runs plus the RTL's worst wake of a gate check and eight strobe checks on the model
       (1830, 1820 and 1790 ns at slow, typical and fast). The case with the centre drifted by
       several codes belongs to the logic bench.
   * - 5
     - A 3.5% trim step, and a search that stops one step past the crossing in the same
       direction for both units, put the ODT at 53.7 ohm, under the 54 ohm limit.
     - medium
     - Ballast share keeps the untrimmed spread within 0.78 to 1.25, so each step is 2% or less;
       each search ends on the nearer code; ODT resistance at 0.84 V within 2% of that at
       VDDQ/2.
     - ZQ bench at every corner (not built yet); logic-bench case with the crossing between two
       codes, from both sides (not built yet). The unit benches ``driver_pd_ohm`` and
       ``driver_odt_ohm`` print the step and the 0.84 V to VDDQ/2 ratio now.
   * - 6
     - The model measured no unit resistance, comparator or slicer threshold per code, so
       training on the model could not converge, and the lane ran codes that nothing chose.
     - medium
     - The model measures each unit per code at 0.6 V and 0.84 V, the comparator decision and
       each slicer threshold per code; ZQ runs first on the model.
     - Bench ``model`` measures the units, the ZQ comparator and the slicer thresholds per code
       at every corner, runs the logic's training on the model and prints the codes it finds.
       The lane still runs stand-in codes from its own transistor search, listed as
       ``codes_from_logic``.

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
       ``read_offset_bits`` at least 1) with ``prbs_read_bits`` and ``prbs_read_errors``. A
       16-bit burst from bit 0 is left to the logic bench, which is not built yet.
   * - 2
     - Nothing times the strobe gate to the preamble and postamble. Between reads both DQS pads
       sit at VDDQ, and the control logic runs on the 10 ns clock, so ``en`` placed from it can
       pass false edges or lose data bits.
     - high
     - Partly fixed. The transistor cell ``gate_ctl`` captures the logic's word-clock enable on
       ck90, shifts it by 0 to 3 cycles and retimes it on one of the four 800 MHz phases, so the
       gate opens in the static preamble and closes before the postamble ends. The read latency
       is a stand-in code from the lane bench until the logic trains it.
     - Rows ``read_words`` and ``read_false_edges`` of ``signoff/dqbyte.toml`` (lane bench, three
       corners). The logic's training of the latency is pending as ``gate_timing``.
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
     - Not built yet. During wake the training sequencer must accept a check only at each pin's
       stored slip and count any other slip as a failure.
     - Pending as ``wake_stored_slip``; a logic-bench case with half a UI of drift during idle
       is required.
   * - 5
     - The 200 MHz word clock comes from two dividers on the 800 MHz phases and can start in any of
       four phases, so the 100 MHz to 200 MHz crossing is timed as aligned when it is not.
     - high
     - Still open. ``ser8`` releases the divider reset through two flip-flops on the 800 MHz
       clock, which removes a runt or metastable start, but the bench below shows that the word
       clock's phase still follows the 800 MHz cycle in which reset is released. The fix that
       remains is to make the 100 MHz clock by dividing the word clock by two and constrain it
       as a generated clock, or to cross through a small asynchronous FIFO. Both belong to the
       logic and its flow, which are not built yet.
     - Design bench ``ser8_reset_phase`` (``benches/tx_logic.toml``) releases reset in four
       successive 800 MHz cycles and prints a phase spread of 3750 ps (three cycles) at typical,
       slow and fast. Pending as ``clk_from_wclk``.
