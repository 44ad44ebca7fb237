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

The ZQ comparator and calibration, the logic, the strobe, offset and ZQ benches, the drawn
slicer, the OpenROAD flow, the IBIS-AMI views and the datasheet are not built yet. Each stands
in `signoff/pending` with its reason, and CI prints that list.

## 7 Lane model

The lane model (`model/`, Python and NumPy) stands for the byte's eight DQ pins and its strobe
wherever training, wake and long runs need them. It is built at each corner from block runs
through the corner's models and the schematic cells, by the bench `model`
(`benches/model_bench.py`), which then runs the logic's training and one wake on it.
`make model-parameters` regenerates `model/parameters/{typical,slow,fast}.json` with the same
bench; the logic bench reads those files.

### 7.1 Block runs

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
| `slicer_trim` | slicer threshold at 13 signed codes, one tracking loop each | slicer decisions |
| `startup` | bias, receiver and Vref after the enable and a full-scale Vref code step | start-up |
| `dq_check` | transistor pad and slicer input for one zero bit on each line | check of the model |

### 7.2 Equations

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
are the sums of their bits' steps, and the slicer codes between the measured ones follow each
side's single-bit steps mapped through the values at codes 7 and 15. Pins 1 to 7 carry fixed
skews (4 ps rms) and slicer offsets (3 mV rms at the slicer input), a design assumption.

The statistical eye enumerates bits -2 to 2 of each sampling phase through the preamp, and takes
the 160 earlier bits and both neighbours as a distribution of pad ISI, convolved from their
cursors. Gaussian noise with the preamp's output noise from `.noise` and 5 ps rms of random
jitter (an assumption, not a measurement) are added, and BER = (P(y < 0 | 1) + P(y > 0 | 0)) / 2.

### 7.3 Figures

The figures below come from the bench `model` at each corner (schematic cells). The eye is the
statistical eye at the slicer input at a BER of 1e-12. Its BER at the eye centre is below 1e-300,
the floor of the arithmetic. These are estimates from the model, with the noise and jitter
stated, and prove no error rate.

Table 3. Lane model figures (bench `model`, schematic)

| Figure | slow | typical | fast | Limit |
|---|---|---|---|---|
| Eye height at 1e-12, slicer input (mV) | 482 | 551 | 622 | |
| Eye width at 1e-12, slicer input (UI) | 0.60 | 0.58 | 0.56 | |
| Noise at the slicer input, from `.noise` (mV rms) | 1.04 | 0.93 | 0.84 | |
| Random jitter assumed (ps rms) | 5 | 5 | 5 | |
| Model pad against the check run, largest error (mV) | 11.4 | 11.3 | 11.4 | |
| Start-up, slowest of bias, receiver and Vref (ns) | 150 | 105 | 74 | |
| Wake, start-up and the RTL's worst wake of nine reads (ns) | 1830 | 1820 | 1790 | 2000 or less |
| Codes found by the logic: pull-down, ODT, strobe, gate | 24, 24, 24, 9 | 15, 15, 39, 9 | 7, 6, 43, 9 | |
| s0, data crossing to sampling at code 0 (ps) | 1983 | 1368 | 977 | |
| Strobe drift to the other temperature end at the trained code (ps) | -137 (to -40 C) | +100 (to 125 C) | +155 (to 125 C) | |
| Sampling margin early, late at the trained code (ps) | 220, 256 | 225, 232 | 237, 250 | |
| Margin left after the drift (ps) | 83 | 132 | 96 | 0 or more (project row) |
| CPU seconds of the bench, training included | 103 | 105 | 101 | 180 |

The model's slicer-input eye replayed on the lane's own 144-bit read pattern and its two
neighbours, at the lane's stand-in ODT codes and Vref code 32, is 787 mV and 0.77 UI at slow,
863 mV and 0.78 UI at typical and 913 mV and 0.79 UI at fast (`model.compare.model_eye` on the
committed parameter files). Table 1 gives 764, 809 and 907 mV and 0.78, 0.81 and 0.80 UI for
the transistor lane, so the model is within 7% on height and 4% on width. The lane bench does
not compare them itself yet, so the rows `model_height` and `model_width` stay pending. The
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
of 1 C per ms (about 230 ms at typical).
