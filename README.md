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
                                                                                 (rx_preamp + dqs_conv, odt_unit x4 each)
```

Every box is one SPICE file under `spice/`. The leaf cells listed in `signoff/dqbyte.toml` are
`mux2`, `div2`, `dff`, `tx_predrv`, `tx_pd_unit`, `odt_unit`, `vref_ladder`, `rx_bias`,
`rx_preamp`, `rx_slicer`, `dqs_conv`, `dqs_dly_stage` and `dqs_gate`. The levels `ser8`,
`ser_dqs`, `rx_deser`, `dqs_delay`, `dqs_rx`, `tx_dq`, `tx_dqs`, `rx_dq`, `rx_dqs` and `lane`
are built from them and included by the decks.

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
| Words out of the deserialiser | 19 | 19 | 19 | |
| Read slip, predicted and found (bits) | 5 | 3 | 2 | 0 to 7 |
| Read eye height at the slicer input (mV) | 764 | 809 | 907 | 100 or more at slow, extracted slicers |
| Read eye width at the slicer input (UI) | 0.78 | 0.81 | 0.80 | 0.55 or more at slow, extracted slicers |
| Write eye at the DRAM pad, at 0.70 VDDQ | 274 mV, 0.61 UI | 334 mV, 0.74 UI | 365 mV, 0.83 UI | |
| Byte read energy (pJ/bit) | 5.97 | 6.62 | 7.32 | 15 (stretch, typical) |
| Stand-in codes: pull-down, ODT, Vref, strobe | 24, 24, 32, 46 | 14, 15, 32, 41 | 7, 6, 32, 46 | |
| Strobe delay, code 63 less code 0 (ps) | 2013 | 1248 | 775 | |
| Strobe samples ahead of bit 0 (bits) | 3 | 5 | 6 | 1 or more (project row) |
| Highest DQS pull-down gate drive in a read (mV) | 16 | 13 | 12 | 100 or less (project row) |
| CPU seconds a burst bit | 5.1 | 5.2 | 5.4 | |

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
240 ohm from a DC run of one unit of each kind, Vref code 32, slicer trims at signed 0, and the
strobe code and slip from the delay per code and the eye position at the slicer input in a short
read run. The bench prints these codes, and `signoff/pending` holds `codes_from_logic` until the
logic supplies them.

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

1. One of each termination unit at every trim code (DC), for the unit codes.
2. The strobe delay line at code 0, the single-bit codes and code 63 (transient).
3. The serialiser alone after reset, for the phase of the 200 MHz word clock.
4. The write burst (`benches/lane_write.sp`): 18 words into `ser8`, the write strobe from
   `ser_dqs`, both drivers, the read side's terminations held off on the pads, the channel with
   two PRBS neighbours, and the bench DRAM with 60 ohm to VDDQ. The DRAM samples DQ at every
   crossing of the received strobe against 0.70 VDDQ.
5. A 16-bit read probe and the 144-bit read burst (`benches/lane_read.sp`) through the whole
   lane, with the 800 MHz phases running and the write enable low. The bench DRAM drives 40 ohm
   pull-downs with 80 ps edges, a static preamble of one tCK, eight toggling strobe edges before
   bit 0, and a postamble of 0.5 tCK, after which the strobe stops.

Both bursts are compared with the bits sent from bit 0. The DRAM's first latched bit must be bit 0
of the write burst. In the read burst the surplus strobe samples from the preamble and the slip of
the strobe code are taken up by an offset of 0 to 8 samples, so a bit that was never sampled counts
as an error or is missing from `read_bits`. The write and read bursts run side by
side, and so do the strobe sweep and the read probe. At typical the lane took 1,496 CPU seconds
for its 288 burst bits, with the search and probe runs, which is 5.2 CPU seconds a bit. The plan
assumed one CPU second a bit. About 1,800 PSP transistors are evaluated at every time point of the
read deck, at about 27 ms an iteration. The whole of CI, with the lane at three corners side by
side, took 18 minutes on 8 cores.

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
`signoff sim benches/strobe.toml strobe --corner slow`. They are not part of CI, and the
arithmetic inside their decks has no known-answer tests yet, so their figures are design
estimates until each bench enters `signoff/dqbyte.toml` with its tests.

## 6 What is not built yet

The ZQ comparator and calibration, the logic, the statistical model, the strobe, offset and ZQ
benches, the drawn slicer, the OpenROAD flow, the IBIS-AMI views and the datasheet are not built
yet. Each stands in `signoff/pending` with its reason, and CI prints that list.

## 7 Crossed corners

The three locked corners pair the slow process with heat and the fast process with cold. The
specification's ranges also allow the crossings below, which the locked corners do not reach.
The shortest design bench of each block was run once at each of them, outside CI, through
`benches/crossed.toml`, which includes the locked limits and adds these corners.

Table 3. Crossed corners (`benches/crossed.toml`)

| Corner | Process | VDD, VDDQ | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | -40 C | wcs |
| `fast_hot_low` | ff | 1.14 V | 125 C | bcs |
| `sf` | sf | 1.20 V | 25 C | typical |
| `fs` | fs | 1.20 V | 25 C | typical |
| `typical_wcs` | tt | 1.20 V | 25 C | wcs |
| `typical_bcs` | tt | 1.20 V | 25 C | bcs |

A bench runs there with, for example,
`signoff sim benches/crossed.toml deser_burst --corner slow_cold,fast_hot_low -j 2`. Table 4
gives one figure or a pair for each block and corner, with the block's design target. All are
schematic runs of the benches named. A figure in bold misses its target, or for the Vref ripple
more than doubles its typical value.

Table 4. Shortest bench of each block at the crossed corners (schematic)

| Block | Bench | Figure | slow_cold | fast_hot_low | sf | fs | typical_wcs | typical_bcs | Target |
|---|---|---|---|---|---|---|---|---|---|
| `mux2` | `mux2_edges` | bit errors of 16; rise less fall time (ps) | 0; 4.6 | 0; 0.1 | 0; 2.4 | 0; 1.7 | 0; 2.3 | 0; 2.3 | 0; 20 or less |
| `div2` | `div2_toggle` | output period from a 1.6 GHz clock (ps) | 1250 | 1250 | 1250 | 1250 | 1250 | 1250 | 1250 |
| `dff` | `dff_timing` | setup plus clock-to-q (ps) | **225** | 140 | 153 | 152 | 153 | 153 | 150 or less at slow (153 at typical) |
| `tx_pd_unit` | `driver_pd_ohm` | code nearest 240 ohm; largest step (%) | 20; 1.91 | 11; 1.91 | 14; 1.92 | 14; 1.92 | 19; 1.91 | 9; 1.93 | 2 or less |
| `odt_unit` | `driver_odt_ohm` | code nearest 240 ohm; 0.84 V against VDDQ/2 (%) | 21; 0.63 | 9; 0.41 | 14; 0.30 | 16; 0.46 | 20; 0.31 | 9; 0.45 | 2 or less |
| `tx_predrv` | `driver_edge` | pad fall; rise, 20-80% (ps) | **121**; 89 | 81; 86 | 81; 84 | 96; 80 | 89; 82 | 89; 81 | 60 to 120 |
| `vref_ladder` | `rx_vref` | span (% of VDDQ); ripple at code 63 (mV) | 50.1-90.0; 6.3 | 50.0-90.0; **19.6** | 50.0-90.0; 8.4 | 50.0-90.0; 9.3 | 50.2-90.0; 7.7 | 49.8-90.0; 10.3 | 50-90; 8.8 at typical |
| `rx_bias` | `rx_bias_start` | start-up (ns) | 75 | 92 | 70 | 70 | 72 | 67 | 100 or less |
| `rx_preamp` | `preamp_cm` | least DC gain, 0.60 to 1.08 V common mode | 2.64 | **0.89** | 2.76 | 2.89 | 2.89 | 2.76 | 2 or more |
| `rx_slicer` | `rx_slicer_resolve` | 5 mV resolved; clock-to-q (ps) | **398**; 653 | 237; 395 | 254; 431 | 261; 446 | 255; 436 | 255; 436 | 300 or less at slow (350 at slow) |
| `dqs_conv` | `conv` | duty error (ps) | **15.5** | 1.5 | 10.7 | 3.7 | 7.3 | 7.3 | under 15 |
| `dqs_dly_stage` | `strobe` | range (ps); largest step (ps); duty error at the slicers (ps) | 1951; 31.6; 13.1 | 996; 16.1; 8.7 | 1248; 20.2; 1.5 | 1274; 20.8; 9.4 | 1402; 22.7; 7.5 | 1117; 18.1; 6.2 | 625 or more at fast; 40 or less at slow; 15 or less |
| `dqs_gate` | `gate` | strobe pulses passed of 4; narrowest pulse (ps) | 4; 611 | 4; 603 | 4; 611 | 4; 611 | 4; 613 | 4; 610 | 4; no runt |
| `rx_deser` | `deser_burst` | words of 19; bit errors | 19; 0 | **37; 424** | 19; 0 | 19; 0 | 19; 0 | 19; 0 | 19; 0 |

The strobe delay line is monotonic at every corner run. The mux2's delays from the clock to
rising and to falling data differ by 26.9 ps at slow_cold (15.8 ps at slow), while its rise and
fall times, which its target names, match within 4.6 ps.

The sf and fs rows are at 1.20 V and 25 C. Those two processes were also run at 1.14 V, at
-40 C for `mux2_edges`, `dff_timing`, `rx_slicer_resolve`, `conv` and `strobe`, and at 125 C for
`mux2_edges`, `conv` and `deser_burst`. Their figures lie within those of slow and slow_cold.
The converter's own duty error is 15.0 ps at sf and -40 C, while the strobe bench gives 3.0 ps
at the slicer clocks there. The deserialiser gives 19 words and no error at sf and fs at 125 C,
but fails as at fast_hot_low on the fast corner at 125 C with 1.20 V and 1.26 V.

At the crossings, the deserialiser fails outright at fast_hot_low, because its word counter's
first divider races through while both of its delayed clocks are low. The preamp loses its gain at
a 1.08 V input common mode at fast_hot_low, and the Vref ripple there is 2.7 LSB for the same
reason. A smaller preamp tail mends the gain but raises the strobe converter's duty error at
slow_cold to 37.9 ps, so it was withdrawn. The flip-flop and the slicer, which already miss their
targets at slow, miss them by more at slow_cold, where the slicer's clock-to-q for a 5 mV input
exceeds the 625 ps before the even capture. The converter misses its own target at slow_cold by
0.5 ps, and the pad fall time exceeds 120 ps by 1 ps there. Each failure is in section 5 of
`doc/failures.rst`, and each that is open stands in `signoff/pending` under a key starting with
`crossed_`. The driver edge bench itself was mended: it now searches its own trim code at the
corner, where it had taken the slow corner's code at every corner at 1.14 V.

The crossing runs, with each bench's locked corners run beside them, the sf, fs and fast runs
at other supplies and temperatures and the withdrawn preamp attempt, took about 15,000 CPU
seconds. At one corner a bench costs under 3 CPU seconds (`mux2_edges`, `driver_pd_ohm`,
`rx_preamp_ac`, `preamp_cm`), 3 to 6 (`rx_bias_start`, `conv`, `driver_odt_ohm`), 14 to 22
(`rx_slicer_resolve`, `div2_toggle`, `driver_edge`), 40 (`gate`), 57 (`dff_timing`), 240
(`rx_vref`), 340 (`strobe`) or 360 (`deser_burst`).
