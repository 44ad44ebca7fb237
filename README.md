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
and a 6-bit delay line. Because the strobe and the data pass through the same amplifier, their
delay tracks over process, voltage and temperature, and both see the same 0.84 V input common
mode.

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
```

Every box is one SPICE file under `spice/`. The leaf cells listed in `signoff/dqbyte.toml` are
`mux2`, `div2`, `dff`, `tx_predrv`, `tx_pd_unit`, `odt_unit`, `vref_ladder`, `rx_bias`,
`rx_preamp`, `rx_slicer`, `dqs_conv`, `dqs_dly_stage`, `dqs_gate` and `sel4`. The levels `ser8`,
`ser_dqs`, `rx_deser`, `dqs_delay`, `dqs_rx`, `gate_ctl`, `tx_dq`, `tx_dqs`, `rx_dq`, `rx_dqs` and
`lane` are built from them and included by the decks.

## 2 Results

The figures below come from the lane bench (`benches/lane.py`, run by `make lane`), with every
block of the data path as schematic transistors and estimated wire loads, through the project's
channel model. Each burst is 144 bits of PRBS7.

Table 1. Lane figures (bench `lane`, transistors, schematic, 144-bit bursts)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Write burst errors at the DRAM pad | 0 | 0 | 0 | 0 |
| Write bits compared, from bit 0 | 144 | 144 | 144 | 127 or more |
| Read burst errors at the deserialiser output | 0 | 0 | 0 | 0 |
| Read bits compared, from bit 0 | 144 | 144 | 144 | 127 or more |
| Words out of the deserialiser | 19 | 19 | 19 | exactly 19 (project row) |
| Strobe edges at the deserialiser, in the burst and outside it | 152, 0 | 152, 0 | 152, 0 | 0 outside (project row) |
| Read slip, predicted and found (bits) | 5 | 3 | 2 | 0 to 7 |
| Read eye height at the slicer input (mV) | 763 | 810 | 901 | 100 or more at slow, extracted slicers |
| Read eye width at the slicer input (UI) | 0.78 | 0.81 | 0.80 | 0.55 or more at slow, extracted slicers |
| Write eye at the DRAM pad, at 0.70 VDDQ | 274 mV, 0.61 UI | 334 mV, 0.74 UI | 365 mV, 0.83 UI | |
| Byte read energy (pJ/bit) | 5.98 | 6.63 | 7.33 | 15 (stretch, typical) |
| Stand-in codes: pull-down, ODT, Vref, strobe, gate | 24, 24, 32, 46, 9 | 14, 15, 32, 41, 8 | 7, 6, 32, 46, 8 | |
| Strobe delay, code 63 less code 0 (ps) | 2014 | 1246 | 774 | |
| Gate opening after the start of the static preamble (ps) | 657 | 485 | 570 | 0 to 1250 |
| Gate closing after the last rising strobe edge (ps) | 733 | 549 | 630 | 0 to 1250 |
| Strobe samples ahead of bit 0 (bits) | 3 | 5 | 6 | 1 or more (project row) |
| Highest DQS pull-down gate drive in a read (mV) | 16 | 13 | 12 | 100 or less (project row) |
| CPU seconds a burst bit | 4.3 | 4.8 | 3.9 | |

The corners are slow (ss, 1.14 V, 125 C, worst-case resistors and capacitors), typical (tt, 1.20 V,
25 C) and fast (ff, 1.26 V, -40 C, best-case). Each burst proves no error rate, only that 144
bits passed. The eye rows of the specification ask for extracted slicers; these figures are from
schematic slicers, and the drawn slicer is not built yet.

Table 2. Channel figures (`channel/build_channel.py`, scikit-rf model of a 100 mm trace)

| Figure | Value |
|---|---|
| Insertion loss of the trace at 800 MHz | 6.00 dB |
| Far-end crosstalk from each neighbour at 800 MHz | -26.0 dB |
| Phase delay at 800 MHz | 774 ps |
| Pad and ESD capacitance at each end | 200 fF |

The channel loss plot is `doc/plots/channel_loss.png`; the eyes of the typical run are
`doc/plots/write_eye.png` and `doc/plots/read_eye.png`.

The codes in the lane are stand-in codes. Until the training logic finds them on the model, the
lane bench searches them itself on transistor measurements at the corner: the unit trims nearest
240 ohm from a DC run of one unit of each kind, Vref code 32, slicer trims at signed 0, the strobe
code and slip from the delay of the strobe line and the eye position at the slicer input in a short
read run, and the gate code from the strobe's measured path and the gate timing cell's opening at
code 0, placed mid-way through the static preamble. The bench prints these codes, and
`signoff/pending` holds `codes_from_logic` until the logic supplies them.

## 3 Set-up

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages
pinned in `requirements.txt` (numpy, scipy, matplotlib, scikit-rf 2.2.0, pytest), and the
machine's `signoff` command. `signoff` is the project's sign-off. Only `SIGNOFF PASS` on the last
line of `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending
list `signoff/pending`.

```
make lane        # the transistor lane at typical, prints its figures
make test        # what CI runs: pytest, then signoff run on every configuration in signoff/
```

`make lane CORNER=slow` runs another corner. `make channel` regenerates `channel/channel.sp`, and
`make plots` redraws the eye plots from the last typical lane run.

## 4 The lane bench

The lane bench runs as a command bench of `signoff/dqbyte.toml` at every corner. It reads the
corner's model header and the listed cells from signoff and runs these decks in its own run
folder, one ngspice thread each:

1. The serialiser alone after reset, for the phase of the 200 MHz word clock.
2. One of each termination unit at every trim code (DC), for the unit codes.
3. The strobe delay line at codes 0 and 63 (transient). The codes between are interpolated,
   because the line adds one equal unit a code.
4. The gate timing cell alone at code 0, for its opening instant.
5. A 16-bit read probe at strobe code 0 (`benches/lane_read.sp`), for the strobe's path to the
   gate and the eye position at the slicer input.
6. The write burst (`benches/lane_write.sp`): 18 words into `ser8`, the write strobe from
   `ser_dqs`, both drivers, the read side's terminations held off on the pads, the channel with
   two PRBS neighbours, and the bench DRAM with 60 ohm to VDDQ. The DRAM samples DQ at every
   crossing of the received strobe against 0.70 VDDQ.
7. The 144-bit read burst (`benches/lane_read.sp`) through the whole read lane, with the 800 MHz
   phases running and the write enable low. The bench DRAM drives 40 ohm pull-downs with 80 ps
   edges, a static preamble of one tCK, eight toggling strobe edges before bit 0, and a postamble
   of 0.5 tCK, after which the strobe stops.

The read gate is timed by the transistor cell `gate_ctl`. The bench drives the logic's gate enable
as a source through 100 ohm with 100 ps edges, launched 300 ps after a word-clock edge and held
for 19 word-clock periods, and the DRAM sends bit 0 10.75 ns after that edge. The cell captures
the enable on ck90, shifts it by 0 to 3 cycles of ck0 and retimes it on one of the four phases,
so gate code g = 4 shift + phase moves the opening in steps of 312.5 ps. With the opening in the
static preamble and 19 periods of enable, the closing falls between the last rising strobe edge and
the end of the postamble. The same cell restarts the deserialiser's word count for one cycle from
the opening, so 152 strobe edges give 19 words, the first holding eight preamble samples. The read
deck leaves out the DQ serialiser, whose output is static during reads, and holds the
predriver's input at its idle level through 100 ohm.

The design bench `gate_timing` (`benches/gate.toml`, outside CI) runs sixteen copies of the cell,
one at each gate code, from the word clock of `ser8` and a transistor launch flop on it. Its
figures are in Table 3. The capture slack is taken at the ck90 edge against the enable's crossing
at the cell's input, before the flip-flop's own setup and hold. The opening is counted from the
ck0 edge that made the launching word-clock edge, and the closing tracks the opening to within
the given error over two word-clock periods of enable. The restart is the low pulse on the
deserialiser's counter reset.

Table 3. Gate timing cell (bench `gate_timing`, schematic, 16 codes in one run)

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

Adding the steps of Table 3 to the lane's openings of Table 1 puts codes 7 to 10 in the static
preamble at each of the three corners. Lower codes open while the strobe still floats, and higher
codes inside the toggling preamble. This is derived, because the lane runs one code a corner.

Both bursts are compared with the bits sent from bit 0. The DRAM's first latched bit must be bit 0
of the write burst. In the read burst the preamble samples and the slip of the strobe code are
taken up by an offset of 0 to 8 samples, so a bit that was never sampled counts as an error or is
missing from `read_bits`. The row `read_words` holds the words per burst at exactly 19, and
`read_false_edges` counts the edges at the deserialiser's clock outside the burst's run of 152
(`dqlane.measure.strobe_burst_edges`). The write and read bursts run side by side, and so do
the strobe line and the probe. At typical the lane took 1,372 CPU seconds for its 288 burst bits,
with the search and probe runs, which is 4.8 CPU seconds a bit (1,228 seconds and 4.3 a bit at
slow, 1,111 seconds and 3.9 a bit at fast). Of the typical figure, the read burst took 869
seconds, the write burst 237 and the probe 217. The bench as it was before the gate timing cell
took 1,665 CPU seconds at typical on this machine under a heavier load, and the read burst of
two slow runs of the same design took 555 and 700 seconds, so CPU figures here are good to about
25%. The read burst evaluates
about 1,900 devices at every time point.

The codes come from one function, `lane_codes()` in `benches/lane.py`, which returns the pull-down,
ODT, Vref, signed slicer trim, strobe, gate and slip codes. Until the training logic finds them on
the model, it runs the stand-in search of section 2. When the logic's codes replace that search,
the unit, strobe line, gate cell and probe runs go with it, about 260 CPU seconds at typical.

The read energy is the byte's, (8 E_DQ + E_DQS) / (8 N), from the supplies of the DQ read path
(ODT, Vref ladder, preamp, slicers, deserialiser) and of the strobe path (its terminations,
receiver, gate and delay line) over the 144 bits of the burst.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: leaf cells and levels |
| `benches/` | the lane bench and its decks, and design benches of each block (`benches/*.toml`) |
| `channel/` | the scikit-rf channel model and the generated `channel.sp` |
| `dqlane/` | measurements: waveform reader, PRBS, eye, bit comparison, energy, DRAM capture |
| `tests/` | pytest tests; inputs written here are in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design failures, plots |

The design benches of the blocks run while designing, for example
`signoff sim benches/strobe.toml strobe --corner slow`. The gate timing bench also has the crossed
corners `slow_cold` and `fast_hot_low`. They are not part of CI, and the
arithmetic inside their decks has no known-answer tests yet, so their figures are design
estimates until each bench enters `signoff/dqbyte.toml` with its tests.

## 6 What is not built yet

The ZQ comparator and calibration, the logic, the statistical model, the strobe, offset and ZQ
benches, the drawn slicer, the OpenROAD flow, the IBIS-AMI views and the datasheet are not built
yet. Each stands in `signoff/pending` with its reason, and CI prints that list.
