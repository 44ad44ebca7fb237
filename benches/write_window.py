#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_window.py : launch window of the write words and enable
# ----------------------------------------------------------------------------

import sys

import numpy as np

from model.blocks import RESET_RELEASE, WCLK_LOAD, reset_source, steps, wclk_edges
from model.decks import BenchError, Corner, pwl
from spicebench import dram, measure, ngspice, waves

CELLS = ["mux2", "div2", "dff", "tx_predrv", "tx_pd_unit"]

UI = 625e-12
WORD = 8 * UI
SOURCE_EDGE = 100e-12
REFERENCE = 1.0e-9                      # data launch of the reference words, inside the window
DELAYS = np.round(np.arange(-0.6e-9, 5.01e-9, 0.2e-9), 13)
ENABLE_LEAD = 1                         # write_valid leads its first data word by one word
PATTERN = 0x5A                          # every bit flips from word to word
LEAD_SLOTS = 2
TAIL_SLOTS = 3
SER8_LATENCY = 6.4 * UI                 # launching word-clock edge to d0 at the pad
EDGE_GAP = 1.5 * UI                     # strobe edges further apart start a new burst


class WindowError(ValueError):
    """Waveforms or sweeps from which no window can be read."""


# ============================================================================
# Schedule
# ============================================================================

def schedule(count):
    """Word-clock slots of the sweep: data word, data launch and enable of each slot.

    Test point m takes slots 2m and 2m + 1 after the leading idle slots. Slot 2m carries a
    reference word launched at REFERENCE, slot 2m + 1 a word launched at
    DELAYS[m], so only that launch can move either word's bits. The enable
    is high for the one word that frames slot 2m, launched at DELAYS[m] on
    both edges, ENABLE_LEAD words ahead of it.
    """
    slots = LEAD_SLOTS + 2 * count + TAIL_SLOTS
    words = [0xFF] * slots
    launch = [REFERENCE] * slots
    enable = [(0, REFERENCE)] * slots
    for point in range(count):
        first = LEAD_SLOTS + 2 * point
        words[first] = PATTERN
        words[first + 1] = PATTERN ^ 0xFF
        launch[first + 1] = float(DELAYS[point])
        enable[first - ENABLE_LEAD] = (1, float(DELAYS[point]))
        enable[first - ENABLE_LEAD + 1] = (0, float(DELAYS[point]))
    return words, launch, enable


def stimulus(vdd, edges, words, launch, enable):
    """Reset, word data and enable sources, each change centred on its launch instant."""
    lines = reset_source(vdd) + [f"cwclk wclk 0 {WCLK_LOAD}"]
    for bit in range(8):
        changes = [(edges[slot] + launch[slot] - SOURCE_EDGE / 2, vdd * ((word >> bit) & 1))
                   for slot, word in enumerate(words)]
        lines += [f"vds{bit} ds{bit} 0 {pwl(steps(changes, vdd, SOURCE_EDGE))}",
                  f"rds{bit} ds{bit} d{bit} 100"]
    changes = [(edges[slot] + at - SOURCE_EDGE / 2, vdd * level)
               for slot, (level, at) in enumerate(enable)]
    lines += [f"vwens wens 0 {pwl(steps(changes, 0.0, SOURCE_EDGE))}", "rwens wens wen 100"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Measures
# ============================================================================

def stream_bits(words):
    """Bits of the words in the order ser8 sends them, d0 of each word first."""
    return np.array([(word >> bit) & 1 for word in words for bit in range(8)], dtype=np.uint8)


def slot_errors(sent, received):
    """Wrong bits in each word of eight."""
    sent = np.asarray(sent, dtype=np.uint8)
    received = np.asarray(received, dtype=np.uint8)
    if sent.shape != received.shape or sent.ndim != 1 or sent.size % 8:
        raise WindowError("sent and received bits must be equal whole words")
    return np.count_nonzero((sent != received).reshape(-1, 8), axis=1)


def strobe_bursts(edges, count):
    """Strobe edges split into bursts wherever two edges lie more than EDGE_GAP apart.

    A sweep whose launch grows from point to point moves a burst away from its
    neighbours, never into them, so the k-th run of edges is burst k.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise WindowError("no strobe edge to split into bursts")
    if np.any(np.diff(edges) <= 0):
        raise WindowError("strobe edges must rise strictly")
    runs = np.split(edges, np.nonzero(np.diff(edges) > EDGE_GAP)[0] + 1)
    if len(runs) != count:
        raise WindowError(f"{len(runs)} strobe bursts for {count} enables")
    return runs


def first_bits(runs, expected, ui):
    """Bit of its framed word on which each burst's first edge falls, and its edge count."""
    offsets = [dram.first_edge_bit(run, start, ui) for run, start in zip(runs, expected,
                                                                          strict=True)]
    return np.array(offsets), np.array([run.size for run in runs])


def window(delays, good):
    """Earliest and latest launch of the longest run of good points, the earlier on a tie.

    Returns (earliest, latest, at_start, at_end); the flags tell that the run
    reaches the end of the sweep, so the true edge lies beyond it.
    """
    delays = np.asarray(delays, dtype=float)
    good = np.asarray(good, dtype=bool)
    if delays.ndim != 1 or delays.shape != good.shape or delays.size < 2:
        raise WindowError("delays and verdicts must be equal one-dimensional arrays")
    if np.any(np.diff(delays) <= 0):
        raise WindowError("the sweep's delays must rise strictly")
    if not good.any():
        raise WindowError("no launch of the sweep passes")
    best, length = measure.longest_run(good)
    last = best + length - 1
    return float(delays[best]), float(delays[last]), best == 0, last == delays.size - 1


# ============================================================================
# Main
# ============================================================================

def main():
    corner = Corner(cells=CELLS)
    print(f"write window at {corner.name}: ser8 and ser_dqs with word data and enable launched "
          f"{DELAYS[0] * 1e9:g} to {DELAYS[-1] * 1e9:g} ns after the word-clock edge")

    # word-clock edges from the serialiser alone, the first 2 ns after reset
    edges = wclk_edges(corner)
    period = float(np.median(np.diff(edges)))
    if abs(period - WORD) > 20e-12:
        raise BenchError(f"word clock period {period * 1e12:.1f} ps, not 5000 ps")
    start = float(edges[edges > RESET_RELEASE + 2e-9][0])
    words, launch, enable = schedule(DELAYS.size)
    slots = start + period * np.arange(len(words))
    tstop = np.ceil((slots[-1] + SER8_LATENCY + WORD + 3e-9) / 1e-10) * 1e-10

    (corner.folder / "window_stimulus.sp").write_text(
        stimulus(corner.vdd, slots, words, launch, enable))
    deck = corner.write_deck("write_window.sp", "write_window.sp",
                             {"TSTOP": f"{tstop * 1e9:g}n", "STIMULUS": "window_stimulus.sp",
                              "WAVES": "window.txt"})
    ngspice.run(deck, corner.folder, outputs=["window.txt"])
    names = ["v(dq)", "v(dqs_t)", "v(dqs_c)"]
    wave = waves.read_wrdata(corner.folder / "window.txt", names, t_stop=tstop)
    time = wave["time"]

    # data: every bit at its centre on the grid that fits the stream best
    threshold = 0.70 * corner.vddq
    sent = stream_bits(words)
    first_bit = slots[0] + SER8_LATENCY
    t_first = measure.find_t_first(time, wave["v(dq)"], sent, UI, threshold,
                                   (first_bit - 2e-9, first_bit + 2e-9))
    received = measure.sample_at(time, wave["v(dq)"], t_first + (np.arange(sent.size) + 0.5) * UI,
                                 threshold)
    errors = slot_errors(sent, received)
    pairs = errors[LEAD_SLOTS:LEAD_SLOTS + 2 * DELAYS.size].reshape(-1, 2)
    data_good = pairs.sum(axis=1) == 0

    # enable: the first strobe edge of each burst on bit 0 of the word it frames
    strobe = wave["v(dqs_t)"] - wave["v(dqs_c)"]
    runs = strobe_bursts(dram.strobe_edges(time, strobe, 0.1), DELAYS.size)
    expected = t_first + WORD * (LEAD_SLOTS + 2 * np.arange(DELAYS.size))
    offsets, counts = first_bits(runs, expected, UI)
    enable_good = (offsets == 0) & (counts == 8)

    report = {"cpu_s": ngspice.cpu_seconds(corner.folder, "write_window"),
              "wclk_period_ps": period * 1e12, "points": int(DELAYS.size)}
    for name, good in (("data", data_good), ("enable", enable_good)):
        earliest, latest, at_start, at_end = window(DELAYS, good)
        if name == "data" and not earliest <= REFERENCE <= latest:
            raise WindowError(f"the reference words' launch at {REFERENCE * 1e9:g} ns lies "
                              f"outside the data window, so the test words cannot be told apart")
        report[f"{name}_earliest_ns"] = earliest * 1e9
        report[f"{name}_latest_ns"] = latest * 1e9
        report[f"{name}_window_at_sweep_ends"] = int(at_start) + 2 * int(at_end)
    for point, delay in enumerate(DELAYS):
        print(f"launch {delay * 1e9:5.2f} ns: data errors {pairs[point][0]} + {pairs[point][1]}, "
              f"strobe on bit {offsets[point]:+d} with {counts[point]} edges")
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WindowError, ngspice.SimulationError, ValueError) as error:
        print(f"write window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
