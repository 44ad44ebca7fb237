# ----------------------------------------------------------------------------
# capture.py : even-sample retiming margin and flip-flop setup
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from spicebench import measure, ngspice, waves

PUSH_OUT = 0.10


@dataclass(frozen=True)
class Capture:
    margin_ps:      float
    worst_input_mv: float
    least_input_mv: float
    clock_to_q_ps:  float
    samples:        int
    transitions:    int


# ============================================================================
# Flip-flop setup
# ============================================================================

def flop_clock_to_q(time, clock, q, vdd, edges, window):
    """Clock-to-q (ps) of a flop after each given clock edge, NaN where q did not move.

    edges are the instants of the clock edges that capture rising and then
    falling data, alternately. q must cross vdd/2 in the sense of the data
    within window after the clock's own crossing, or the capture counts as
    missed.
    """
    vdd = measure._number(vdd, "vdd")
    window = measure._number(window, "window")
    if vdd <= 0 or window <= 0:
        raise ValueError("vdd and window must be positive")
    edges = measure._array(edges, "edges")
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    q_rises = measure.crossings(time, q, vdd / 2, "rise")
    q_falls = measure.crossings(time, q, vdd / 2, "fall")

    delays = []
    for index, edge in enumerate(edges):
        near = clock_rises[np.abs(clock_rises - edge) < window / 2]
        if near.size != 1:
            raise ValueError(f"{near.size} clock rises near {edge * 1e9:.3f} ns, expected one")
        moves = q_rises if index % 2 == 0 else q_falls
        moves = moves[(moves > near[0]) & (moves < near[0] + window)]
        delays.append((moves[0] - near[0]) * 1e12 if moves.size else math.nan)
    return np.array(delays)


def setup_time(setups_ps, rise_ps, fall_ps, push_out=PUSH_OUT):
    """Shortest setup (ps) whose clock-to-q, rising and falling, stays within push_out.

    The longest setup is the reference. Setups are walked from the longest
    down, and the walk stops at the first whose clock-to-q in either sense is
    missing (NaN) or more than (1 + push_out) times the reference's.
    """
    setups = measure._array(setups_ps, "setups", least=2)
    rise = np.asarray(rise_ps, dtype=float)
    fall = np.asarray(fall_ps, dtype=float)
    if rise.shape != setups.shape or fall.shape != setups.shape:
        raise ValueError(f"{setups.size} setups need as many rising and falling clock-to-q values")
    if np.any(np.isinf(rise)) or np.any(np.isinf(fall)):
        raise ValueError("clock-to-q values must be finite or NaN")
    if np.unique(setups).size != setups.size:
        raise ValueError("setups must differ")
    push_out = measure._number(push_out, "push_out")
    if not 0 < push_out < 1:
        raise ValueError(f"push_out must lie between 0 and 1, got {push_out}")

    order = np.argsort(-setups)
    setups, rise, fall = setups[order], rise[order], fall[order]
    if not (np.isfinite(rise[0]) and np.isfinite(fall[0])) or rise[0] <= 0 or fall[0] <= 0:
        raise ValueError(f"the flop did not capture at the longest setup, {setups[0]:g} ps")

    shortest = setups[0]
    for setup, up, down in zip(setups[1:], rise[1:], fall[1:]):
        if not (up <= (1 + push_out) * rise[0] and down <= (1 + push_out) * fall[0]):
            break
        shortest = setup
    return float(shortest)


# ============================================================================
# Even-sample retiming
# ============================================================================

def even_capture(time, sample_clock, retime_clock, q, slicer_input, vdd, window, setup_ps,
                 threshold_mv=0.0):
    """Margin of the even sample ahead of its retiming flop's setup.

    The slicer decides on each rising edge of sample_clock inside window
    (start, stop), and the flop takes q on the next rising edge of
    retime_clock. q may change only between a sample edge and the next one.
    For every sample whose q changed, the margin is the retiming edge less
    q's last crossing of vdd/2 less the setup. Returns the worst margin, the
    slicer input less its threshold at that sample and at the sample nearest
    the threshold, and the clock-to-q there.
    """
    time, sample_clock = measure._wave(time, sample_clock, "sample_clock")
    for name, wave in (("retime_clock", retime_clock), ("q", q), ("slicer_input", slicer_input)):
        measure._wave(time, wave, name)
    slicer_input = np.asarray(slicer_input, dtype=float)
    vdd = measure._number(vdd, "vdd")
    setup = measure._number(setup_ps, "setup_ps") * 1e-12
    threshold = measure._number(threshold_mv, "threshold_mv") * 1e-3
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    try:
        start, stop = (measure._number(value, "window") for value in window)
    except TypeError:
        raise ValueError(f"window must be a (start, stop) pair, got {window!r}") from None
    if stop <= start:
        raise ValueError(f"window must run forward, got {window!r}")

    samples = measure.crossings(time, sample_clock, vdd / 2, "rise")
    retimes = measure.crossings(time, retime_clock, vdd / 2, "rise")
    changes = measure.crossings(time, q, vdd / 2, "both")
    chosen = np.nonzero((samples >= start) & (samples <= stop))[0]
    if chosen.size == 0:
        raise ValueError("no sample clock edge inside the window")

    inputs = np.interp(samples[chosen], time, slicer_input) - threshold
    worst = None
    transitions = 0
    for index, sample in zip(chosen, samples[chosen]):
        following = samples[index + 1] if index + 1 < samples.size else time[-1]
        retime = retimes[retimes > sample]
        if retime.size == 0 or retime[0] >= following:
            raise ValueError(f"no retiming edge between the sample at {sample * 1e9:.3f} ns "
                             f"and the next")
        moved = changes[(changes > sample) & (changes < following)]
        if moved.size == 0:
            continue
        transitions += 1
        margin = retime[0] - moved[-1] - setup
        if worst is None or margin < worst[0]:
            level = float(np.interp(sample, time, slicer_input)) - threshold
            worst = (margin, level, moved[-1] - sample)
    if worst is None:
        raise ValueError("the even slicer's output never changed inside the window")

    return Capture(margin_ps=float(worst[0]) * 1e12, worst_input_mv=worst[1] * 1e3,
                   least_input_mv=float(np.abs(inputs).min()) * 1e3,
                   clock_to_q_ps=float(worst[2]) * 1e12,
                   samples=int(chosen.size), transitions=transitions)


# ============================================================================
# Decks
# ============================================================================

SETUP_REFERENCE_PS = 300
SETUP_SWEEP_PS = tuple(range(160, -30, -10))
SETUP_EDGES = (2.52e-9, 4.52e-9)            # clock edges taking rising, then falling data
SETUP_WINDOW = 1.5e-9
DATA_EDGE = 40e-12
FLOP_LOAD = "3f"                            # next flop's data pin and wiring


def _deck(corner, name, title, body, control):
    path = corner.folder / name
    path.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
                    f"{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    f"{control}\n.endc\n.end\n")
    return path


def flop_setup(corner):
    """Setup time (ps) of the dff at the corner, from one sweep of data-to-clock offsets.

    Each stage sees data rise before the first edge and fall before the second by
    its own setup, and the shortest setup whose clock-to-q stays within 10% of the
    longest's is taken, as in the flop's design bench.
    """
    vdd = corner.vdd
    setups = (SETUP_REFERENCE_PS,) + SETUP_SWEEP_PS
    first, second = SETUP_EDGES
    lines = [f"vvdd vdd 0 {vdd:g}",
             f"vrst rsts 0 pwl(0 0 0.30n 0 0.35n {vdd:g})", "rrst rsts rstb 200",
             f"vck cks 0 pulse(0 {vdd:g} 0.5n 40p 40p 0.96n 2n)", "rck cks ck 50"]
    for index, setup in enumerate(setups):
        rise = first - setup * 1e-12
        fall = second - setup * 1e-12
        points = [(0.0, 0.0), (rise - DATA_EDGE / 2, 0.0), (rise + DATA_EDGE / 2, vdd),
                  (fall - DATA_EDGE / 2, vdd), (fall + DATA_EDGE / 2, 0.0)]
        body = " ".join(f"{t * 1e12:.3f}p {v:.5g}" for t, v in points)
        lines += [f"vd{index} ds{index} 0 pwl({body})", f"rd{index} ds{index} d{index} 200",
                  f"xff{index} d{index} ck rstb q{index} vdd 0 dff", f"cq{index} q{index} 0 {FLOP_LOAD}"]
    names = ["v(ck)"] + [f"v(q{index})" for index in range(len(setups))]
    tstop = second + 1.0e-9
    control = f"tran 2p {tstop * 1e9:g}n 0 5p\nrusage\nwrdata flop_setup.txt {' '.join(names)}"
    deck = _deck(corner, "flop_setup.sp", "dff setup at the corner", "\n".join(lines), control)
    ngspice.run(deck, corner.folder, outputs=["flop_setup.txt"])
    wave = waves.read_wrdata(corner.folder / "flop_setup.txt", names, t_stop=tstop)

    rise, fall = [], []
    for index in range(len(setups)):
        up, down = flop_clock_to_q(wave["time"], wave["v(ck)"], wave[f"v(q{index})"], vdd,
                                   SETUP_EDGES, SETUP_WINDOW)
        rise.append(up)
        fall.append(down)
    return setup_time(setups, rise, fall)


CAPTURE_PERIOD = 1.25e-9
CAPTURE_START = 1.0e-9
CAPTURE_CYCLES = 8
CAPTURE_FIRST = 2                           # cycles left out while the latch settles
INPUT_CM = 0.90
INPUT_OHM = "2.2k"                          # preamp output resistance
INPUT_LOAD = "10f"
SPLIT_LEAD = 217e-12                        # strobe split's delay at typical
SPLIT_OHM = "1k"                            # output resistance of a delay stage
SLICER_CLOCK_LOAD = "24f"                   # odd slicer's clock pin on ckb


def capture_short(corner, input_mv, setup_ps):
    """Even capture in a short deck: one slicer, its retiming flop and the strobe split.

    The slicer input alternates between +input_mv and -input_mv from one clock to
    the next, changing while its clock is low, so q changes in both senses. The
    gate cell, held open as at the end of the strobe delay line, splits one
    strobe source into the slicer's clock and the flop's, so the two carry the
    split's own edges and skew.
    """
    vdd = corner.vdd
    input_v = measure._number(input_mv, "input_mv") * 1e-3
    if input_v <= 0:
        raise ValueError(f"input_mv must be positive, got {input_mv}")
    half = CAPTURE_PERIOD / 2
    points = [(0.0, input_v)]
    level = input_v
    for cycle in range(CAPTURE_CYCLES):
        change = CAPTURE_START + cycle * CAPTURE_PERIOD + half + 0.3 * half
        points += [(change, level), (change + 20e-12, -level)]
        level = -level
    body = " ".join(f"{t * 1e12:.3f}p {v:.5g}" for t, v in points)
    lines = [f"vvdd vdd 0 {vdd:g}",
             f"vrst rsts 0 pwl(0 0 0.30n 0 0.35n {vdd:g})", "rrst rsts rstb 200",
             f"vdqs dqss 0 pulse(0 {vdd:g} {(CAPTURE_START - SPLIT_LEAD) * 1e9:g}n 50p 50p 575p 1.25n)",
             f"rdqs dqss dqs {SPLIT_OHM}", "cw_dqs dqs 0 2f",
             "xsplit dqs vdd clk ckb vdd 0 dqs_gate", f"cslk_ckb ckb 0 {SLICER_CLOCK_LOAD}",
             f"vcm cm 0 {INPUT_CM:g}", f"vdif srcp cm pwl({body})",
             f"rsrcp srcp inp {INPUT_OHM}", f"rsrcn cm inn {INPUT_OHM}",
             f"cinp inp 0 {INPUT_LOAD}", f"cinn inn 0 {INPUT_LOAD}",
             "xslicer inp inn clk q qb 0 0 0 0 0 vdd 0 rx_slicer",
             "cwq q 0 1f", "cqb qb 0 2f",
             "xeven q ckb rstb even vdd 0 dff", "xnext even ckb rstb next vdd 0 dff",
             "cwe even 0 1f"]
    names = ["v(clk)", "v(ckb)", "v(q)", "v(inp)", "v(inn)"]
    tstop = CAPTURE_START + (CAPTURE_CYCLES + 0.75) * CAPTURE_PERIOD
    control = f"tran 2p {tstop * 1e9:g}n 0 5p\nwrdata capture_short.txt {' '.join(names)}"
    deck = _deck(corner, "capture_short.sp", "even capture of one slicer and its flop",
                 "\n".join(lines), control)
    ngspice.run(deck, corner.folder, outputs=["capture_short.txt"])
    wave = waves.read_wrdata(corner.folder / "capture_short.txt", names, t_stop=tstop)
    window = (CAPTURE_START + (CAPTURE_FIRST - 0.25) * CAPTURE_PERIOD,
              CAPTURE_START + (CAPTURE_CYCLES - 0.75) * CAPTURE_PERIOD)
    return even_capture(wave["time"], wave["v(clk)"], wave["v(ckb)"], wave["v(q)"],
                        wave["v(inp)"] - wave["v(inn)"], vdd, window, setup_ps)
