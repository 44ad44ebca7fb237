#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strobe.py : strobe delay line at all 64 codes, and s0
# ----------------------------------------------------------------------------

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from spicebench.corner import Corner
from spicebench import ngspice, strobe, waves

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["rx_bias", "rx_preamp", "dqs_conv", "dqs_gate", "dqs_dly_stage"]

UI = 625e-12
DRAM_EDGE = 80e-12
DRAM_OHM = 24                       # 40 ohm pull-down against the 60 ohm termination
PAD_F = 200e-15                     # pad and ESD
CLOCK_LOAD_F = 45e-15               # slicer clock, deserialiser clock and wiring on each phase
CODE_EDGE = 50e-12
CODE_OHM = 100
PATH_STEP_PS = 15.0

# path run: codes 0 and 63, three strobe cycles each
PATH_CODES = (0, 63)
PATH_CYCLES = 3
PATH_OFFSETS = tuple(200e-12 + n * UI for n in range(2 * PATH_CYCLES))
PATH_SEGMENTS = (6.5e-9, 9.0e-9)

# sweep: every code, rise, fall, rise, fall one UI apart. The first rise after the
# line has been idle comes up to 20 ps late, so the second rise is measured.
SWEEP_OFFSETS = (0.0, UI, 2 * UI, 3 * UI)
SWEEP_MEASURED = 1
SWEEP_STEP_SHARE = 50               # time-step limit, a share of the code-0 line delay
SOURCE_ALLOWANCE = 150e-12
PLAN_MARGIN = 0.02
PLAN_SLACK = 50e-12


class BenchError(RuntimeError):
    """Bad input to the strobe bench."""


# ============================================================================
# Deck helpers
# ============================================================================

def pwl(points):
    body = " ".join(f"{t * 1e12:.3f}p {v:.5g}" for t, v in points)
    return f"pwl({body})"


def levels(changes, initial, edge):
    """PWL points of a signal that moves to level v at time t for each (t, v)."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        points += [(time, level), (time + edge, value)]
        level = value
    return points


def code_sources(corner, starts, codes):
    """Code bits c5 to c0, each switched at its segment's start."""
    lines = []
    for bit in range(6):
        changes = [(start, corner.vdd * ((code >> bit) & 1)) for start, code in zip(starts, codes)]
        initial = changes[0][1]
        lines += [f"vc{bit} cs{bit} 0 {pwl(levels(changes[1:], initial, CODE_EDGE))}",
                  f"rc{bit} cs{bit} c{bit} {CODE_OHM}"]
    return lines


def strobe_edges(starts, offsets):
    """Alternating strobe edges at each segment's start plus offsets, rise first."""
    changes = []
    for start in starts:
        changes += [(start + offset, 1 - n % 2) for n, offset in enumerate(offsets)]
    return changes


def write_deck(corner, name, title, body, saves, tstop, step_ps):
    path = corner.folder / f"{name}.sp"
    names = " ".join(saves)
    path.write_text(
        f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
        ".include spice/dqs_rx.sp\n.include spice/dqs_delay.sp\n"
        f"{body}\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        f"save {names}\n"
        f"tran 5p {tstop * 1e12:.0f}p 0 {step_ps:.1f}p\n"
        f"wrdata {name}.txt {names}\n.endc\n.end\n")
    return path


def run(corner, name, title, body, saves, tstop, step_ps):
    tstop = math.ceil(tstop * 1e12) * 1e-12
    deck = write_deck(corner, name, title, body, saves, tstop, step_ps)
    ngspice.run(deck, corner.folder, outputs=[f"{name}.txt"])
    return waves.read_wrdata(corner.folder / f"{name}.txt", saves, t_stop=tstop)


# ============================================================================
# Path run: DQS pads to slicer clocks at codes 0 and 63
# ============================================================================

PATH_SAVES = ["v(xrx.ampp)", "v(xrx.ampn)", "v(gated)", "v(dqs_d)", "v(dqs_db)"]


def path_run(corner):
    """s0, the duty error and the line delay at codes 0 and 63, steady edges."""
    starts = np.concatenate(([0.0], np.cumsum(PATH_SEGMENTS)[:-1]))
    tstop = float(sum(PATH_SEGMENTS))
    drive = strobe_edges(starts, PATH_OFFSETS)
    low, high = 0.4 * corner.vddq, corner.vddq
    true = [(t, high if rise else low) for t, rise in drive]
    comp = [(t, low if rise else high) for t, rise in drive]

    body = [f"vvdd vdd 0 {corner.vdd:g}",
            f"ven ens 0 {corner.vdd:g}", f"ren ens en {CODE_OHM}",
            f"vst srct 0 {pwl(levels(true, low, DRAM_EDGE))}",
            f"vsc srcc 0 {pwl(levels(comp, high, DRAM_EDGE))}",
            f"rst srct dqs_t {DRAM_OHM}", f"rsc srcc dqs_c {DRAM_OHM}",
            f"cpt dqs_t 0 {PAD_F:g}", f"cpc dqs_c 0 {PAD_F:g}"]
    body += code_sources(corner, starts, PATH_CODES)
    body += ["xbias en nbias vdd 0 rx_bias",
             "xrx dqs_t dqs_c en nbias dqs vdd 0 dqs_rx",
             "xgate dqs en gated gatedb vdd 0 dqs_gate",
             "xdly gated dqs_d dqs_db c5 c4 c3 c2 c1 c0 vdd 0 dqs_delay",
             f"cld dqs_d 0 {CLOCK_LOAD_F:g}", f"cldb dqs_db 0 {CLOCK_LOAD_F:g}"]
    wave = run(corner, "strobe_path", "strobe path at codes 0 and 63", "\n".join(body),
               PATH_SAVES, tstop, PATH_STEP_PS)

    time = wave["time"]
    amp = wave["v(xrx.ampp)"] - wave["v(xrx.ampn)"]
    half = corner.vdd / 2
    windows = list(zip(starts, starts + np.array(PATH_SEGMENTS)))
    path = strobe.steady_cycles(time, amp, wave["v(dqs_d)"], wave["v(dqs_db)"], 0.0, half,
                                windows, PATH_CYCLES)
    line = strobe.steady_cycles(time, wave["v(gated)"], wave["v(dqs_d)"], wave["v(dqs_db)"],
                                half, half, windows, PATH_CYCLES)
    return {"s0_ps": path["delay"][0], "path63_ps": path["delay"][1],
            "line0_ps": line["delay"][0], "line63_ps": line["delay"][1],
            "duty0_ps": path["duty"][0], "duty63_ps": path["duty"][1],
            "first_edge_ps": path["first_delay"][0] - path["delay"][0]}


# ============================================================================
# Sweep: the delay line at every code
# ============================================================================

SWEEP_SAVES = ["v(gated)", "v(dqs_d)"]


def sweep_step_ps(line0_ps):
    """Time-step limit of the sweep, ps.

    Its edges are twice as fast at fast as at slow, so the limit follows the line's delay.
    Against 5 ps, one fiftieth of the code-0 delay keeps each step within 0.6 ps.
    """
    return round(line0_ps / SWEEP_STEP_SHARE, 1)


def sweep_plan(line0_ps, line63_ps, codes, offsets):
    """Segment starts and stop time: each segment outlasts its code's last rise."""
    if not 0 < line0_ps < line63_ps:
        raise BenchError(f"path run: line delays {line0_ps:.1f} and {line63_ps:.1f} ps "
                         "do not grow with the code")
    codes = np.asarray(codes)
    line = (line0_ps + (line63_ps - line0_ps) * codes / (strobe.CODES - 1)) * 1e-12
    last_rise = offsets[2 * ((len(offsets) - 1) // 2)]
    lengths = SOURCE_ALLOWANCE + last_rise + line * (1 + PLAN_MARGIN) + PLAN_SLACK
    starts = np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    return starts, float(starts[-1] + lengths[-1])


def sweep_run(corner, line0_ps, line63_ps, codes=range(strobe.CODES), offsets=SWEEP_OFFSETS,
              measured=SWEEP_MEASURED, name="strobe_sweep"):
    """Delay from the line's input to the slicer clock at each code, ps."""
    codes = list(codes)
    starts, tstop = sweep_plan(line0_ps, line63_ps, codes, offsets)

    # the gate's predriver and output driver as the source of the line
    drive = [(t, corner.vdd if rise else 0.0) for t, rise in strobe_edges(starts, offsets)]
    body = [f"vvdd vdd 0 {corner.vdd:g}",
            f"vsrc src 0 {pwl(levels(drive, 0.0, DRAM_EDGE))}",
            "xmp1 srcb src vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1",
            "xmn1 srcb src 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1",
            "xmp2 gated srcb vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=4",
            "xmn2 gated srcb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2",
            "cw_gated gated 0 2f"]
    body += code_sources(corner, starts, codes)
    body += ["xdly gated dqs_d dqs_db c5 c4 c3 c2 c1 c0 vdd 0 dqs_delay",
             f"cld dqs_d 0 {CLOCK_LOAD_F:g}", f"cldb dqs_db 0 {CLOCK_LOAD_F:g}"]
    wave = run(corner, name, "strobe delay line at every code", "\n".join(body),
               SWEEP_SAVES, tstop, sweep_step_ps(line0_ps))

    half = corner.vdd / 2
    windows = list(zip(starts, np.append(starts[1:], tstop)))
    rises = (len(offsets) + 1) // 2
    return strobe.edge_delays_ps(wave["time"], wave["v(gated)"], wave["v(dqs_d)"], half, half,
                                 windows, rises, measured)


# ============================================================================
# Main
# ============================================================================

def main():
    corner = Corner(CELLS)
    path = path_run(corner)
    delays = sweep_run(corner, path["line0_ps"], path["line63_ps"])
    figures = strobe.line_figures(delays)
    (corner.folder / "strobe_delays.txt").write_text(
        "# code delay_ps, line input to slicer clock\n" +
        "".join(f"{code} {delay:.3f}\n" for code, delay in enumerate(delays)))

    # the sweep's source stands in for the gate, so codes 0 and 63 are compared with the path
    check = max(abs(delays[0] - path["line0_ps"]), abs(delays[-1] - path["line63_ps"]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = {
        "reversals":          figures.reversals,
        "max_step_ps":        figures.max_step_ps,
        "min_step_ps":        figures.min_step_ps,
        "range_ps":           figures.range_ps,
        "line0_ps":           figures.delay0_ps,
        "step_limit_ps":      sweep_step_ps(path["line0_ps"]),
        "s0_ps":              path["s0_ps"],
        "s0_ui":              path["s0_ps"] * 1e-12 / UI,
        "path63_ps":          path["path63_ps"],
        "duty_error_max_ps":  max(abs(path["duty0_ps"]), abs(path["duty63_ps"])),
        "duty_error_code0_ps":  path["duty0_ps"],
        "duty_error_code63_ps": path["duty63_ps"],
        "first_edge_late_ps": path["first_edge_ps"],
        "sweep_vs_path_ps":   check,
        "cpu_s":              usage.ru_utime + usage.ru_stime,
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, waves.WaveformError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"strobe bench failed: {error}", file=sys.stderr)
        sys.exit(1)
