# abbot-pod

abbot-pod is one byte slice, eight DQ pins and one DQS pair, of the DRAM PHY in an accelerator's
memory controller. It is a pseudo-open-drain interface at 1.6 Gb/s per pin on IHP SG13G2 1.2 V
CMOS, for VDDQ and core supplies of 1.2 V plus or minus 5% and -40 to 125 C. One DQ bit with its
strobe is designed at transistor level in hand-written ngspice subcircuits, half-rate throughout.
The write side packs 8 bits at 200 MHz into an 8:1 tree of 2:1 muxes and drives a 40 ohm pull-down
of six trimmed 240 ohm units into the DRAM's 60 ohm termination. The read side terminates the pad
with four trimmed 240 ohm PMOS units, compares it with a 6-bit Vref ladder in an NMOS-input
preamp, samples it in two StrongARM slicers on the two edges of the delayed strobe and
deserialises it 2:8 in the strobe domain.

The strobe receiver is the data receiver's own preamp, followed by a converter, a glitch-free gate
and a 6-bit delay line. Because the strobe and the data pass through the same amplifier, the
receiver's delay cancels between them and both see the same 0.84 V input common mode. The rest of
the strobe path (converter, gate, delay line and slicer clock drivers, 2 to 5 UI of open-loop CMOS)
has nothing matching it on the data side, so it drifts with voltage and temperature after
training. The logic therefore re-checks the strobe centre with two codes at wake and periodically
between bursts.

## 1 Block diagram

```
 write  word data 8 x 200 MHz --> ser8 (mux2 x7, div2 x2) --> tx_predrv --> tx_pd_unit x6 --+-- DQ pad
        800 MHz phases (bench) --> ser8 dividers --> 200 MHz word clock                       |   odt_unit x4
        write enable --> ser_dqs (dff, mux2) --> tx_predrv --> tx_pd_unit x6 (DQS_t, DQS_c)   |
                                                                                              |
 read   words + rclk <-- rx_deser 2:8 <-- rx_slicer x2 <-- rx_preamp <-----------------------+
                            ^                ^   vref_ladder --^
                            +----------------+-- dqs_delay 6-bit <-- dqs_gate <-- dqs_rx <-- DQS_t, DQS_c pads
                            ^                                            ^       (rx_preamp + dqs_conv, odt_unit x4 each)
                            +---- count restart ------- gate_ctl (dff x9, sel4 x4) <-- gate enable (wclk), 800 MHz phases

 zq     rtl zq_ctrl <-- zq_comp <-- ZQ pad node: tx_pd_unit replica against 240 ohm to VDDQ (bench)
                    <-- zq_comp <-- inner node: second tx_pd_unit at the pull-down code against an odt_unit replica

 logic  rtl phy_byte: phy_regs, prbs7, zq_ctrl, train_seq, wr_pack, rd_fifo, rd_unpack (clk = wclk / 2)
```

Every box is one SPICE file under `spice/`. The leaf cells listed in `signoff/dqbyte.toml` are
`mux2`, `div2`, `dff`, `tx_predrv`, `tx_pd_unit`, `odt_unit`, `vref_ladder`, `rx_bias`,
`rx_preamp`, `rx_slicer`, `dqs_conv`, `dqs_dly_stage`, `dqs_gate`, `sel4` and `zq_comp`. The levels `ser8`,
`ser_dqs`, `rx_deser`, `dqs_delay`, `dqs_rx`, `gate_ctl`, `tx_dq`, `tx_dqs`, `rx_dq`, `rx_dqs` and
`lane` are built from them and included by the decks.

## 2 Results

The lane runs at every corner on the codes that the byte's logic found on the lane model of that
corner. Table 1 gives the rows of benches `lane`, `zq` and `strobe` from the last CI run
(`.ci/run` on a clean clone of 4ae81de, `signoff run signoff/dqbyte.toml`), with both slicers as
their extracted layout and every other block of the data path as schematic transistors with
estimated wire loads, through the project's channel model. Each burst is 144 bits of PRBS7, so
each corner compared 144 write bits and 144 read bits. The datasheet (`doc/datasheet.rst`) gives
every row of the specification from the same run.

Table 1. Lane figures at the logic's codes (CI run of `.ci/run` on a clean clone of 4ae81de, bench `lane` unless named, transistors, extracted slicers, 144-bit bursts)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Codes found by the logic: pull-down, ODT, strobe, gate | 24, 24, 25, 11 | 15, 15, 40, 10 | 7, 6, 44, 10 |  |
| Codes found by the logic, pin 0: Vref, even trim, odd trim, slip | 32, 2, -4, 4 | 33, -4, 0, 3 | 33, 1, -3, 2 |  |
| Six pull-down units after ZQ, 0.6 V pad (ohm, bench `zq`) | 39.94 | 39.37 | 39.90 | 36 to 44 |
| Four ODT units after ZQ, 0.84 V pad (ohm, bench `zq`) | 59.54 | 59.73 | 60.34 | 54 to 66 |
| Write burst errors at the DRAM pad | 0 | 0 | 0 | 0 |
| Write bits compared, from bit 0 | 144 | 144 | 144 | 127 or more |
| Read burst errors at the deserialiser output, at the logic's slip | 0 | 0 | 0 | 0 |
| Read bits compared, from bit 0 | 144 | 144 | 144 | 127 or more |
| Logic's slip against the best slip (bits) | 0 | 0 | 0 | 0 (project row) |
| Words out of the deserialiser | 19 | 19 | 19 | exactly 19 (project row) |
| Strobe edges at the deserialiser, in the burst and outside it | 152, 0 | 152, 0 | 152, 0 | 0 outside (project row) |
| Read eye height at the slicer input, transistors (mV) | 675 | 739 | 808 | 100 or more at slow, extracted slicers |
| Read eye height, model on the burst's own bits (mV) | 750 | 761 | 771 |  |
| Model height error against the transistors (%) | 11.2 | 3.0 | 4.6 | 20 or less |
| Read eye width at the slicer input, transistors (UI) | 0.79 | 0.79 | 0.78 | 0.55 or more at slow, extracted slicers |
| Read eye width, model on the burst's own bits (UI) | 0.76 | 0.75 | 0.76 |  |
| Model width error against the transistors (%) | 3.3 | 4.3 | 2.6 | 20 or less |
| Statistical eye of the model at a BER of 1e-12, height and width | 434 mV, 0.58 UI | 447 mV, 0.56 UI | 439 mV, 0.46 UI |  |
| Wake, idle to retrained, logic on the model (ns) | 1830 | 1790 | 1760 | 2000 or less |
| Strobe range, code 63 less code 0 (ps, bench `strobe`) | 2002 | 1256 | 781 | 625 or more at fast |
| Largest strobe step (ps, bench `strobe`) | 32.6 | 20.6 | 12.8 | 40 or less at slow |
| Write eye at the DRAM pad, at 0.70 VDDQ | 285 mV, 0.75 UI | 330 mV, 0.80 UI | 352 mV, 0.84 UI |  |
| Byte read energy (pJ/bit) | 5.95 | 6.63 | 7.32 | 15 (stretch, typical) |
| Gate opening after the start of the static preamble (ps) | 785 | 604 | 686 | 0 to 1250 |
| Gate closing after the last rising strobe edge (ps) | 870 | 683 | 759 | 0 to 1250 |
| Strobe samples ahead of bit 0 (bits) | 4 | 5 | 6 | 1 or more (project row) |
| Even capture margin ahead of the retiming flop's setup (ps, section 4.1) | 111 | 277 | 357 | 100 or more (project row) |
| Highest DQS pull-down gate drive in a read (mV) | 16 | 13 | 12 | 100 or less (project row) |
| CPU seconds of the lane, model and training included | 1170 | 1218 | 1258 | 900 (plan) |
| CPU seconds a simulated burst bit | 2.89 | 3.08 | 3.22 | 2 (plan) |

The corners are slow (ss, 1.14 V, 125 C, worst-case resistors and capacitors), typical (tt, 1.20 V,
25 C) and fast (ff, 1.26 V, -40 C, best-case). Each burst proves no error rate, only that 144
bits passed. Both eye rows of the specification, which it states at slow on extracted slicers,
are met. The even capture margin is tightest at slow (111 ps), after the slicer's output path
was resized for its drawn wiring (section 12.2). The gate code differs by corner, because the
bench DRAM's latency is fixed after the command (section 4). The model's statistical eye is an
estimate with the preamp's `.noise` output noise (0.8 to 1.0 mV rms) and an assumed 5 ps rms of
random jitter (section 8). A positive slicer trim loads the integrating node on the
`inp` side, which raises the threshold.

The last CI run, `.ci/run` on a clean clone of commit 4ae81de with no other work on the machine,
ended `SIGNOFF OPEN` for `dqbyte` (48 of 49 rows met, the open one `zq_nearer_codes`, faults 3
of 3) and `SIGNOFF PASS` for the slicer, with exit 0 and every test passed. It took 33 min 51 s
on 8 cores and 210 min 21 s of CPU, against 30 minutes and 150 CPU minutes (pending `ci_wall`
and `ci_cpu`). The run before it, on commit 500101a with the flow on 4 threads and the logic's
fault rerunning the whole logic bench, took 36 min 56 s and 190 min 2 s. The dqbyte rows took
29 min 5 s: signoff starts the flow bench about 12 minutes into the run, after the lanes, the
offset samples and the strobe, model and logic benches, and its routing takes 16 to 18 minutes.
The three lanes cost 1,170 to 1,258 CPU seconds each (read burst 651 to 733, write burst 182 to
193, block runs 189 to 200), with the bursts at 2.9 to 3.2 CPU seconds a simulated bit, the flow
2,909 on 6 threads, the offset bench 1,651 for its 20 samples and the model bench 217 to 232 a
corner (pending `lane_cpu` and `flow_cpu`). Every row of the specification from that run is in the
datasheet's figures table (`doc/datasheet_figures.rst`, generated from it), for example the read
eye at 674.8, 739.2 and 807.7 mV and 0.786, 0.786 and 0.782 UI at slow, typical and fast.

The channel that the lane simulates is the generated netlist `channel/channel.sp`, a ladder
realisation of the scikit-rf model of a 100 mm coupled trace. Its figures at 800 MHz come from an
ngspice `.ac` run of that netlist between 50 ohm ends (`make channel`, which runs
`channel/netlist_ac.py`, and the same deck in `tests/test_channel.py`). The loss and crosstalk of
the specification are those of the trace alone (`channel_dq_trace`, `channel_line_trace`). The
subcircuits that the lane includes (`channel_dq`, `channel_line`) add 200 fF of pad and ESD
capacitance at every port.

Table 2. Channel figures at 800 MHz (ngspice `.ac` of `channel/channel.sp`, 50 ohm ends, no corner)

| Figure | Trace | With pads | Specification, trace |
|---|---|---|---|
| Insertion loss, DQ | 5.98 dB | 6.01 dB | 6 dB |
| Far-end crosstalk from each neighbour | -26.0 dB | -25.8 dB | -26 dB |
| Insertion loss, DQS_t or DQS_c | 5.98 dB | 6.01 dB | 6 dB |
| Phase delay, DQ | 771 ps | 782 ps | |
| Pad and ESD capacitance at each end | | 200 fF | |

The tests hold the trace to 6.0 dB within 0.1 dB and -26 dB within 0.5 dB. In the same run the
netlist follows the scikit-rf model within 0.1 dB up to 1.6 GHz and within 0.6 dB up to 3.2 GHz.
The channel loss plot `doc/plots/channel_loss.png` is drawn from that run, with the model beside
it. The eyes `doc/plots/write_eye.png` and `doc/plots/read_eye.png` are drawn by `make plots`
(`doc/plots/make_plots.py --run FOLDER`) from the typical lane of the CI run of commit 7eea3ab
(bench `lane`, extracted slicers, 144 bits each).

The strobe delay line has its own bench (`benches/strobe.py`, bench `strobe` of
`signoff/dqbyte.toml`), which simulates all 64 codes at every corner. One transient steps the line
through the codes in order. The line is driven by a copy of the gate's predriver and output driver
and loaded with 45 fF on each clock phase for the slicer, the deserialiser and the wiring. Each
code gets a rise, a fall and a second rise one UI apart, and the delay of the second rise from the
line input to the slicer clock is taken, because the first rise after the line has been idle comes
up to 20 ps late. The code changes only after that rise has left the line, which the bench checks
by counting edges. A second run takes the whole path from the DQS pads (24 ohm source, 80 ps
edges, 200 fF pads) at codes 0 and 63. It gives s0, the strobe-only delay from the preamp output to
the slicer clock at code 0, and the duty-cycle error at the slicers, which is the time from the
even slicer's clock edge to the odd slicer's less the strobe's high time at the preamp output. The
arithmetic is in `dqlane/strobe.py`, with its tests in `tests/test_strobe.py`.

Table 3. Strobe delay line (bench `strobe` on this tree, after the preamp change of section 2.1,
transistors, schematic, all 64 codes)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Codes whose delay is not above the previous code's | 0 | 0 | 0 | 0 |
| Largest step between adjacent codes (ps) | 32.6 | 20.6 | 12.8 | 40 or less at slow |
| Smallest step between adjacent codes (ps) | 29.5 | 19.0 | 11.8 | |
| Range, code 63 less code 0 (ps) | 2002 | 1256 | 781 | 625 or more at fast |
| Line delay at code 0, line input to slicer clock (ps) | 1520 | 1055 | 756 | |
| s0 (ps) | 2011 | 1399 | 1014 | |
| s0 (UI) | 3.22 | 2.24 | 1.62 | |
| Duty-cycle error at the slicers, codes 0 and 63 (ps) | -1.5, -6.7 | -0.5, 5.3 | -5.5, -3.8 | 15 or less |
| First rise after idle, late by (ps, code 0) | 16.9 | 13.9 | 10.5 | |
| CPU seconds | 103 | 106 | 119 | |

Before that change the same bench gave s0 of 2021, 1407 and 1019 ps and duty-cycle errors of
3.2 and 1.9, 0.0 and 6.2, and -6.4 and -4.6 ps at slow, typical and fast. The line itself is
unchanged.

The sweep limits its time step to one fiftieth of the line's code-0 delay (15 to 30 ps). Against a
5 ps limit, nine adjacent codes at fast and typical and three pairs of adjacent codes at slow
showed every step within 0.6 ps and the delays 7 to 13 ps long, so the range moves by less than
6 ps. The path run uses 15 ps. The duty-cycle error is measured at codes 0 and 63 only. The CPU
seconds were taken with the machine's eight cores shared by other runs.

### 2.1 Vref ripple

The preamp's reference input is the Vref ladder's output, so any charge that the preamp's input
pair takes from it or returns as the pad switches moves Vref. The project row `vref_ripple`
holds that ripple to half an LSB, 3.8 mV peak to peak, at codes 32 and 63. Its bench
(`benches/vref_ripple.sp`, bench `vref_ripple` of `signoff/dqbyte.toml`) is a plain deck with the
ladder, the bias, the preamp and both slicers, clocked mid-bit. The pad is driven with 1010 data
at the POD levels from 24 ohm with 80 ps edges and 240 fF of pad capacitance, without the
channel's loss, so it swings fully at 800 MHz. Each code starts from the operating point and
runs six data periods, and the ripple is the largest peak-to-peak of Vref within one 1.25 ns
period over the last three. Known-answer tests of that arithmetic are in
`tests/test_vref_ripple.py`.

The preamp's input pair is 10.4/0.13 um, with about 5 fF of cmim from each input to the opposite
drain. Before this change (16/0.3 um, no neutralisation) the same deck, run in ngspice outside
signoff, gave 10.4 mV at code 32 and 9.0 mV at code 63 at typical (section 3.2 of
`doc/failures.rst`). The ripple figures of Table 3.1 come from the CI run of Table 1, with the
faster slicer of section 4.1; the gain and CPU rows from runs on the earlier slicer, with the
machine shared by other runs. The bench's three corners add about two CPU minutes to CI.

Table 3.1. Vref ripple with 1010 data (bench `vref_ripple`, schematic, six periods a code)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Vref at code 32 and code 63 (mV) | 803, 1025 | 844, 1080 | 885, 1135 | |
| Ripple at code 32 (mV) | 2.39 | 2.65 | 3.41 | 3.8 or less (project row) |
| Ripple at code 63 (mV) | 2.43 | 2.64 | 3.07 | 3.8 or less (project row) |
| Preamp DC gain, least over 0.60 to 1.08 V common mode (bench `preamp_cm`) | 2.09 | 2.17 | 2.30 | 2 or more |
| CPU seconds | 30 | 49 | 35 | |

With the extracted slicers the same bench at typical gives 2.32 mV at code 32 and 2.22 mV at code
63 (`signoff sim signoff/dqbyte.toml vref_ripple --corner typical`, 39 CPU seconds). Slow and
fast were not run on them.

### 2.2 Vref settling after a code step

The training sweeps Vref one code a read, so Vref must settle before the next read's first
scored bit. The project row `vref_step_settling` holds the settling to half an LSB after a
one-code step to 40 ns: in `rtl/train_seq.sv` the read that follows a code change is commanded
two clk cycles (20 ns) later, and the bench DRAM answers 20 ns after the command with a first
word that holds only preamble. The bench `vref_step` (`benches/vref_step.sp`) steps the ladder
from code 31 to 32, the carry at the middle of the string where every rank of the tap tree
switches, with the pad idle at VDDQ, the preamp on and both extracted slicers in reset. Table
2.2 gives its figures (`signoff sim signoff/dqbyte.toml vref_step`, one run a corner, schematic
ladder and preamp, extracted slicers, about 31 CPU seconds a corner on a busy machine).

Table 2.2. Vref settling after a step from code 31 to 32 (bench `vref_step`)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Step (mV) | 7.15 | 7.62 | 8.10 | |
| Settling to half an LSB (ns) | 6.67 | 4.43 | 3.02 | 40 or less (project row) |

The planted fault `fault_circuit_model` (`tests/faults/model_vref_decap.patch`) draws the
ladder's decoupling capacitor at ten times its area, so Vref settles ten times slower. With it
the bench prints 100 ns (not settled within its window) at every corner and the row fails.

## 3 Set-up

The project needs ngspice 45, Icarus Verilog 13, KLayout, Magic, Netgen, g++, Yosys and OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT` with its
KLayout PCells, Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy,
matplotlib, scikit-rf 2.2.0, pytest, cocotb 2.1.0, pyibis-ami 10.0.0), and the machine's
`signoff` command. `signoff` is the project's sign-off. Only `SIGNOFF PASS` on the last
line of `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending
list `signoff/pending`.

```
make lane        # the transistor lane at typical, prints its figures
make test        # what CI runs: pytest beside signoff run on every configuration in signoff/ (the slicer's GDS first)
```

`make lane` prints every figure of the bench. `make lane CORNER=slow` runs another corner. `make channel` regenerates `channel/channel.sp`, runs
its ngspice `.ac` and redraws `doc/plots/channel_loss.png`, and `make plots` redraws the eye plots
from the last typical lane run. `make logic` runs the logic bench, `make trace` redraws the
training trace, and `make model-parameters` regenerates the model's parameter files that the
logic bench reads. `make offset` runs the offset bench on the 20 mismatch samples of CI and
`make offset-200` on 200 (section 11). `make layout` writes the slicer's GDS to
`build/layout/rx_slicer.gds`, and `make layout-plot` redraws `doc/plots/slicer_layout.png`
from it. `make ibis` regenerates `ibis/abbot_pod.ibs` from the ibis bench at the three corners
(section 14), and `make ami` the AMI receiver's generated header and library (section 15).
`make flow` runs the logic through the OpenROAD flow and times it (section 13).
`python3 doc/datasheet_figures.py build/signoff/dqbyte/spec/values.csv --run NAME` writes the
datasheet's figures table (`doc/datasheet_figures.rst`) from a signoff run.

## 4 The lane bench

The lane bench runs as a command bench of `signoff/dqbyte.toml` at every corner. It reads the
corner's model header and the listed cells from signoff and runs these steps in its own run
folder, one ngspice thread a deck:

1. The model's block runs at the corner and the lane model built from them (`model/bench.py`,
   the same code as the bench `model`, section 8).
2. The logic's training and one wake on that model, in Icarus (`benches/logic_train.py`). The
   lane takes the codes that the logic found: pull-down, ODT, strobe and gate codes, and pin 0's
   Vref code, slicer trims and slip, because the transistor lane is pin 0.
3. The serialiser alone after reset, for the phase of the 200 MHz word clock.
4. The gate timing cell alone at code 0, for its opening instant.
5. The write burst (`benches/lane_write.sp`): 18 words into `ser8`, the write strobe from
   `ser_dqs`, both drivers, the read side's terminations held off on the pads, the channel with
   two PRBS neighbours, and the bench DRAM with 60 ohm to VDDQ. The DRAM samples DQ at every
   crossing of the received strobe against 0.70 VDDQ.
6. The 144-bit read burst (`benches/lane_read.sp`) through the whole read lane, with the 800 MHz
   phases running. The bench DRAM drives 40 ohm pull-downs with 80 ps edges, a static preamble
   of one tCK, eight toggling strobe edges before bit 0, and a postamble of 0.5 tCK, after which
   the strobe stops.
7. The DQS idle deck (`benches/lane_dqs_idle.sp`): `ser_dqs` and both DQS drivers on the running
   ck90 and ck270 with the write enable low, the read side's strobe terminations, receiver and a
   closed gate on the pads, and the bench DRAM driving the read burst's strobe, for the row
   `read_dqs_driver_off`. The row takes the higher of this deck's gate drive and the read
   burst's.
8. The model's eye on the read burst's own bits and neighbours (`model.compare`), against the
   transistor eye at the slicer input.

The read gate is timed by the transistor cell `gate_ctl`. The bench drives the logic's gate enable
as a source through 100 ohm with 100 ps edges, launched 300 ps after the word-clock edge three
word clocks after the read command's, as `rtl/phy_byte.sv` does, and held for 19 word-clock
periods. The bench DRAM starts its one-tCK static preamble 16 tCK (20 ns) after the read
command's word-clock edge, whatever the gate cell does. The cell's opening at code 0 after the
command is a block run of the model at every corner (`model/blocks.py`, `gate_opening`, the
same launch as the lane's), and the model places the DRAM's preamble against it, so the logic
finds the gate code on the model at each corner as it would on silicon. The cell
captures the enable on ck90, shifts it by 0 to 3 cycles of ck0 and retimes it on one of the four
phases, so gate code g = 4 shift + phase moves the opening in steps of 312.5 ps. With the opening
in the static preamble and 19 periods of enable, the closing falls between the last rising strobe
edge and the end of the postamble. The same cell restarts the deserialiser's word count for one
cycle from the opening, so 152 strobe edges give 19 words, the first holding eight preamble
samples. The read deck leaves out the DQ and DQS serialisers, whose outputs are static during
reads, and holds the three predrivers' inputs at their idle level through 100 ohm, so the
pull-down units stay on the pads as load. Units in parallel that share every net (six pull-down
units a driver, four termination units a pad) are one instance with `m`, which ngspice evaluates
once; a mismatch run must split them again. The gate enable is launched a whole number of tCK
earlier than the logic would, right after the read side's reset, which keeps its phase to the
four clocks and shortens the run. The read deck starts the strobe gate's enable latch closed, as
the previous read's postamble leaves it (failure 4.10). The four clock phases of every lane
deck and the bench DRAM's pull-down controls are behavioural sources with the trapezoids of
pulse and PWL sources, because the breakpoints of those sources gave a quarter of the bursts'
time points (failure 4.12). Where a corner has no mismatch, the extracted slicer's parallel
fingers are simulated as one instance each (`dqlane/fingers.py`, failure 4.13).

The design bench `gate_timing` (`benches/gate.toml`, outside CI) runs sixteen copies of the cell,
one at each gate code, from the word clock of `ser8` and a transistor launch flop on it. Its
figures are in Table 4.1. The capture slack is taken at the ck90 edge against the enable's crossing
at the cell's input, before the flip-flop's own setup and hold. The opening is counted from the
ck0 edge that made the launching word-clock edge, and the closing tracks the opening to within
the given error over two word-clock periods of enable. The restart is the low pulse on the
deserialiser's counter reset.

Table 4.1. Gate timing cell (bench `gate_timing`, schematic, 16 codes in one run)

| Figure | slow | typical | fast | slow, -40 C | fast, 125 C, 1.14 V |
|---|---|---|---|---|---|
| Word clock after its ck0 edge (ps) | 774 | 560 | 410 | 742 | 515 |
| Enable at the cell after the word clock (ps) | 301 | 204 | 143 | 321 | 160 |
| Capture setup slack at ck90 (ps) | 486 | 796 | 1007 | 498 | 885 |
| Capture hold slack at ck90 (ps) | 764 | 454 | 243 | 752 | 365 |
| Opening at code 0 and code 15 (ps) | 4154, 8840 | 4039, 8725 | 3960, 8645 | 4146, 8832 | 4010, 8696 |
| Step between codes, least and most (ps) | 309, 316 | 309, 315 | 309, 315 | 309, 316 | 309, 315 |
| Closing error, largest over the codes (ps) | 27 | 19 | 15 | 32 | 15 |
| Restart pulse, after the opening and long (ps) | 215, 1335 | 153, 1306 | 111, 1287 | 212, 1337 | 139, 1297 |

With the model's read alignment, gate codes 8 to 11 open in the static preamble at every corner
(bench `model`, figures `gate_first_code` and `gate_last_code`). Lower codes open while the strobe
still floats, and higher codes inside the toggling preamble. The logic chose code 9 at all three
corners, and the lane's gate opened 354 to 489 ps into the 1,250 ps static preamble (Table 1).

Both bursts are compared with the bits sent from bit 0. The DRAM's first latched bit must be bit 0
of the write burst. In the read burst the errors are counted at the slip that the logic stored
for pin 0: the logic drops the preamble word and takes each byte from the last slip samples of
one word and the first 8 - slip of the next, so bit 0 is sample 8 - slip (`read_offset_bits`).
The bench also prints the slip at which the received bits match best over 0 to 8
(`read_best_slip_bits`), and the row `read_slip_agrees` holds the two equal. The row `read_words` holds the words per burst at exactly 19, and
`read_false_edges` counts the edges at the deserialiser's clock outside the burst's run of 152
(`dqlane.measure.strobe_burst_edges`). The write and read bursts run side by side. The read
burst evaluates 1,882 device instances at every Newton iteration (`lane.read_devices_total`,
counted by block from ngspice's expanded listing in `dqlane/devices.py`), 502 of them the
deserialiser, 146 the two extracted slicers and 335 the Vref ladder, and takes about three
fifths of the lane's CPU time. The
write deck holds 547. The bench prints its CPU by part (`lane.cpu_block_runs_s`,
`cpu_model_s`, `cpu_training_s`, `cpu_write_burst_s`, `cpu_read_burst_s` and the short decks),
each from its own ngspice process, and writes every deck's CPU to `cpu_by_deck.json` in its run
folder (failure 4.9).

The read energy is the byte's, (8 E_DQ + E_DQS) / (8 N), from the supplies of the DQ read path
(ODT, Vref ladder, preamp, slicers, deserialiser) and of the strobe path (its terminations,
receiver, gate and delay line) over the 144 bits of the burst.

### 4.1 Even sample retiming

The even slicer decides on the rising edge of `dqs_d`, and `rx_deser` retimes its output on the
next rising edge of `dqs_db`, nominally 625 ps later. The lane takes, for every even bit of the
read burst whose slicer output changed, the retiming edge less the output's crossing of VDD/2
less the flop's setup time at the corner, and the row `even_capture_margin` holds the worst of
them at 100 ps or more. The burst runs at the trained codes, so its even bits are those of the
trained eye. The setup time comes from a 20-flop deck in the lane bench, with data 300 ps to
-20 ps ahead of the clock in 10 ps steps, as the shortest setup whose clock-to-q in both senses
stays within 10% of that at 300 ps (`dqlane.capture`, tests in `tests/test_capture.py`). The
lane also prints the smallest distance of the even slicer's input from its threshold at the
trained trim code (threshold from the model's slicer table), over the burst's even samples.

Table 4.2 gives the slicer and the retiming figures.

Table 4.2. Slicer and even retiming (schematic, benches named in each row)

| Figure | slow | typical | Target |
|---|---|---|---|
| 5 mV resolved, positive and negative input (ps, `rx_slicer_resolve`) | 251, 248 | 191, 190 | 300 or less at slow |
| Clock-to-q with 5 mV, rising and falling q (ps, `rx_slicer_resolve`) | 502, 452 | 372, 336 | |
| Threshold at trim codes -15 and +15 (mV, `rx_slicer_trim`) | -83.1, +92.8 | -86.3, +99.2 | 60 or more each side |
| Flop setup (ps, bench `lane`) | 90 | 60 | |
| Smallest even slicer input less threshold in the burst (mV, bench `lane`) | 259 | 288 | |
| Even capture margin, worst bit (ps, bench `lane`) | 143 | 288 | 100 or more (project row) |
| Clock-to-q of the slicer at that bit (ps, bench `lane`) | 398 | 287 | |

The design benches drive the slicer from 2.2 kohm at a 0.90 V input common mode. The preamp's
output common mode at slow is 0.77 V, where a stand-alone copy of the resolve deck gives 274 ps.
The trim sweep of the model's deck, one search a code at the preamp's output common mode,
steps upward at every one of the 31 codes at slow and typical. The lane figures are from the CI
run of Table 1 (schematic, 144 read bits each). At fast the margin is 368 ps with a flop setup of
50 ps.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf cells and levels |
| `layout/` | the KLayout script that draws the slicer |
| `rtl/` | the byte's SystemVerilog |
| `model/` | the lane model: block runs, statistical eye, the model that the logic trains on, parameter files |
| `benches/` | the lane, model, logic, zq, strobe and offset benches with their decks, and design benches of each block (`benches/*.toml`) |
| `channel/` | the scikit-rf channel model, the generated `channel.sp` and its ngspice `.ac` check (`netlist_ac.py`) |
| `dqlane/` | measurements: waveform reader, PRBS, eye, bit comparison, energy, DRAM capture, the Vref and trim search |
| `tests/` | pytest tests and the RTL unit test; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations (`dqbyte.toml`, the drawn slicer's `slicer.toml`), the locked limits and the pending list |
| `flow/` | the OpenROAD flow's configuration, constraints and run script for the logic |
| `ibis/` | the IBIS file, its generator, and the AMI receiver's `.ami` file |
| `ami/` | the AMI receiver library in C++ and its generated coefficient header |
| `doc/` | datasheet, design review table, design failures, plots |

The design benches of the blocks run while designing, for example
`signoff sim benches/gate.toml gate_timing --corner slow`. The gate timing bench also has the
crossed corners `slow_cold` and `fast_hot_low`. They are not part of CI, and the
arithmetic inside their decks has no known-answer tests yet, so their figures are design
estimates until each bench enters `signoff/dqbyte.toml` with its tests. The strobe delay line has
done so with the bench `strobe` (Table 3). The design bench `strobe` of `benches/strobe.toml`
still sweeps the whole strobe path one code at a time with in-deck arithmetic, and its figures
are estimates only.

## 6 What is open

Every part of the specification is built. The design review's findings 16 (pad stress during
writes, ESD cells, bias points) and 17 (the AMI receiver's two entry points) are not answered
yet. What is not met stands in `signoff/pending` with its figure and reason, and CI prints that list. It
holds the flow's CPU time (section 13), CI's own wall and CPU time and the lane's CPU time
(section 2), the ZQ loop's choice between the two codes at its crossing (row
`zq_nearer_codes`, section 9), the strobe gate's power-up state (failure 4.10), and the design
targets that single blocks miss at the crossed corners (section 10).

## 7 Logic

The byte's logic in `rtl/` is synthesisable SystemVerilog for eight DQ pins and one DQS at 16
bits per pin and clk cycle. The 100 MHz clk is the 200 MHz word clock `wclk` divided by two in
`phy_byte`, behind a two-stage reset synchroniser on `wclk`. Every clk edge is therefore a known
`wclk` edge whatever phase the word clock takes after reset, and the 16-to-8 write crossing in
`wr_pack` is between related clocks: each 16-bit word is taken on the `wclk` edge that ends clk's
high half, a whole word-clock period after its launch. Each pin's read words cross from its own
`rclk` to clk in `rd_fifo`. Its write pointer steps by one word a rising `rclk` edge and crosses
in Gray code through two flip-flops. The read side takes up to two words a clk cycle, as fast as
they arrive, so no pointer crosses back. The FIFO holds eight words, each with a reset, so the
memory needs no tie cells and shows no unknown value after reset. While `rclk` keeps its 2:1
ratio to clk the reader sees at most three words waiting, with up to four more behind the
synchroniser, so a level above 4 sets a sticky overflow flag.

Table 7.1 lists the modules.

| Module | Clock | Function |
|---|---|---|
| `phy_byte` | wclk, clk, rclk | top level: reset synchroniser, clk divider, read gate launch, eight pin paths |
| `phy_regs` | clk | APB register block |
| `train_seq` | clk | training, idle, wake, periodic check and user reads, with a time-out on every step |
| `sweep_window` | clk | the byte's common window and each pin's run around it, tracked code by code during the strobe sweep |
| `zq_ctrl` | clk | pull-down then pull-up code search (written with the zq bench) |
| `prbs7_gen` | wclk | the eight pins' training bytes (walking-1, walking-0, 1010, PRBS7 from each pin's own seed) from one shared PRBS7 state |
| `prbs7` | clk | each pin's checker at slips 0 to 7, with even and odd scoring at the stored slip |
| `wr_pack` | wclk | training or user words, 16 bits to 8 each pin |
| `rd_fifo` | rclk to clk | 8 words of 8 bits each pin |
| `rd_unpack` | clk | preamble word and slip, then 8 bits to 16 |

### 7.1 Read framing

The first word of each burst holds the eight preamble samples. At slip k its last k samples are
already bits 0 to k-1 of the burst, so `rd_unpack` keeps those k samples and drops the rest of
the word. Every 16-bit word then holds burst bits 16n to 16n+15 with bit 0 first, for any slip.
Because the slip is fixed for a burst, output word m is one fixed 16-bit window of burst words
2m to 2m+2, taken through a 16 x 8:1 select in the cycle that takes word 2m+2. During the strobe
sweep the slip is not known, so the unpacker runs at slip 0 and each pin's checker compares its
words with the pattern shifted by 0 to 7 bits in eight columns at once. The columns compare the
first 8 bits with the pattern directly and every later bit through the pattern's own recurrence
on the received bits (bit n equals bit n-6 XOR bit n-7 for PRBS7, bit n-8 for the 8-bit
patterns), which gives each column the result of a full compare with one shared end-of-burst
mask. A pin passes at a slip when all 19 words of the burst came and that column saw no error.

### 7.2 Training

Training runs these steps, each under the time-out `TIMEOUT[15:0]` counted in clk cycles from
the step's start. A step that times out or finds nothing ends training with its error code,
powers the receivers down and leaves every stored code as it was. A step's codes are stored only
when it succeeds. The gate latency is stored with the slips at the end of the strobe step,
because they are valid only as a pair.

1. Start-up. When the receivers were off, the start-up count `WAKE[7:0]` is waited first.
2. Patterns. Walking-1, walking-0, 1010 and PRBS7 bursts of 144 bits are written through
   `wr_pack` to four DRAM addresses, and every training read reads one of them back.
3. ZQ. `zq_ctrl` sets the pull-down and then the ODT code. Its own error codes and time-out
   end the step.
4. Gate latency. Vref is held at code 32 on every pin and the slicer trims at 0. The 16 gate
   codes are stepped with a PRBS read at strobe code `WAKE[13:8]`, the gate enable held for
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
   (low + high) / 2, rounded down. No pass map is stored: `sweep_window` takes each code's pass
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
   span takes 16 and is flagged in `LIMITED`. Each trim is set midway between its two switching
   codes, rounded down and held at +15 at most.
8. Vref again. The Vref sweep is repeated with the trims applied, and each Vref is set midway
   between the failing codes.

Idle (`CONTROL[2]`) keeps every code and lowers `rx_en`, which powers down the bias and the
receivers; the Vref ladders stay on. Wake (`CONTROL[1]`) raises `rx_en`, waits the start-up count,
and re-checks the gate latency with one PRBS read at the stored codes, which must deliver all 19
words on every pin. It then reads the PRBS at the stored centre less and plus a guard of a
quarter of the stored window (at least 2 codes). A check passes only when every pin is
error-free at its stored slip. If one check fails, the centre moves half a guard away from it
and both are read again, at most three times. A wake that still fails, or whose two checks both
fail, sets the retrain request and keeps the stored centre. With `ENABLE[8]` set, the same
two-code check runs once `PERIODIC[15:0]` clk cycles have passed. The interval counts every
clk cycle while the link is up, user reads included, holds in idle and restarts at the end of
every completed two-code check (training, wake or periodic). Once it has expired the check
runs before the next user read, so a busy link's user read waits at most one check with its
retries (8 reads, 149 clk cycles in the logic bench's case `periodic_check_step_drift_busy`
on commit e0b7d88), and a check never runs inside a wake. One
counter serves as the interval and as the step time-out.

The Vref and trim arithmetic is shared by the pins and slicers. After each Vref or trim read the
per-pin registers turn once round a ring (8 places for Vref, 16 for the trims), and one unit
works on the pin or slicer at its head while the next read runs. While the Vref or trim step
runs, `EDGES n` [29:16] and `LIMITED` may therefore show another pin's value for up to 16 clk
cycles after a read, and they are valid once the step ends.

The wake is counted in clk cycles by the logic (`CYCLES[31:16]`). A clean wake is the start-up
count and three reads; the worst is the start-up count and nine reads.

### 7.3 Ports and registers

Table 7.2 lists the ports of `phy_byte`. Packed buses carry pin n in bits [w n + w - 1 : w n].

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| `wclk` | in | 1 | | 200 MHz word clock from `ser8` |
| `rst_n` | in | 1 | async | reset, released through two flip-flops on `wclk` |
| `clk` | out | 1 | | 100 MHz clock, `wclk` divided by two |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 8, 32 | clk | APB |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | clk | APB, no wait states |
| `user_write_valid`, `user_write_data` | in | 1, 8 x 16 | clk | controller write words |
| `user_read_valid`, `user_read_data` | out | 8, 8 x 16 | clk | read words of user reads, bit 0 of the burst first |
| `dram_write`, `dram_read`, `dram_address`, `dram_short` | out | 1, 1, 2, 1 | clk | training and user commands to the command path (`dram_short`: 16-bit burst) |
| `pd_code`, `odt_code` | out | 5, 5 | static | unit trims of every driver and ODT unit |
| `vref_code` | out | 8 x 6 | static | Vref ladder code of each pin |
| `trim_even`, `trim_odd` | out | 8 x 5 | static | signed slicer trims, -15 to +15 in two's complement |
| `strobe_code` | out | 6 | static | strobe delay code |
| `gate_shift`, `gate_phase` | out | 2, 2 | static | gate latency, code 4 shift + phase |
| `rx_en`, `odt_en` | out | 1, 1 | clk | bias, receivers and Vref on; read termination on |
| `gate_en` | out | 1 | wclk | read gate window, from `READ_LATENCY` (2) word clocks after the read command for exactly the burst's words (19, or 3 for a 16-bit read) |
| `write_valid`, `write_data` | out | 1, 8 x 8 | wclk | write words to the serialisers |
| `rclk`, `read_data` | in | 8, 8 x 8 | rclk | deserialiser words, one rising `rclk` edge each |
| `zq_pad_high`, `zq_inner_high` | in | 1, 1 | | ZQ comparator outputs |
| `zq_replica_en`, `zq_pad_clk`, `zq_inner_clk`, `zq_pd_trial`, `zq_pu_trial` | out | 1, 1, 1, 5, 5 | clk | ZQ replicas and comparator clocks |

Table 7.3 lists the registers. Codes read back are those on the lane outputs, which are the
stored codes whenever the sequencer rests. Stored codes can be written only while it rests.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CONTROL | write | [0] train, [1] wake, [2] idle, [3] user read, [4] 16-bit burst |
| 0x04 | ENABLE | read, write | [4:0] training steps (patterns, ZQ, gate, strobe, Vref and trims), reset 0x1F; [8] periodic check |
| 0x08 | STATUS | read | [0] busy, [1] link up, [2] retrain request, [3] truncated, [4] ZQ busy, [5] FIFO overflow, [13:8] state, [19:16] error step, [23:20] error cause, [26:24] `zq_ctrl` error, [30:28] check moves |
| 0x0C | TIMEOUT | read, write | [15:0] step time-out in clk cycles, reset 20000; [23:16] read window in clk cycles, reset 48 |
| 0x10 | WAKE | read, write | [7:0] start-up count in clk cycles, reset 20; [13:8] gate training strobe code, reset 32 |
| 0x14 | PERIODIC | read, write | [15:0] check interval in clk cycles, reset 1000 |
| 0x18 | CYCLES | read | [15:0] last training, [31:16] last wake, in clk cycles |
| 0x20 | UNITS | read, write | [4:0] pull-down code, [12:8] ODT code |
| 0x24 | STROBE | read, write | [5:0] strobe code, [11:8] gate latency, [21:16] and [29:24] window edges, [31] truncated |
| 0x28 | SLIP | read, write | [3n+2:3n] slip of pin n |
| 0x40 + 4n | PIN n | read, write | [5:0] Vref, [12:8] even trim, [20:16] odd trim |
| 0x60 + 4n | EDGES n | read | [5:0] and [13:8] pin window edges, [21:16] and [29:24] Vref failing codes |
| 0x80 | SWEEP | read | [5:0] last completed strobe code of the sweep, [15:8] pins passing at that code, [16] valid (cleared when training starts) |
| 0x88 | LIMITED | read | [7:0] even and [15:8] odd slicers whose trim did not switch inside the span |

Error steps are 1 ZQ, 2 patterns, 3 gate, 4 strobe, 5 Vref, 6 trims, 7 wake and 8 periodic
check. Causes are 1 time-out, 2 nothing found, 3 code range (ZQ), 5 gate check and 6 strobe
check.

### 7.4 Logic bench

The logic bench (`benches/logic.py`, bench `logic` of `signoff/dqbyte.toml`) runs `phy_byte` in
Icarus under cocotb and closes every loop of the logic around the lane model. The bench plays
the DRAM and the analog lane. It stores the bursts that the logic writes through `wr_pack`,
answers each read that the logic issues by calling the model's `read_burst` with the codes on
the logic's outputs at that moment, and plays the returned deserialiser words into each pin's
`rclk` and word inputs, one edge every 5 ns. Each pin has its own skew (0 to 3.1 ns), and each
burst starts 25 to 30 ns after its command at a random phase to clk. The ZQ comparator outputs
come from the model's `zq_pad_high` and `zq_inner_high` at each comparator clock. The expected
result of every check is worked out by the bench itself: from its own scoring of the reads it
answered (per-code pass results, window rule, each pin's edges, slips, the Vref and trim
procedure), or from fresh model reads at the trained codes. While the logic trains, the bench
polls `SWEEP` over APB about every 100 ns and records the pass vector of every code that the
sweep completes. The cases run on the committed parameter files
`model/parameters/{typical,slow,fast}.json`, which name their generator.

`make logic` runs the bench and `make trace` redraws the training trace. The bench prints
`failures` (failed checks in all cases), `cases`, and `unknown_outputs` from
the reset test `benches/logic_reset_tb.sv`. That test drives random inputs into `phy_byte`
through a reset, samples every one of its 405 output bits (the width taken from the vector
itself) 79 times while reset is held and 4000 times after it, and counts the bits that were ever
X or Z. `benches/logic_train.py PARAMETERS OUT` runs one training and one
wake on a parameter file for the model bench and writes the codes, the cycle counts and the
per-code pass results.

Table 7.4 lists the cases and what each checks. Each case preloads the typical training's codes
over APB and runs only the steps it tests, except the three trainings.

| Case | Parameters | Checks | Result |
|---|---|---|---|
| `train_typical`, `train_slow`, `train_fast` | each set | no error; ZQ codes next to each comparator's crossing; every strobe code reported in `SWEEP`; per-code pass results, window, centre, each pin's edges and slips equal the bench's scoring; Vref, failing codes and trims equal the bench's run of the procedure; each Vref between failing codes; 152 strobe edges at the gate latency; PRBS read at the trained codes error-free; every gate enable 19 word-clock cycles long; on the model, the gate at the middle of its run of 19-word codes, the strobe code within 2 codes of its common-window centre and every pin's margin each side at least 0.20 UI | pass; listed misses: the ZQ codes are not the nearer of the two at their crossing (typical pull-down and ODT, slow ODT, fast ODT) |
| `gate_skew_spread_typical`, `_slow`, `_fast` | each set, pins spread over 0.3 UI | no error; gate at the middle of the model's run; clean PRBS read; strobe centre and each side's margin (at least 0.05 UI) on the model | pass |
| `gate_narrow_pin` | typical, one pin's window 0.3 UI narrower | as above | pass |
| `dram_latency_one_late`, `dram_latency_one_early` | typical, bench DRAM one tCK later or earlier | gate at the middle of the model's run (14 and 6); a user read from bit 0 | pass |
| `zq_reference_open` | typical, reference open | ZQ ends with its error code (code range), codes kept, link not up | pass |
| `zq_crossing_from_above`, `zq_crossing_from_below` | typical, crossing moved by +0.5 and -0.5 code | pull-down code borders the crossing | pass |
| `slip_three_on_one_pin` | typical, pin 2 skewed by 3 UI | pin 2 stored 3 bits from the others; PRBS error-free at the trained codes | pass |
| `window_cut_at_63` | fast, window shifted past code 63 | truncated flag, edges and centre of the widest cut window | pass |
| `wake_recentres_after_drift` | typical, strobe drift of 40% of the window in idle | idle keeps every code with the receivers off; no retrain request; the centre moves toward the drifted window's middle; wake under 200 clk cycles | pass |
| `wake_stored_slip` | typical, drift of half a UI, then one UI | retrain request with the strobe-check error and the centre kept; a drift of one UI, which brings both checks into the next bit's eye, is refused | pass |
| `slicer_offsets_both_orders` | typical, offsets of 15 to 25 mV in both orders across the pins | no error; Vref and trims equal the bench's run of the procedure; the even-minus-odd trim moves against the even-minus-odd offset on every pin whose trims switched inside the span | pass |
| `every_word_reaches_clk` | typical | three user reads: nine 16-bit words on every pin, every bit from bit 0 equal to the burst; no FIFO overflow | pass |
| `short_burst_from_bit0` | typical | a 16-bit burst gives one word a pin holding bits 0 to 15; its gate enable is 3 word-clock cycles long | pass |
| `gate_one_step_early_and_late` | typical | one step early the model gives 151 edges and the wake ends with its gate check; one step late the wake passes and a read from bit 0 is error-free | pass |
| `periodic_check_catches_drift` | typical, drift while user reads run | reads clean before the drift and at the end; the periodic check moved the centre; no retrain request | pass |
| `periodic_check_on_busy_link` | typical, back-to-back reads for 10 us, drift of 0.6 of the window | checks run between the reads, the centre follows the drift, no burst wrong, no retrain request | pass |
| `periodic_check_step_drift_busy` | typical, back-to-back reads, step of 0.6 of the window | the periodic check raises the retrain request | pass |
| `periodic_after_long_idle_wake` | typical, idle for three intervals | no check in the first half interval after the wake, one once the interval has run | pass |
| `clk_from_wclk` | typical | reset released at four phases of `wclk`: write bytes leave in order, and clk changes on every `wclk` rising edge | pass |
| `step_time_out_keeps_codes` | typical, time-out of 400 clk cycles | the strobe step ends on its time-out, every stored code is kept, receivers off | pass |

Table 7.5 gives the trained codes and the cycle counts of the three trainings (`signoff sim
signoff/dqbyte.toml logic` on commit 500101a, RTL in Icarus on the model's committed parameter
files, 26 cases, 0 failures, 0 unknown outputs, 456 CPU seconds on a busy machine). At fast the
common window reaches code 63, so the widest cut run is centred and the truncated flag is set.
The gate latency differs by corner, because the bench DRAM's latency is fixed after the command
and the gate cell's opening is measured at each corner.

| Figure | slow | typical | fast |
|---|---|---|---|
| Pull-down and ODT codes | 24, 24 | 15, 15 | 7, 6 |
| Gate latency (the model's run of 19-word codes) | 11 (11 to 12) | 10 (10 to 11) | 10 (10 to 11) |
| Common window (strobe codes) | 19 to 31 | 29 to 51 | 26 to 63, truncated |
| Strobe code, slip | 25, 4 | 40, 3 | 44, 2 |
| Vref codes | 31 to 33 | 32 to 34 | 32 to 34 |
| Training (clk cycles) | 8081 | 8028 | 8028 |

A clean wake on the typical parameters (`benches/logic_train.py`) takes 68 clk cycles, of which
11 are the start-up count for the model's 105 ns start-up, so each of its three reads takes
about 19 clk cycles with the bench's read latency. The worst wake, a gate check and eight
strobe checks, is then about 171 clk cycles after the start-up count, 1.8 us with it. The whole
bench took 71 CPU seconds on the logic before its cells were cut (section 13), and 456 CPU
seconds with its 26 cases on the present logic with other simulations sharing the machine. The
wake's cycle counts (148 and 76 in the two wake cases) are the same as before the third cut of
the logic and the gate and periodic repairs, so the wake has no read or clk cycle more. The fault `fault_logic` (`tests/faults/logic_window_edge.patch`) takes the
whole window's upper edge in `sweep_window` one code too high and is caught by the window checks
of `train_typical` and `train_slow`. It is judged on the short bench `logic_train`
(`benches/logic.py --cases train_typical,train_slow`, row `logic_train_failures`), which runs
those two trainings alone in about 130 CPU seconds: 0 failures on the design, 2 with the fault
(`signoff sim`, commit 500101a and a patched copy).

### 7.5 Training trace

The training trace of the typical parameters is `doc/plots/training_trace.png`, drawn by
`doc/plots/training_trace.py` from a run of `benches/logic_train.py` on
`model/parameters/typical.json`. It shows the per-code pass results of the strobe sweep, each pin's window,
the common window and its centre, and each pin's Vref between its failing codes with the two
slicer trims.

## 8 Lane model

The lane model (`model/`, Python and NumPy) stands for the byte's eight DQ pins and its strobe
wherever training, wake and long runs need them. It is built at each corner from block runs
through the corner's models and the schematic cells, by the bench `model`
(`benches/model_bench.py`), which then runs the logic's training and one wake on it.
`make model-parameters` regenerates `model/parameters/{typical,slow,fast}.json` with the same
bench; the logic bench reads those files.

### 8.1 Block runs

The bench runs the decks below, at most two side by side, each with one ngspice thread.

| Deck | Measured | Used for |
|---|---|---|
| `units` | one pull-down and one ODT unit at each of the 32 codes, pad at 0.6 V and 0.84 V | ZQ comparators, pad swing |
| `zq_comp` | comparator offset against VDDQ/2, by bisection | ZQ threshold |
| `vref` | the ladder at every code | Vref |
| `preamp` | DC transfer from the pad, -3 dB bandwidth, output noise (`.noise`) | slicer input, noise |
| `inject_dq`, `inject_n1`, `inject_n2`, `inject_dqs` | channel and pad response to a 10 mA step drawn at one DRAM end, read-time pad loads | pad waveforms |
| `strobe_path` | strobe preamp output to slicer clock, both edges, codes 0, 1, 2, 4, 8, 16, 32, 63 | sampling instants |
| `strobe_drift` | the same at codes 0 and 63 at the other end of the temperature range | drift |
| `slicer_trim` | slicer threshold at 13 signed codes, one search each, its step shrinking by 0.7 a clock over 12 clocks | slicer decisions |
| `startup` | bias, receiver and Vref after the enable and a full-scale Vref code step, 1 us simulated | start-up |
| `dq_check` | transistor pad and slicer input for one zero bit on each line | check of the model |

### 8.2 Equations

The DRAM's pull-down is a conductance c(t)/40 ohm, with c rising or falling over 80 ps at each
bit boundary. Its current follows from the line's measured step response z_dd at the DRAM end,
solved every 5 ps:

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
converter's delay from the `strobe_path` deck. Codes 8 to 11 are right at all three corners.

The statistical eye enumerates bits -2 to 2 of each sampling phase through the preamp, and takes
the 160 earlier bits and both neighbours as a distribution of pad ISI, convolved from their
cursors. Gaussian noise with the preamp's output noise from `.noise` and 5 ps rms of random
jitter (an assumption, not a measurement) are added, and BER = (P(y < 0 | 1) + P(y > 0 | 0)) / 2.

### 8.3 Figures

The figures below come from the bench `model` at each corner (schematic cells). The eye is the
statistical eye at the slicer input at a BER of 1e-12. Its BER at the eye centre is below 1e-300,
the floor of the arithmetic. These are estimates from the model, with the noise and jitter
stated, and prove no error rate.

Table 8.1. Lane model figures (bench `model` run by `make model-parameters` on this tree, after
the preamp change of section 2.1, schematic)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Eye height at 1e-12, slicer input (mV) | 467 | 479 | 458 | |
| Eye width at 1e-12, slicer input (UI) | 0.58 | 0.58 | 0.48 | |
| Noise at the slicer input, from `.noise` (mV rms) | 1.03 | 0.89 | 0.78 | |
| The same referred to the pad through the preamp's gain (uV rms) | 377 | 332 | 296 | |
| Random jitter assumed (ps rms) | 5 | 5 | 5 | |
| Model pad against the check run, largest error (mV) | 11.9 | 12.4 | 13.0 | |
| Start-up, slowest of bias, receiver and Vref (ns) | 144 | 102 | 72 | |
| Wake, start-up and the RTL's worst wake of nine reads (ns) | 1830 | 1820 | 1790 | 2000 or less |
| Codes found by the logic: pull-down, ODT, strobe, gate | 24, 24, 25, 9 | 15, 15, 39, 9 | 7, 6, 44, 9 | |
| s0, data crossing to sampling at code 0 (ps) | 1964 | 1352 | 965 | |
| Strobe drift to the other temperature end at the trained code (ps) | -136 (to -40 C) | +100 (to 125 C) | +156 (to 125 C) | |
| Sampling margin early, late at the trained code (ps) | 223, 242 | 222, 249 | 229, 245 | |
| Margin left after the drift (ps) | 87 | 149 | 90 | 0 or more (project row) |
| CPU seconds of the bench, training included | 212 | 198 | 204 | 180 |

The model bench cost 102 to 110 CPU seconds a corner when run alone, and 214 to 217 in the CI
run before the preamp change, where it shares the machine with the three lane corners. The runs
of Table 8.1 took 198 to 212 CPU seconds with other simulations on the machine. At fast the
logic's common window runs to code 63, so training set the truncated flag there.

Before the lane ran the logic's codes, the model's slicer-input eye replayed on the lane's own
144-bit read pattern and its two neighbours, at the lane's former stand-in ODT codes and Vref
code 32, is 787 mV and 0.77 UI at slow,
863 mV and 0.78 UI at typical and 913 mV and 0.79 UI at fast (`model.compare.model_eye` on the
committed parameter files). Table 1 gives 764, 809 and 907 mV and 0.78, 0.81 and 0.80 UI for
the transistor lane, so the model was within 7% on height and 4% on width. The lane bench now makes this
comparison itself at the logic's codes (rows `model_height` and `model_width`, Table 1). The
bathtub plot is `doc/plots/bathtub.png` (`doc/plots/bathtub.py`, from the committed parameter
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

## 9 ZQ calibration

The ZQ pad carries a pull-down replica (`tx_pd_unit`) against the 240 ohm reference to VDDQ, a
board resistor that the bench models. A second pull-down replica and an ODT replica (`odt_unit`)
form an inner node, so the pull-up is set against the calibrated pull-down. Each node has its
own `zq_comp`: a PMOS preamp with a gain of 8.9 ahead of a StrongARM latch and SR latch,
compared with VDDQ/2 from its own rppd divider. `zq_ctrl` finds each code in five
successive-approximation steps, compares both neighbours of the bracket again, and walks one
code at a time until they agree. The pull-down ends on the strong side of its crossing and the
pull-up on the weak side, so neither lands a step past it and their errors do not add in the
termination. An error or time-out keeps the previous codes. The error codes are given in
Table 9.1.

Table 9.1. zq_ctrl error codes

| error | Meaning |
|---|---|
| 0 | codes updated |
| 1, 3 | time-out in the pull-down or pull-up search |
| 2, 4 | no crossing between codes 0 and 31 (pull-down or pull-up), as with the reference open |

The bench `zq` (`benches/zq.py`) closes the loop in one ngspice transient, with `zq_ctrl` in
d_cosim (Icarus) on a 100 MHz bench clock. It then measures six pull-down units at a 0.6 V pad
and four ODT units at 0.84 V at the codes that the loop found. Its figures are in Table 9.2.

Table 9.2. ZQ figures (bench `zq`, transistors, schematic)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Pull-down and ODT codes found | 24, 25 | 15, 15 | 7, 6 | |
| Lane model's codes | 24, 25 | 14, 15 | 7, 7 | |
| Largest code distance from the model | 0 | 1 | 1 | 1 or less (project row) |
| Six pull-down units at 0.6 V (ohm) | 39.94 | 39.37 | 39.90 | 36 to 44 |
| Four ODT units at 0.84 V (ohm) | 59.54 | 59.73 | 60.34 | 54 to 66 |
| Comparator offset without mismatch (mV) | -0.38 | -0.39 | -0.40 | |
| CPU seconds | 30 | 29 | 33 | |

Each search takes 84 clk cycles. The model's nearest-code rule differs from the loop's
bracket rule, which accounts for the distance of one code at typical and fast. The comparator's
offset over 20 mismatch samples at typical (bench `zq_offset`) is 0.74 mV sigma about a mean of
-0.24 mV, and its 3 sigma band is -2.47 to 1.99 mV against a limit of 3 mV (project row
`zq_comp_offset`). Run once at the six crossed corners of section 10 (`benches/zq_crossed.toml`),
the driver stays within 39.5 to 40.0 ohm and the ODT within 59.7 to 60.4 ohm.
`doc/plots/zq_trace.png` (`doc/plots/zq_trace.py`) shows the loop at typical.

## 10 Crossed corners

The three locked corners pair the slow process with heat and the fast process with cold. The
specification's ranges also allow the crossings below, which the locked corners do not reach.
The shortest design bench of each block was run once at each of them, outside CI, through
`benches/crossed.toml`, which includes the locked limits and adds these corners.

Table 10.1. Crossed corners (`benches/crossed.toml`)

| Corner | Process | VDD, VDDQ | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | -40 C | wcs |
| `fast_hot_low` | ff | 1.14 V | 125 C | bcs |
| `sf` | sf | 1.20 V | 25 C | typical |
| `fs` | fs | 1.20 V | 25 C | typical |
| `typical_wcs` | tt | 1.20 V | 25 C | wcs |
| `typical_bcs` | tt | 1.20 V | 25 C | bcs |

A bench runs there with, for example,
`signoff sim benches/crossed.toml deser_burst --corner slow_cold,fast_hot_low -j 2`. Table 10.2
gives one figure or a pair for each block and corner, with the block's design target. All are
schematic runs of the benches named, and a figure in bold misses its target. The rows of
`vref_ladder` and `rx_preamp` are from runs after the preamp change of section 2.1, and the rows
of `tx_predrv`, `dqs_conv` and the strobe are from runs after the changes of section 10.1. The
other rows were not run again after them.

Table 10.2. Shortest bench of each block at the crossed corners (schematic)

| Block | Bench | Figure | slow_cold | fast_hot_low | sf | fs | typical_wcs | typical_bcs | Target |
|---|---|---|---|---|---|---|---|---|---|
| `mux2` | `mux2_edges` | bit errors of 16; rise less fall time (ps) | 0; 4.6 | 0; 0.1 | 0; 2.4 | 0; 1.7 | 0; 2.3 | 0; 2.3 | 0; 20 or less |
| `div2` | `div2_toggle` | output period from a 1.6 GHz clock (ps) | 1250 | 1250 | 1250 | 1250 | 1250 | 1250 | 1250 |
| `dff` | `dff_timing` | setup plus clock-to-q (ps) | **225** | 140 | 153 | 152 | 153 | 153 | 150 or less at slow (153 at typical) |
| `tx_pd_unit` | `driver_pd_ohm` | code nearest 240 ohm; largest step (%) | 20; 1.91 | 11; 1.91 | 14; 1.92 | 14; 1.92 | 19; 1.91 | 9; 1.93 | 2 or less |
| `odt_unit` | `driver_odt_ohm` | code nearest 240 ohm; 0.84 V against VDDQ/2 (%) | 21; 0.63 | 9; 0.41 | 14; 0.30 | 16; 0.46 | 20; 0.31 | 9; 0.45 | 2 or less |
| `tx_predrv` | `driver_edge` | pad fall; rise, 20-80% (ps) | 110; 90 | 74; 87 | 82; 85 | 82; 81 | 84; 83 | 80; 82 | 60 to 120 |
| `vref_ladder` | `rx_vref`, `vref_ripple` | span (% of VDDQ, `rx_vref`); ripple at codes 32 and 63 (mV, `vref_ripple`) | 50.1-90.0; 1.7, 2.1 | 50.0-90.0; 2.0, 2.9 | 50.0-90.0; 1.9, 2.2 | 50.0-90.0; 2.2, 2.3 | 50.2-90.0; 2.1, 2.3 | 49.8-90.0; 2.1, 2.3 | 50-90; 3.8 or less |
| `rx_bias` | `rx_bias_start` | start-up (ns) | 75 | 92 | 70 | 70 | 72 | 67 | 100 or less |
| `rx_preamp` | `preamp_cm` | least DC gain, 0.60 to 1.08 V common mode | **1.65** | 2.07 | 2.02 | 2.32 | 2.26 | 2.06 | 2 or more |
| `rx_slicer` | `rx_slicer_resolve` | 5 mV resolved; clock-to-q (ps) | **318**; 569 | 164; 323 | 195; 371 | 187; 372 | 191; 372 | 191; 372 | 300 or less at slow (251 at slow) |
| `rx_slicer`, `dff` | `even_capture` | even capture margin (ps) | 138 | 307 | 276 | 270 | 282 | 282 | 100 or more (148 at slow in this deck) |
| `dqs_conv` | `conv` | duty error (ps) | 12.6 | -1.0 | 8.1 | 1.5 | 4.9 | 4.9 | under 15 |
| `dqs_dly_stage` | `strobe` | range (ps); largest step (ps); duty error at the slicers (ps) | 1951; 31.7; 9.3 | 996; 16.1; 13.2 | 1249; 20.2; 3.7 | 1274; 20.6; 6.8 | 1402; 22.6; 4.3 | 1117; 18.1; 2.7 | 625 or more at fast; 40 or less at slow; 15 or less |
| `dqs_gate` | `gate` | strobe pulses passed of 4; narrowest pulse (ps) | 4; 611 | 4; 603 | 4; 611 | 4; 611 | 4; 613 | 4; 610 | 4; no runt |
| `rx_deser` | `deser_burst` | words of 19; bit errors | 19; 0 | **37; 424** | 19; 0 | 19; 0 | 19; 0 | 19; 0 | 19; 0 |

The strobe delay line is monotonic at every corner run. The mux2's delays from the clock to
rising and to falling data differ by 26.9 ps at slow_cold (15.8 ps at slow), while its rise and
fall times, which its target names, match within 4.6 ps.

The sf and fs rows are at 1.20 V and 25 C. Those two processes were also run at 1.14 V, at
-40 C for `mux2_edges`, `dff_timing`, `rx_slicer_resolve`, `conv` and `strobe`, and at 125 C for
`mux2_edges`, `conv` and `deser_burst`. Their figures lie within those of slow and slow_cold.
The converter's own duty error at sf, -40 C and 1.14 V is 12.4 ps (15.0 ps before the change of
section 10.1), and the strobe bench gives 6.4 ps at the slicer clocks there (3.0 ps before). The deserialiser
gives 19 words and no error at sf and fs at 125 C,
but fails as at fast_hot_low on the fast corner at 125 C with 1.20 V and 1.26 V.

At the crossings, the deserialiser failed outright at fast_hot_low, because its word counter's
first divider raced through while both of its delayed clocks were low. The counter is now clocked
by the strobe phase and its own inverse, and `deser_burst` then gives 19 words and no error at
fast_hot_low, typical, slow and fast (the row of Table 10.2 is from before that mend). The first preamp lost its gain
at a 1.08 V input common mode at fast_hot_low, and the Vref ripple there was 2.7 LSB for the
same reason. The preamp of section 2.1 keeps a gain of 2.07 there and the ripple under 2.9 mV
at every crossed corner, with the strobe's duty error at the slicer clocks unchanged at slow_cold
(13.1 ps). Its shorter input pair has a higher threshold, so at slow_cold and a 0.60 V common
mode the tail is in triode and the gain is 1.65. The flip-flop, which already misses its target at
slow, misses it by more at slow_cold. The slicer meets its target at slow, but a 5 mV input
resolves in 318 ps at slow_cold. Its rows in Table 10.2 are from the present slicer. The bench
`even_capture` (`benches/even_capture.py`) runs one slicer, its retiming flop and ideal strobe
edges 625 ps apart, with the input alternating in sign at the smallest even input that the lane
printed at the nearest locked corner (228 mV from slow for ss and ff, 309 mV from typical for the
others). At slow the same deck gives 148 ps where the lane gives 133 ps, and at typical both give
282 ps. The converter's duty error and the pad fall time at slow_cold are now within their
targets (section 10.1). Each failure is in section 9 of
`doc/failures.rst`, and each that is open stands in `signoff/pending` under a key starting with
`crossed_`. The driver edge bench itself was mended: it now searches its own trim code at the
corner, where it had taken the slow corner's code at every corner at 1.14 V.

The crossing runs, with each bench's locked corners run beside them, the sf, fs and fast runs
at other supplies and temperatures and the withdrawn preamp attempt, took about 15,000 CPU
seconds. At one corner a bench costs under 3 CPU seconds (`mux2_edges`, `driver_pd_ohm`,
`rx_preamp_ac`, `preamp_cm`), 3 to 6 (`rx_bias_start`, `conv`, `driver_odt_ohm`), 14 to 22
(`rx_slicer_resolve`, `div2_toggle`, `driver_edge`), 40 (`gate`), 57 (`dff_timing`), 240
(`rx_vref`), 340 (`strobe`) or 360 (`deser_burst`). After the preamp change, `vref_ripple` cost
34 to 40 CPU seconds a crossed corner and `strobe` 433 at slow_cold, with the machine shared. With the present slicer, `rx_slicer_resolve` took 82 CPU seconds for the six crossed
corners and `even_capture` 15 to 21 CPU seconds a corner.

### 10.1 Predriver and converter at slow_cold

Two blocks were changed to meet their targets at slow_cold. The predriver's output PMOS now
drives the six units through about 180 ohm of rppd, and is 20 um wide instead of 10 um. The
resistor spreads by about 10% over the corners, far less than the PMOS, so the pad fall from
slow_cold to fast narrows from 2.0:1 to 1.7:1 and the fall at slow drops from 134 ps to 109 ps.
The converter's level-restore NMOS devices are 0.55 um instead of 0.5 um. This lowers the trip
of the inverters behind the current mirror, whose rising output edge is the slower one, so the
converter's falling output comes sooner. The flip-flop is unchanged, because four sizings gave
at best 184 ps at slow_cold against 150 ps (failure 9.4).

Table 10.3 gives the figures of the two blocks after the change, with those before it in
parentheses. The duty error at the slicer clocks comes from the `strobe` bench of
`benches/crossed.toml` at slow_cold, as the largest over its 64 codes, and from the `strobe`
bench of `signoff/dqbyte.toml` at the locked corners, at codes 0 and 63.

Table 10.3. Predriver and converter after the change (schematic, benches named in each row)

| Figure | slow_cold | slow | typical | fast | Target |
|---|---|---|---|---|---|
| Pad fall, 20-80% (ps, `driver_edge`) | 109.8 (121.0) | 109.1 (133.7) | 82.0 (88.9) | 63.7 (60.4) | 60 to 120 |
| Pad rise, 20-80% (ps, `driver_edge`) | 90.3 (89.1) | 101.0 (99.3) | 82.6 (81.8) | 74.9 (74.3) | 60 to 120 |
| Converter duty error (ps, `conv`) | 12.6 (15.5) | 5.4 (9.0) | 4.9 (7.3) | 3.4 (5.1) | under 15 |
| Duty error at the slicer clocks (ps, `strobe`) | 9.3 (13.1) | -5.1, -13.7 (-1.5, -6.7) | -2.7, 3.1 (-0.5, 5.3) | -7.5, -5.7 (-5.5, -3.8) | 15 or less |

The converter change moves the duty error at the slicer clocks toward its limit at the hot
corners (13.7 ps at slow, 13.2 ps at fast_hot_low, where 6.7 ps and 8.7 ps had been) while it
clears the converter's own target at slow_cold. The converter bench's ideal drive and the
preamp's output do not give the converter the same asymmetry. A converter NMOS of 0.6 um
gave 9.9 ps alone at slow_cold but -20.1 ps at the slicer clocks at slow, and was withdrawn. The
strobe range and step are unchanged, and the `gate` bench passes four pulses at slow_cold and
slow. The predriver draws 4.4% more supply current in the edge deck at typical (259 uA against
248 uA), while the pad draws 12.0 mA from VDDQ when low.

The lane at slow on this tree (bench `lane`, schematic, 144 bits each way) carries both bursts
with no error. Its write eye at the DRAM pad is 286 mV and 0.75 UI, where the CI run of Table 1
gave 261 mV and 0.59 UI, and its read eye at the slicer input is 722 mV and 0.79 UI. The even
capture margin is 139 ps with a flop setup of 90 ps, the read energy 5.88 pJ/bit, and the gate
closes 447 ps after the last rising strobe edge. The tree holds other changes made after that CI
run, so not all of the difference in the read figures comes from these two blocks. The lane took
1,293 CPU seconds. The runs of this section and of failures 9.4, 9.7 and 9.8, the lane included,
took about 6,900 CPU seconds.

## 11 Residual slicer offset

The bench `offset` (`benches/offset.py`) runs the read training's Vref and trim procedure on one
mismatch sample of the DQ receiver and prints each slicer's residual offset referred to the pad.
Signoff draws the sample through the seed in the model header and runs 20 samples at typical for
the rows `offset_even` and `offset_odd`, which hold each magnitude to 15 mV.

### 11.1 Circuit and reads

The circuit is the front end of `rx_dq` with the wiring loads of `rx_dq`: the four `odt_unit`
as one instance of four at the typical ODT code of the model's parameter file (15),
`vref_ladder` with its code pins driven from sources, `rx_bias`, `rx_preamp` and both
`rx_slicer` (the extracted layout), all as transistors. The DRAM end drives the pad through
40 ohm with 80 ps edges and 200 fF of pad capacitance, at 0.575 and 0.825 VDDQ (0.69 and 0.99 V
at typical). Both levels lie inside the ladder's span, so the Vref sweep finds a failing code on
either side. Each slicer clock comes from a source through 100 ohm with 40 ps edges and 30 fF
of wiring.

The circuit is loaded once into an ngspice session (pipe mode) and holds the header's seed, so
the sample's mismatch is drawn once, in the order of the `rx_dq` netlist. Every code change
between reads, Vref included, is an `alter` of a code source, so the sample keeps its mismatch
throughout and the ladder's level at each code comes from its own transistors.

A read of both levels is one 2.83 ns transient from the operating point, with the pad at the
high level. Each slicer samples the high level, the pad steps low half a UI after the odd
sample, and each slicer samples the low level. Each sample comes 0.5 ns or more after the pad
edge starts, and the other slicer's clock falls at each sampling edge, as with the strobe. A
slicer's errors are its wrong decisions of the two. A Vref search near one level reads that
level alone: where the other level is 180 mV (0.15 VDDQ) or more from the code's nominal Vref
(codes 27 and below, 36 and above), the pad is held at the near level and the transient stops
1.33 ns after the start, once each slicer has sampled it once. Codes 28 to 35, the trained
codes among them, read both levels. A read that stops on too small a time step is run again at
reltol 1e-4. The reads use `trtol=12`, which took 10 to 17% fewer CPU seconds a read and moved
the residuals of samples 1 and 2 by at most 0.53 mV, within one step of the threshold
bisection.

### 11.2 Procedure

The search code is `dqlane/trim.py`, with its known-answer tests in `tests/test_trim.py`. It
follows steps 6 to 8 of the training in section 7.2:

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
codes of the circuit without mismatch), the trim
searches from code 0, whose reads at both parks the first search has already made, and the
second Vref search from the first one's failing codes. Where a slicer's errors change once along
the codes, this gives the same code as the logic's full sweep (a test compares them on 100
cases). The slicer trim is not monotonic at the 7-to-8 carry (failure 6.4), and a switching code
that falls there can differ from the sweep's by a code. A read close to a slicer's threshold can
also depend on the other slicer's trim in the same read (failure 10.8), so the order of the reads
can move a switching code by one.

The pad threshold of each slicer at the trained codes is then bisected on the pad level in steps
of 0.63 mV: in 5 steps over 10 mV either side of the middle of the two levels, else in 7 steps
over 40 mV, else in 10 steps over the whole span. The even slicer's level is held from the
operating point and the odd slicer's follows a step, so both are bisected in the same reads. The
threshold is the mean of the pad voltages of the nearest high and low reads, and the residual is
the threshold less the middle of the pad's two levels at that slicer's samples. The row takes
its magnitude.

### 11.3 Results

Table 11.1 gives the 20 samples that CI runs (seeds 1 to 20) from `signoff sim
signoff/dqbyte.toml offset --corner typical -j 2` on commit f14734a (bench `offset`, typical,
extracted slicers, the other blocks from their schematics, mismatch), run two at a time while
other simulations kept every core of the machine busy.

Table 11.1. Residual offset, 20 samples (bench `offset`, typical, extracted slicers, commit f14734a)

| Figure | Even slicer | Odd slicer | Limit |
|---|---|---|---|
| Largest residual magnitude (mV) | 4.29 (sample 11) | 4.14 (sample 6) | 15 |
| Signed residual, mean and sigma (mV) | -0.65, 1.70 | -0.22, 1.63 | |
| Trims set | -1 to +1 | -3 to +2 | |
| Slicers limited | 0 | 0 | |

Vref was set to codes 30 to 34, between first failing codes of 10 to 14 and 50 to 54. The
trained codes read the two-level input without error in every sample. The residuals spread over
little more than the half Vref step of 3.8 mV at the pad. A sample took 16 to 25 reads, 10 to
18 of them of one level, and 71 to 106 CPU seconds, 1,768 for the 20, on the busy machine
(failure 10.9). Before the termination and the ladder were transistors in the read circuit,
the last CI run (commit 1c68763) gave 1,330 CPU seconds for the 20 samples with 17 to 26 reads
of both levels each.

The fault `fault_circuit_offset` (`tests/faults/slicer_trim_side.patch`) puts every trim
capacitor of `rx_slicer` on the other integrating node, in the schematic and in the layout
script alike, so the layout still matches and a positive trim lowers the threshold. With the
fault applied to commit 43985cb, samples 1 and 2 (bench `offset`, typical, schematic) ran their
trim searches to -15 and 16, set the trims to +15 and -15, and gave residuals of 45.4 and 46.0 mV
(sample 1) and 44.0 and 54.1 mV (sample 2), so row `offset_even` fails. The resized slicer's
extraction, run before, gave 13.4 and 17.3 mV, and 37.9 and 31.0 mV. The thresholds lay
outside the 40 mV window and were bisected over the whole span, so each sample took 50 or 53
reads and 22 to 24 CPU seconds. Judged on all 20 samples, the fault cost about twice as much CPU
time as the bench itself, so it is now aimed at the short bench `slicer_trim` (one extracted
slicer at trim codes -15, 0 and +15, a slow triangle through the preamp's 2.2 kohm output
resistance, `benches/slicer_trim.sp` with `benches/slicer_trim_post.py`). Its row
`slicer_trim_direction` holds the mean threshold shift a trim code at 1 mV or more. The design
gives +4.27, +4.27 and +4.80 mV a code at typical, slow and fast (about 53 CPU seconds a corner
with the extraction), and with the fault applied it gives -4.27 mV at typical, so the row fails
(bench `slicer_trim`, `signoff sim`, extracted slicer, no mismatch). Each threshold is resolved
to 4 mV by the triangle's 8 mV steps, so the step to 0.27 mV a code.

`make offset-200` ran 200 samples (seeds 1 to 200, so the CI's 20 among them) two at a time on
commit 43985cb, beside other simulations on the machine. Table 11.2 gives its figures.

Table 11.2. Residual offset, 200 samples (bench `offset`, typical, schematic, commit 43985cb)

| Figure | Even slicer | Odd slicer | Limit |
|---|---|---|---|
| Largest residual magnitude (mV) | 5.73 (sample 183) | 4.76 (sample 12) | 15 |
| Samples over 15 mV, over 5 mV | 0, 4 | 0, 0 | |
| Signed residual, mean and sigma (mV) | -0.23, 2.09 | -0.05, 2.04 | |
| Trims set | -2 to +2 | -2 to +2 | |
| Slicers limited | 0 | 0 | |

Every sample gave its figures. Vref was set to codes 29 to 33, between first failing codes of 9
to 13 and 50 to 53, and every sample read the two-level input without error at its trained
codes. The even residuals over 5 mV are samples 40, 46, 92 and 183 (5.03 to 5.73 mV). One read
of the 3,828 was run again at the tighter tolerance (sample 43). A sample took 13 to 27 reads
and 8.5 to 31.0 CPU seconds (median 16.1), 3,233 for the 200. Samples 35 and 98 (26 reads each)
took 31.0 and 28.7 seconds while other simulations held the machine's load average at 7 to 9.
The earlier 200-sample run, on the slicer and preamp before their changes of sections 4.1 and
2.1, gave at most 5.27 mV (even) and 5.14 mV (odd).

## 12 Drawn slicer

The slicer `rx_slicer` is the specification's one drawn block. `layout/rx_slicer.py` places the
kit's `nmos` and `pmos` PCells (library SG13_dev) in eight rows and draws the wires, vias, wells,
taps and pins, and `make layout` runs it in KLayout and writes `build/layout/rx_slicer.gds`. Each
device is one line of the table at the top of the script, with its size, nets, row, centre and
orientation, so a resize is an edit of that table. The GDS is not committed.

The StrongARM core lies on the cell's vertical axis. Every device of the input pair, both
regenerative pairs, the reset switches, the latch drivers, the SR latch, the output buffers and
the trim capacitors has a twin mirrored about that axis, and so do their wires. Each row has a
channel of horizontal Metal2 tracks below it for its gates and one above it for its sources and
drains, which Metal1 stubs reach. Vertical Metal3 trunks join a net's tracks in different
channels, and sources on a row's supply run straight up to its tap rail. Two mirrored nets whose
tracks overlap, such as `outp` and `outn`, take adjacent tracks with a free track on either side,
and their order alternates from one channel to the next, so that both see much the same
neighbours. Where an unpaired net crosses such a pair in the same channel, as the clock crosses
`outp` and `outn` below the PMOS pair, the pair keeps three free tracks on either side. The
trunks of the integrating nodes `dip` and `din` keep the trunk slot on either side free.
Table 12.1 lists the rows from the bottom.

Table 12.1. Rows of the slicer layout

| Row | Devices | Tap rail |
|---|---|---|
| `decode_p` | PMOS of the eight trim NANDs, `t4` inverter | VDD |
| `decode_n` | NMOS of the eight trim NANDs, `t4` inverter | VSS |
| `input` | input pair, clocked tail | VSS |
| `trim` | trim capacitors, four a side | |
| `regen_n` | regenerative NMOS pair, NMOS of the first latch drivers | VSS |
| `regen_p` | regenerative PMOS pair, reset switches, PMOS of the first latch drivers | VDD |
| `latch_p` | PMOS of the SR latch, the second latch drivers and the output buffers | VDD |
| `latch_n` | NMOS of the SR latch, the second latch drivers and the output buffers | VSS |

### 12.1 Sign-off

`signoff/slicer.toml` signs the cell off on its own, at the three corners of the byte (section 2),
with the kit's KLayout DRC deck, LVS against `spice/rx_slicer.sp` (Magic and Netgen) and a
capacitance-only extraction. Its one row times the extracted slicer in the deck
`benches/slicer_resolve.sp`. The input alternates between +5 mV and -5 mV through 2.2 kohm and
10 fF on each side at a 0.9 V common mode, the clock runs at 800 MHz through 100 ohm, the trim is
0 and each output carries 5 fF. `benches/slicer_post.py` takes the time from each rising clock
edge after the first to the crossing of mid-rail by `q` in the direction of the input's sign, and
prints the largest of six (`dqlane/slicer.py`, tested in `tests/test_slicer.py`). The limit of
625 ps is the time after the slicer's clock at which `rx_deser` takes the even sample. Table 12.2
gives the figures of `signoff run signoff/slicer.toml`.

Table 12.2. Drawn slicer (`signoff run signoff/slicer.toml`, extracted, C only)

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| Area, `rx_slicer.area_um2` (um2) | 2510 | | | |
| Size (um) | 48.0 by 52.3 | | | |
| DRC errors | 0 | | | 0 |
| LVS | match | | | match |
| Wiring capacitance, `rx_slicer.wiring_fF` (fF) | 218.6 | | | |
| Clock to q for 5 mV at trim 0, bench `slicer_resolve` (ps) | 393.2 | 535.1 | 296.3 | 625 or less |

The clock-to-q meets its limit at all three corners, at slow with 90 ps to spare. The slicer's
sizes were changed for this row (8 um input pair and tail, trim capacitors of equal 0.4 um fingers,
decode NANDs scaled with their capacitors), and the schematic without wire loads gives 466.9 ps at
slow (`rx_slicer_resolve`). At the earlier sizes five changes of the layout gave 648.4 ps at best
(failure 11.4 in `doc/failures.rst`). The decode rows now set the cell's width, because the NAND of
the largest trim bit has eight fingers in each of its four devices. The clock couples 0.80 fF into
`outp` and 0.70 fF into `outn`. With one free track beside the pair the two were 0.86 fF and 0.63
fF before the reset switches were widened, and at slow the slicer then decided the same way for
both signs of the 5 mV input (failure 11.5). The free slots beside `dip` and `din` took 2.0 fF off
each and 33 ps off the clock-to-q at slow.

Table 12.3 gives the wiring that the extraction adds to the fast nodes. The schematic had
carried estimates of 1.5 fF on `dip`, `din`, `outp` and `outn` and 2 fF on `q` and `qb`, which
left `spice/rx_slicer.sp` when the extracted layout took their place. At the earlier sizes the
integrating nodes carried 9.64 fF each.

Table 12.3. Extracted wiring capacitance of the fast nodes (fF, `signoff extract`)

| Node | Left | Right | Estimate removed |
|---|---|---|---|
| `dip`, `din` (integrating) | 12.17 | 12.17 | 1.5 |
| `outn`, `outp` (regenerative) | 8.07 | 8.15 | 1.5 |
| `setb_i`, `rstb_i` | 5.90 | 5.89 | |
| `setb`, `rstb` | 4.75 | 4.82 | |
| `qi`, `qbi` | 8.53 | 8.51 | |
| `qb`, `q` | 2.29 | 2.30 | 2 |
| `clk` | 4.99 | | |

The layout fault `fault_layout` (`tests/faults/slicer_mirror_trunk.patch`) gives the mirrored
partner of each net the same Metal3 trunk slot as the net, so the two trunks lie on each other and
short every mirrored pair. `make layout` rebuilds the GDS in the copy, and LVS catches it.
`doc/plots/slicer_layout.png` is drawn from the GDS by `doc/plots/slicer_layout.py`
(`make layout-plot`).

The four reset switches (`xmr1` to `xmr4`) are 2 um wide, in two 1 um fingers with the drain on
the shared middle diffusion. At 1 um the extracted slicer at slow still held about 1 mV of the
last decision on its integrating and regenerative nodes at the next rising clock edge, which
gave it 1.4 mV of hysteresis and made the model's trim loop swing by up to 5.6 mV (failures
11.6 and 11.7). Table 12.4 gives the hysteresis of the extracted slicer at slow before and
after. It is measured with the model's clock (585 ps high in 1.25 ns, through 100 ohm) and its
2.2 kohm inputs at the preamp's output common mode of 0.80 V, trim 0, with the differential
input ramped by 0.2 mV a clock through the threshold and back. The hysteresis is the difference
between the input at the first 1 going up and at the first 0 coming down.

Table 12.4. Reset of the extracted slicer at slow (ngspice decks outside signoff, extracted, trim 0 unless named)

| Figure | 1 um switches | 2 um switches |
|---|---|---|
| Threshold going up and coming down (mV) | -1.0, -2.4 | -1.4, -1.6 |
| Hysteresis (mV, resolution 0.2 mV) | 1.4 | 0.2 |
| `dip` less `din` at the next rising edge, after a 1 and after a 0 (mV) | -0.53, +0.73 | -0.08, +0.07 |
| Loop movement over the averaging window, 13 probe codes (mV, model's `slicer_trim.sp`) | 3.0 to 5.6 | 2.0 to 2.6 |
| Loop movement and smallest step, all 31 codes, one loop each (mV) | | 2.0 to 2.7, 2.6 |
| Threshold at codes -15 and +15 (mV) | -51.4, +47.0 | -56.3, +53.8 |
| Clock to q for 5 mV, bench `slicer_resolve` under `signoff run signoff/slicer.toml` (ps) | 591.9 | 593.5 |

The schematic's loop moves 1.0 to 2.1 mV on the same 13 codes, so the extracted slicer now
resets as fully as the schematic. In the schematic the wider switches take the 5 mV resolution
of `rx_slicer_resolve` at slow from 241.3 to 239.2 ps (300 ps or less) and add 5.6 fF to the
clock input, which is 24.3 fF.

The stages from `outn` and `outp` to `q` and `qb` are sized for the wiring that the layout puts on
their outputs (Table 12.3). Table 12.6 gives their widths. Each device keeps its fingers and its
place, so only the regenerative and latch rows grow taller, by 2.2 um in all. For a +-300 mV input
at slow, in a copy of the `slicer_resolve` deck on the extraction, `q` crosses mid-rail 397.8 ps
after the clock for a rising `q` and 379.4 ps for a falling one, against 463.4 and 440.5 ps at the
earlier widths (failure 11.8). The larger first drivers add about 1.5 fF of gate to `outn` and
`outp`, so in the schematic at slow the 5 mV input of `rx_slicer_resolve` now resolves in 253.6
and 250.9 ps (300 ps or less), against 239.2 and 236.5 ps. The trim sweep of `rx_slicer_trim` at
slow on the schematic is unchanged within 0.2 mV, at -89.4 to +102.4 mV over its seven codes.

Table 12.6. Widths of the output path (um, `spice/rx_slicer.sp`, length 0.13 um)

| Devices | Stage | PMOS | NMOS | Earlier PMOS | Earlier NMOS |
|---|---|---|---|---|---|
| `xmpd1`, `xmnd1` and mirror | first latch driver | 2.0 | 1.0 | 1.0 | 0.5 |
| `xmpe1`, `xmne1` and mirror | second latch driver | 3.6 | 1.8 | 2.4 | 1.2 |
| `xmpa1`, `xmna1`, `xmna2` and mirror | SR latch set input and stack | 3.0 | 4.0 | 2.0 | 3.0 |
| `xmpa2` and mirror | SR latch feedback | 2.0 | | 2.0 | |
| `xmpo1`, `xmno1` and mirror | output buffer | 3.0 | 1.5 | 2.0 | 1.0 |

### 12.2 Lane on the extracted slicers

With the slicer's layout key in `signoff/dqbyte.toml`, the lane, the model's block runs and the
offset bench simulate the extracted slicer as both the even and the odd slicer of `rx_dq`. The
committed parameter files `model/parameters/*.json` come from the model bench on it (`make
model-parameters`), and the model's trim loop settles at all three corners. Table 12.5 gives the
lane runs of Table 1 on the extracted slicers beside the last CI run, whose slicers were the
schematic without wire loads. The first column is the lane at slow on the slicer with the output
path of Table 12.6. The extracted columns at typical and fast were run with the earlier widths of
that path and have not been run again.

Table 12.5. Lane with extracted and schematic slicers (bench `lane`, 144-bit bursts)

| Figure | slow, extracted | slow, extracted, earlier output path | slow, schematic | typical, extracted | typical, schematic | fast, extracted | fast, schematic | Limit |
|---|---|---|---|---|---|---|---|---|
| Read burst errors at the deserialiser output, of 144 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Read eye height at the slicer input (mV) | 679.1 | 671.7 | 711.5 | 774.5 | 779.6 | 806.9 | 785.9 | 100 or more at slow |
| Read eye width at the slicer input (UI) | 0.786 | 0.780 | 0.776 | 0.785 | 0.784 | 0.783 | 0.783 | 0.55 or more at slow |
| Model height and width error against the transistors (%) | 10.5, 3.3 | 11.5, 5.3 | 5.9, 4.6 | 1.7, 4.2 | 1.8, 4.0 | 4.5, 2.8 | 1.5, 2.7 | 20 or less |
| Slicer threshold at trim codes -15, 0 and +15 (mV, model's block run) | -55.6, -1.7, +52.6 | -56.3, -1.8, +53.8 | -79.4, -0.2, +79.6 | -67.5, -2.2, +63.8 | -97.9, 0.0, +98.0 | -80.8, -2.4, +77.3 | -117.2, 0.1, +117.3 | |
| Even capture margin (ps) | 111.9 | 50.2 | 143.0 | 229.9 | 287.9 | 325.2 | 367.6 | 100 or more (project row) |
| Slicer clock-to-q at that bit (ps) | 427.3 | 491.2 | 398.3 | 345.1 | 287.1 | 250.4 | 206.5 | |
| CPU seconds of the lane, model and training included | 1274 | 1519 | 1380 | 1550 | 1430 | 1475 | 1385 | |

Both eye rows of the specification, which it states at slow on extracted slicers, are met with
679.1 mV and 0.786 UI, and the write and read bursts passed without error in every run of the
table. The even capture margin at slow is 111.9 ps, against the project's 100 ps. With the earlier
widths of the output path it was 50.2 ps, because the wiring on the latch drivers, the SR latch and
the output buffers (Table 12.3) added about 90 ps to the slicer's clock-to-q for a large input, and
the wider reset switches another 5 ps (failure 11.8). The extra wiring on the integrating nodes
dilutes each trim capacitor, so the trim span is about a third smaller than the schematic's, and
the trim step at slow is 2.6 to 4.2 mV a code.

The offset bench at typical on the extracted slicers with the earlier widths of the output path
(`make offset`, 20 mismatch samples) leaves residual offsets of at most 3.76 mV on the even slicer
and 2.99 mV on the odd, against 15 mV, with final trims of -1 to +2 and -2 to +2 codes. It took 42
to 76 CPU seconds a sample, 1,178 for the 20, where the last CI run took 725 on schematic slicers.
The extracted slicer added about 8 CPU minutes to CI's offset bench and about six to its three
lanes.

## 13 Logic flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`)
on ihp-sg13g2, from `rtl/` with top `phy_byte` to a routed block. `flow/run.sh` runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` to the end of the flow in a fresh
folder, then times the routed design in one OpenROAD session at slow and one at fast
(`flow/timing.tcl`). Each session loads that corner's Liberty alone, the flow's extracted
parasitics and `flow/phy_byte.sdc`, and sets a derate of 0.95 early and 1.05 late on cells and
nets. The bench `flow` (`benches/flow.py`, a command bench with no corners) runs the script and
prints the detailed router's violation count and the worst setup and hold slack at each corner,
all read from the flow's and the script's reports, with the routed block's cells besides fill,
registers, cell area and the flow's own wall and CPU time. A report that is missing or can't be
read fails the bench. The bench runs on 4 threads, or fewer where the process may use fewer
cores. It is a bench of `signoff/dqbyte.toml`, so CI measures the six flow rows. `make flow`
runs it alone (`signoff sim signoff/dqbyte.toml flow`), which needs Yosys with
its built-in `read_slang` and OpenROAD, and `make flow-plot` draws `doc/plots/flow_layout.png`
from the routed GDS with KLayout (`doc/plots/flow_layout.py`, `FLOW_GDS` naming another GDS).

Table 13.1 gives the flow's settings that differ from the platform's.

Table 13.1. Flow settings (`flow/config.mk`)

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | SystemVerilog read by Yosys's built-in `read_slang` |
| `CORNERS` | `slow fast` | timing repair sees both Liberty corners (1.08 V, 125 C and 1.32 V, -40 C) |
| `ABC_AREA` | 0 | ABC's delay script keeps each 2:1 multiplexer as one cell, where the area script splits it into three: 13,898 routed cells against 15,701 (failure 12.8) |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50%, 0.60 | 65% and 0.72 gave more violations at the same cost an iteration (failure 12.8) |
| `DONT_BUFFER_PORTS`, `REMOVE_ABC_BUFFERS` | 1, 1 | the ports drive static codes and the controller's registers; placement buffers only the nets over the fanout limit |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| `FASTROUTE_TCL` | layer adjustment 0.6 on Metal2, 0.4 on Metal3, 0.3 on Metal4 and Metal5 | Metal2 carries most of the pin access; the router's first iteration took 19 CPU minutes in place of 44 |
| `PRE_GLOBAL_ROUTE_TCL`, `DETAILED_ROUTE_ARGS` | `flow/route_setup.tcl`, `-min_access_points 1` | an antenna diode beside every input port, so that no diode is left to place after detailed routing and its second pass; one access point a pin in both pin-access searches, ten times faster on this block's cells and each routing iteration four times (failure 12.8) |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | tree buffer names, clock balance and port delays from the built tree before timing repair |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns | |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |
| `SKIP_REPORT_METRICS` | 1 | the per-stage metrics doubled the time of floorplan and placement |

### 13.1 Clocks and constraints

Table 13.2 lists the clocks of `flow/phy_byte.sdc`. Each has 0.10 ns of setup and 0.05 ns of
hold uncertainty, and the SDC carries the 5% derate too, so that the flow repairs against it.

Table 13.2. Clocks

| Clock | Source | Period (ns) | Relation |
|---|---|---|---|
| `wclk` | port `wclk` | 5 | |
| `clk` | output of `clk_root` | 10 | generated from `wclk`, divided by two |
| `rclk0` to `rclk7` | ports `rclk[0]` to `rclk[7]` | 5 | asynchronous to `wclk`, `clk` and each other |

`clk` is divided in the logic, and the tree builder stops on a generated clock at a register's
own output, so `flow/clock_root.tcl` places a buffer, `clk_root`, after the divider register
once synthesis is done, and the clock is created on its output. Port delays count from the
registers' mean clock arrival (`at_mean_arrival` of `/opt/signoff/sdc.tcl`) once the tree is
built, and every minimum delay is 0. Table 13.3 gives the maximum delays, as parts of the
period that the outside blocks take.

Table 13.3. Port budgets

| Ports | Clock | Outside the byte |
|---|---|---|
| APB inputs and outputs | `clk` | 20% of 10 ns each, because the read data is decoded from `paddr` within the cycle |
| `user_write_valid`, `user_write_data` | `clk` | 30% of 5 ns, because `wr_pack` takes them on `wclk` one word period after their clk edge |
| other controller ports, codes and enables | `clk` | 30% of 10 ns |
| `write_data`, `write_valid`, `gate_en` | `wclk` | 30% of 5 ns |
| `rst_n` | `wclk` | 30% of 5 ns, no removal check |
| `read_data` of each pin | that pin's `rclk` | 30% of 5 ns |

Each pin's Gray write pointer and FIFO words cross from its `rclk` to `clk`, and the synchronised
reset reaches the FIFO's write side from `wclk`. Both crossings are held to one strobe period
(5 ns) by `set_max_delay -ignore_clock_latency`, with no hold check. The synchronised reset's
removal at the clk registers is not checked, because the same reset holds the divider and `clk`
has no edge until a word period after the release. Its recovery is checked. The forwarded clock
`clk` at its output port has no output delay.

### 13.2 Clock balance

The tree builder balances each clock alone. The clk registers see the word clock's tree, the
divider's clock-to-q, `clk_root` and a tree of most of the block's registers, about 2.4 ns more
than the wclk registers at slow on the first logic, which left `wr_pack`'s crossing, one word period long, 2.3 ns short of setup
(failure 12.2 in `doc/failures.rst`). `flow/clock_balance.tcl` therefore runs after the tree is
built. It clocks the divider from the `wclk` port ahead of the wclk tree, and places
`sg13g2_dlygate4sd3_1` and `sg13g2_dlygate4sd1_1` cells between the port and the tree until the
mean clock arrivals of the two clocks' registers agree at slow. In the run of Table 13.4 it placed
three delay cells, which left the clk registers 0.109 ns ahead of the wclk registers on average at
slow on placement parasitics.

### 13.3 Results

Table 13.4 gives the figures of the bench in the last CI run, `.ci/run` on a clean clone of
commit 4ae81de, where it is part of `signoff/dqbyte.toml`. Every flow row was met. Timing uses
the flow's own extraction (OpenRCX with the platform's one set of rules) at both corners, not
the slow corner's maximum and the fast corner's minimum RC.

Table 13.4. Logic flow (bench `flow` in `.ci/run` on a clean clone of 4ae81de, 6 threads)

| Figure | Value | Limit |
|---|---|---|
| Detailed-route violations, `route_violations` | 0 | 0 |
| Worst setup slack at slow, `setup_slack_slow_ns` (ns) | +0.268 | 0 or more |
| Worst hold slack at slow, `hold_slack_slow_ns` (ns) | +0.153 | 0 or more |
| Worst setup slack at fast, `setup_slack_fast_ns` (ns) | +2.116 | 0 or more |
| Worst hold slack at fast, `hold_slack_fast_ns` (ns) | +0.031 | 0 or more |
| Derate applied early and late, `derate_pct` (%) | 5 | 5 or more |
| Cells besides fill, of them registers | 13,781, 2,284 | 15,000 (plan) |
| Area of those cells (um2), utilisation | 251,294, 57% | |
| Wall time and CPU time of the bench | 1,010 s, 2,909 s | 25 CPU minutes (plan) |

The run before it (clean clone of 500101a, the same logic and flow on 4 threads) gave the same
cells and slacks in 1,051 s and 2,523 CPU seconds, so the bench is back on 4 threads. Run alone
on 3 threads with other work on the machine, the same settings took 2,048 CPU seconds, most of it
in detailed routing, whose first three iterations re-route the whole block (failure 12.8). The
logic before its cuts (39,580 cells besides fill, 4,444 registers) took 8,518 CPU seconds
(failure 12.4), and failures 12.7 and 12.8 give what was cut and every floorplan and setting
tried. The flow is still over its 25 CPU minutes (pending `flow_cpu`).

The detailed router's count comes from its log's last iteration and is checked against the
entries of its report. The flow's `make lvs` fails as installed and was not run, and no DRC deck
beyond the router's own rules was run on the GDS. The database, DEF and GDS are not committed.

`doc/plots/flow_layout.png` shows the routed block of the CI run of Table 13.4 (commit 4ae81de), Metal2 to Metal5
and the top metals of the power grid, drawn from its GDS by `doc/plots/flow_layout.py`.

## 14 IBIS view

The byte's IBIS view is `ibis/abbot_pod.ibs`, one file holding the typical, slow and fast corners
as its typ, min and max columns. Its component `abbot_pod_byte` has the pins DQ0 to DQ7, DQSt
and DQSc (signals DQS_t and DQS_c) and the supplies VDDQ, VDD and VSS, with no lumped package,
because the package trace belongs to the channel model. DQ and DQS use the same cells, so every
signal pin selects between the same two models through [Model Selector]. The termination is
carried in the [POWER Clamp] table of a separate read model, which is the form that simulators
of DDR-style memory interfaces read, and the write model has the termination off.

Table 14.1 lists the two models.

| Model | Model_type | State | Tables |
|---|---|---|---|
| `dq_write_40` | I/O_open_drain | six pull-down units at the pull-down code, termination off | [Pulldown], [GND Clamp], [POWER Clamp], [Ramp], rising and falling waveforms into 50 ohm to VDDQ and to VDDQ/2 |
| `dq_read_odt60` | Input | four termination units on at the ODT code, driver off | [GND Clamp], [POWER Clamp], [Algorithmic Model] naming `abbot_pod_rx.ami` and `abbot_pod_rx_x86_64.so` |

The [Pulldown] table runs from -1.28 to 2.52 V and the clamp tables from -1.28 to 1.28 V, in
steps of 0.04 V, with [POWER Clamp] voltages counted from VDDQ. The waveforms start at the data
input's edge and run for 1.5 ns in 5 ps steps. [Temperature Range] is 25, 125 and -40 C and
[Voltage Range] 1.20, 1.14 and 1.26 V. C_comp holds the units, their wiring (80 fF from `tx_dq`
and `rx_dq`) and the 200 fF of pad and ESD capacitance that the channel model carries, and its
min and max are the smallest and largest of the three corners, as IBIS asks. The preamp's input
gate is left out of C_comp. Vinl and Vinh are the nominal Vref of 0.70 VDDQ less and plus the
15 mV residual offset that the specification allows after trim.

### 14.1 How the file is made

The bench `ibis` (`benches/ibis.py`, bench `ibis` of `signoff/dqbyte.toml`) runs at every corner
on the schematic cells `tx_predrv`, `tx_pd_unit` and `odt_unit`, one ngspice thread a deck and two
decks at once. It takes these steps:

1. The logic's training in Icarus (`benches/logic_train.py`) on the committed model parameter file
   of the corner, `model/parameters/{typical,slow,fast}.json`, gives the pull-down and ODT codes.
   The lane runs the same training on a model that it measures afresh, and both give the codes of
   Table 1 at all three corners.
2. The deck `benches/ibis_iv.sp` holds three copies of the pad's cells, with the driver on, with
   everything off and with the termination on. Each copy has its own VSS and VDDQ sense source,
   so one pad sweep splits the pad current by rail. [Pulldown] is the VSS current with the driver
   on less that with it off, [GND Clamp] the VSS current and [POWER Clamp] the VDDQ current of
   each model's state. A sweep is refused when the pad source's current does not return through
   the sense sources within 1e-4 of the largest current. C_comp is taken from an `.ac` run at
   800 MHz with the pad at 0.84 V.
3. The deck `benches/ibis_edges.sp` runs twice, into 50 ohm to VDDQ and to VDDQ/2. The
   predriver is driven from 400 ohm with 40 ps edges and drives the six pull-down units, with
   the four termination units off and the pad loaded as for C_comp. [Ramp] is the 20 to 80%
   edge into 50 ohm to VDDQ.
4. The tables are compared with the corner's column of the committed file. The figure
   `table_error_pct` is the largest difference over the nine tables, in percent of each
   committed table's span, and the project row `ibis_table_error` holds it at 2% or less.
   `corners` counts the columns whose every table holds numbers from a corner of this bench
   that the file's [Notes] name, and which differ from the typ column. `vt_iv_low_error_mv`
   is the largest distance between the end of a falling waveform and the low level that the
   write model's I-V tables give into the same fixture.
5. At typical the bench copies the file and `ibis/abbot_pod_rx.ami` into its run folder, builds
   the receiver library there with `model.ami.build` and prints `load_errors`, the count of
   errors and warnings that pyibis-ami 10.0.0 (pinned in `requirements.txt`) logs when it loads
   the .ibs, together with those of `model.ami.load_errors` for the .ami and its library.

`make ibis` runs the bench at the three corners and writes the file with `ibis/generate.py`, which
reads it back and compares every column before it finishes. The extraction and comparison are in
`ibis/tables.py` and `ibis/ibs.py`, with their tests in `tests/test_ibis.py`. Those tests include
a deck of plain resistors (`tests/cases/ibis_known.sp`) that gives a 40 ohm pull-down, a 60 ohm
termination and 1 pF through the same arithmetic, and a load of a written file in pyibis-ami with
a stand-in for the library's load check, which gives no error or warning.

The resistors of the kit warn in the sweeps that they are past their rated voltage at the ends
of the range. IBIS asks for the range, and those points only set how a simulator extrapolates.
The channels behind every figure of this datasheet are the project's own models, and the view
claims no compliance with a standard.

### 14.2 Results

Table 14.2 gives the figures of the bench on this tree, one `signoff sim signoff/dqbyte.toml ibis`
run a corner on the schematic cells. The file had been written by `ibis/generate.py` from earlier
runs of the same decks at the same codes, which are the steps of `make ibis`.

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Pull-down and ODT codes from the logic | 24, 24 | 15, 15 | 7, 6 | |
| Pull-down at a 0.6 V pad, from [Pulldown] (ohm) | 39.93 | 39.37 | 39.90 | |
| Termination at a 0.84 V pad, from [POWER Clamp] (ohm) | 60.33 | 59.73 | 60.33 | |
| C_comp of the write and read models (fF) | 745, 606 | 741, 600 | 738, 621 | |
| 20 to 80% rise and fall into 50 ohm to VDDQ (ps) | 98.9, 140.0 | 79.1, 92.1 | 70.9, 61.6 | |
| Largest table error against the file (%) | 0.00016 | 0.00015 | 0.00014 | 2 or less (project row) |
| Falling waveforms' end against the I-V tables' low level (mV) | 0.045 | 0.003 | 0.0004 | |
| Columns from the transistor benches, counted in the file | 3 | 3 | 3 | 3 (row at typical) |
| Errors and warnings loading the .ibs, .ami and library | | not measured | | 0 (row at typical) |
| CPU seconds of the bench | 52 | 54 | 56 | |

The typical CPU figure is the time of the `signoff sim` command, because the bench stops before
its own count. The machine was shared with other simulations, and other runs of the same decks
took 59 to 66 CPU seconds at slow and 52 to 66 at fast. The pull-down and termination figures agree with the bench `zq` of Table 1 to
0.01 ohm. With the receiver library in the tree, the bench at typical (`signoff sim signoff/dqbyte.toml ibis
--corner typical`, schematic cells, 54 CPU seconds) loaded the .ibs, the .ami and the library built
with g++ with no error or warning (`load_errors` 0) and counted 3 columns from the transistor
benches, so the rows `ibis_load_errors`, `ibis_corners` and `ibis_table_error` were met there. The
file was then regenerated by `make ibis` after the predriver change of section 10.1, so its edge
tables are of the present predriver.

## 15 AMI receiver model

The DQ receiver ships as an IBIS-AMI model, a parameter file and a library built with g++. It
stands for the preamp from the pad to the slicer input and uses the lane model's preamp of
section 8.2 at each corner, the DC transfer f of the pad less Vref followed by two equal poles
that together give the measured -3 dB bandwidth. The channels that it has been run with are the
project's own models (section 8), and no compliance with a standard is claimed. The files are
listed in Table 15.1.

Table 15.1. Files of the AMI receiver model

| File | Contents |
|---|---|
| `ibis/abbot_pod_rx.ami` | reserved parameters and the corner selection |
| `ami/abbot_pod_rx.cpp` | `AMI_Init`, `AMI_GetWave` and `AMI_Close` |
| `ami/abbot_pod_rx_corners.h` | preamp tables of the three corners, generated by `ami/generate.py` |
| `model/ami.py` | build with g++, load check in pyibis-ami, eye through the library |
| `tests/test_ami.py` | known-answer tests of the library, the load check and the eye |

### 15.1 Functions and parameters

`AMI_Init` applies the small-signal gain of f at zero input (the slicer threshold) and the two
poles to every column of the impulse matrix, the channel and up to two aggressors, and returns
the impulse response at the slicer input. `AMI_GetWave` takes the pad voltage less Vref (V) and
returns the slicer input (V) through the whole DC transfer and the two poles, which start settled
at the first sample. The transfer limits at -534 and +615 mV at typical, so a statistical
analysis from the impulse of `AMI_Init` alone does not see that compression. `AMI_GetWave`
returns no clock times (the first is -1), because the slicer is clocked by the strobe. A
parameter string without a known corner makes `AMI_Init` return 0 with a message that starts
with `abbot_pod_rx error:`.

The parameters are given in Table 15.2.

Table 15.2. Parameters of `ibis/abbot_pod_rx.ami`

| Parameter | Usage | Type | Value |
|---|---|---|---|
| `AMI_Version` | Info | String | 7.1 |
| `Init_Returns_Impulse` | Info | Boolean | True |
| `GetWave_Exists` | Info | Boolean | True |
| `Max_Init_Aggressors` | Info | Integer | 2 |
| `Ignore_Bits` | Info | Integer | 0 |
| `Preamp_Corner` | In | String, format Corner | typical (typ), slow (min), fast (max) |

The preamp values of the library at each corner are given in Table 15.3. They come from the
committed parameter files `model/parameters/{typical,slow,fast}.json` (section 8).

Table 15.3. Preamp of the AMI library (from the bench `model` parameter files, schematic)

| Figure | slow | typical | fast |
|---|---|---|---|
| Small-signal gain at the threshold (V/V) | 2.737 | 2.685 | 2.652 |
| Measured -3 dB bandwidth (GHz) | 2.09 | 2.22 | 2.40 |
| Each of the two poles (GHz) | 3.244 | 3.454 | 3.724 |
| Output limits of the DC transfer (mV) | -570, +696 | -534, +615 | -488, +564 |

### 15.2 Generation and build

`make ami` runs `ami/generate.py`, which writes `ami/abbot_pod_rx_corners.h` from the three
parameter files, then compiles `build/abbot_pod_rx_x86_64.so` with `g++ -O2 -fPIC -shared -std=c++17`
and runs the load check. The header is committed with its generator, and a test fails when it no
longer matches the parameter files, so `make ami` must follow `make model-parameters`. The lane
bench compiles the library again in its run folder (`ami/abbot_pod_rx_x86_64.so`).

The load check (`model.ami.load_errors`) parses the `.ami` file with pyibis-ami 10.0.0, checks
the root name, the two reserved Booleans and the corner selection, and loads the library with
`AMIModel` at each corner. `AMI_Init` must return the closed form of that corner's gain and
poles on a unit impulse and a known aggressor column within 1e-6 of the peak, and `AMI_GetWave`
must return the DC transfer on seven flat levels within 1 uV. pyibis-ami's `AMIModel` drops the
return value of `AMI_Init`, so `model.ami` reads the library's message instead (failure 14.2).

### 15.3 Eye through the library

The lane bench measures the eye through the library on the read burst's own 144 bits and its
two PRBS7 neighbours, at the ODT and pin-0 Vref codes that the logic found, in the same way as
the model's eye (section 4, step 7):

1. The model's pad response to one zero bit among ones, for the own line and each neighbour's
   crosstalk, is scaled to the trained ODT code. Each impulse response is the derivative of the
   step that the pulse sums to, so the DRAM's drive (1 while a zero bit is sent) convolved with it
   gives the pulse back.
2. The three impulse responses go to `AMI_Init` through pyibis-ami at the corner.
3. The pad less Vref is formed from the three patterns and the impulse responses, as a simulator
   forms the input of `AMI_GetWave`, and passes through `AMI_GetWave`.
4. The eye height and width are measured with `dqlane.measure`, as `model.compare.model_eye`
   measures the model's, and compared with the transistor eye at the slicer input.

The superposed pulses leave out the dependence of the DRAM's pull-down current on the line
voltage, which the model solves for the whole pattern, so the eye through the library is 9 to
10% lower than the model's (failure 14.1). Table 15.4 gives the figures.

Table 15.4. Eye through the AMI library against the transistor eye (bench `lane`, transistors,
schematic slicers, 144-bit read burst)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Transistor eye at the slicer input (mV, UI) | 711.5, 0.776 | 779.6, 0.784 | 785.9, 0.783 | |
| Model eye on the same bits (mV, UI) | 753.3, 0.740 | 765.5, 0.753 | 774.3, 0.762 | |
| AMI eye on the same bits (mV, UI) | 678.2, 0.733 | 690.1, 0.746 | 705.5, 0.753 | |
| AMI height error (%) | 4.7 | 11.5 | 10.2 | 20 or less |
| AMI width error (%) | 5.5 | 4.9 | 3.8 | 20 or less |

The typical column comes from one lane run on this branch (`signoff sim signoff/dqbyte.toml lane
--corner typical`, 0 errors in 144 read bits, 1,571 CPU seconds with other simulations on the
machine), which printed 690.147 mV, 0.74585 UI, 11.474% and 4.90066%. The slow and fast columns
were computed with `model.ami.comparison`, without ngspice, from the saved lane folders of the CI
run of commit 4d0a601 (bench `lane`, transistors, schematic slicers): their parameter files,
trained codes and transistor eyes. The same computation on that run's typical folder gives the
lane run's figures to the digits printed, because the lane at typical reproduced that run's
transistor eye exactly. The lane was not run at slow or fast on this branch.

The impulse of `AMI_Init` alone, superposed on the same bits with the small-signal gain, gives
720, 748 and 791 mV and 0.726, 0.742 and 0.751 UI at slow, typical and fast (the same saved
folders). Only `model.ami` has loaded the model. No commercial AMI simulator has been run with it.
