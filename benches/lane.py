#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py : transistor lane bench, write and read PRBS bursts
# ----------------------------------------------------------------------------

import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spicebench import capture, devices, dram, measure, ngspice, prbs, waves
from ibis import ami
from model import bench as model_bench
from model import compare
from model.decks import BenchError as ModelBenchError, Corner
from model.blocks import (GATE_ENABLE_WORDS, GATE_LAUNCH as LAUNCH_DELAY,
                          RESET_RELEASE, WCLK_LOAD, WORD_CLOCK, clock_phases, gate_launch,
                          reset_source, steps, wclk_edges)
from model.lane import LaneModel

ROOT = Path(__file__).resolve().parent.parent

CELLS = [
    "mux2", "div2", "dff",
    "tx_predrv", "tx_pd_unit", "odt_unit",
    "vref_ladder", "rx_bias", "rx_preamp", "rx_slicer",
    "dqs_conv", "dqs_dly_stage", "dqs_gate", "sel4",
    "zq_comp", "pad_esd", "rx_esd",
]

UI = 625e-12
TCK = 2 * UI
BURST_BITS = 144
PREAMBLE_EDGES = 8                      # toggling read preamble, 4 tCK
EDGE = 80e-12                           # DRAM driver edge
DATA_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x35, 0x5A)
WRITE_OFFSET = 0                        # the DRAM latches bit 0 on the first strobe edge
SER8_LATENCY = 6.4 * UI                 # launching word-clock edge to d0 at the pad
LAUNCH_FILE = ROOT / "flow/launch.json"
LAUNCH_PORTS = ["write_valid"] + [f"write_data[{bit}]" for bit in range(8)]
ENABLE_LEAD = 1                         # word clocks from write_valid to its first data word
SOURCE_EDGE = 100e-12
GATE_STEP = TCK / 4                     # one gate code, a quarter of the 800 MHz cycle
GATE_CODES = 16
IDLE_BITS = 8                           # strobe bits of the DQS idle deck

# compact-model devices of each deck, by instance path; an inner path is listed first
READ_BLOCKS = {
    "ser8":      ["xser"],
    "tx_dq":     ["xlane.xpre", "xlane.xu"],
    "tx_dqs":    ["xlane.xpret", "xlane.xut", "xlane.xprec", "xlane.xuc"],
    "gate_ctl":  ["xlane.xgctl"],
    "dqs_delay": ["xlane.xrxdqs.xdly"],
    "rx_dqs":    ["xlane.xrxdqs"],
    "rx_deser":  ["xlane.xrxdq.xdes"],
    "rx_slicer": ["xlane.xrxdq.xeven", "xlane.xrxdq.xodd"],
    "vref":      ["xlane.xrxdq.xvref"],
    "rx_dq":     ["xlane.xrxdq"],
}
WRITE_BLOCKS = {
    "ser8":      ["xtxdq.xser"],
    "tx_dq":     ["xtxdq"],
    "ser_dqs":   ["xtxdqs.xser"],
    "tx_dqs":    ["xtxdqs"],
    "odt":       ["xodtd", "xodtt", "xodtc"],
}


# pad units of the write deck: instance, cell, nets at its ports in SPICE order
WRITE_PADS = ["dq", "dqs_t", "dqs_c"]
WRITE_PAD_UNITS = {
    "pd":  [("xtxdq.xu",   "tx_pd_unit", "dq    xtxdq.drv   p4 p3 p2 p1 p0 vddq_dq  0"),
            ("xtxdqs.xut", "tx_pd_unit", "dqs_t xtxdqs.drvt p4 p3 p2 p1 p0 vddq_dqs 0"),
            ("xtxdqs.xuc", "tx_pd_unit", "dqs_c xtxdqs.drvc p4 p3 p2 p1 p0 vddq_dqs 0")],
    "odt": [("xodtd",      "odt_unit",   "dq    0 o4 o3 o2 o1 o0 vddq_dq  0"),
            ("xodtt",      "odt_unit",   "dqs_t 0 o4 o3 o2 o1 o0 vddq_dqs 0"),
            ("xodtc",      "odt_unit",   "dqs_c 0 o4 o3 o2 o1 o0 vddq_dqs 0")],
}


class BenchError(RuntimeError):
    """Bad input to the lane bench."""


# ============================================================================
# Deck helpers
# ============================================================================

def bits_of(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def code_nodes(code, width):
    """Code pins tied to the vdd node or ground, MSB first."""
    return " ".join("vdd" if bit else "0" for bit in bits_of(code, width))


def byte_bits(value):
    """Bits of a byte in the order that ser8 sends them, d0 first."""
    return [(value >> bit) & 1 for bit in range(8)]


def pwl(points):
    """PWL source text from (time, value) points."""
    body = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
    return f"pwl({body})"


def cpu_now():
    """CPU seconds of this process and of its children that have finished."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def deck_devices(corner, name, blocks, prefix, report):
    """Devices of a deck by block, from its expanded listing, which is then removed."""
    listing = corner.folder / f"{name}.listing"
    counts = devices.count_file(listing, blocks)
    listing.unlink()
    report.update({f"{prefix}_devices_{block}": count for block, count in counts.items()})


def solver_counts(log, prefix, report):
    """Time points and Newton iterations of a burst, which set its CPU seconds."""
    counts = ngspice.solver_statistics(log)
    report[f"{prefix}_time_points"] = counts["accepted_points"]
    report[f"{prefix}_rejected_points"] = counts["rejected_points"]
    report[f"{prefix}_newton_iterations"] = counts["transient_iterations"]


def plain_deck(corner, name, title, body, control):
    path = corner.folder / name
    path.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
                    f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return path


# ============================================================================
# Write burst
# ============================================================================

def launch_times(corner_name, path=LAUNCH_FILE):
    """Late arrival of write_valid and pin 0's write_data at the routed block's ports (s).

    Returns {port: {"rise": t, "fall": t}} after the rising wclk port edge, from
    the flow bench's timing of the routed logic at the corner.
    """
    try:
        table = json.loads(Path(path).read_text())["late"][corner_name]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no launch times at {corner_name} ({error})") from None
    times = {}
    for port in LAUNCH_PORTS:
        times[port] = {}
        for edge in ("rise", "fall"):
            try:
                value = float(table[port][edge])
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{path}: no {edge} launch of {port} at {corner_name}") from None
            if not 0.0 < value < 4 * TCK * 1e9:
                raise BenchError(f"{path}: {port} {edge} at {value} ns, not inside a word period")
            times[port][edge] = value * 1e-9
    return times


def launch_changes(edges, levels, launch, vdd):
    """PWL changes of one port: each level from its slot's edge at the port's rise or fall time.

    The source's edge is centred on the arrival.
    """
    return [(edge + launch["rise" if level else "fall"] - SOURCE_EDGE / 2, vdd * level)
            for edge, level in zip(edges, levels, strict=True)]


def write_stimulus(corner, edges, words, launch):
    """Resets, word data and write enable, each launched when the routed logic delivers it.

    words holds (bits, wen) of each word-clock slot; launch is from launch_times.
    """
    vdd = corner.vdd
    lines = reset_source(vdd) + [f"cwclk wclk 0 {WCLK_LOAD}"]
    for bit in range(8):
        changes = launch_changes(edges, [word[bit] for word, _ in words],
                                 launch[f"write_data[{bit}]"], vdd)
        lines += [f"vds{bit} ds{bit} 0 {pwl(steps(changes, vdd, SOURCE_EDGE))}",
                  f"rds{bit} ds{bit} d{bit} 100"]
    changes = launch_changes(edges, [wen for _, wen in words], launch["write_valid"], vdd)
    lines += [f"vwens wens 0 {pwl(steps(changes, 0.0, SOURCE_EDGE))}", "rwens wens wen 100"]
    return "\n".join(lines) + "\n"


def control_source(node, points):
    """Behavioural PWL source of a bench driver's control, 0 to 1.

    A PWL voltage source sets a breakpoint at every corner, and ngspice cuts its
    step after each. The same waveform as a behavioural source sets none, as the
    clock phases do.
    """
    # ngspice carries a behavioural pwl's last segment on past its end, so a flat one closes it
    points = list(points) + [(points[-1][0] + 1e-6, points[-1][1])]
    body = ", ".join(f"{time:.9e}, {value:.4g}" for time, value in points)
    return f"b{node} {node} 0 v = pwl(time, {body})\n"


def pod_driver(name, node, bits, t_first):
    """Bench POD pull-down of 40 ohm with 80 ps edges, on for each 0 bit."""
    control = [(t_first + n * UI, 0.0 if bit else 1.0) for n, bit in enumerate(bits)]
    control.append((t_first + len(bits) * UI, 0.0))
    return (control_source(f"{name}c", steps(control, 0.0, EDGE)) +
            f"b{name} {node} 0 i = v({node}) / 40 * v({name}c)\n")


def write_neighbours(corner, t_first):
    text = ""
    for index, (node, seed) in enumerate(zip(("n1", "n2"), NEIGHBOUR_SEEDS)):
        text += pod_driver(f"nb{index + 1}", node, prbs.prbs7(BURST_BITS, seed=seed), t_first)
    return text


def write_burst(corner, sent, edges, idle_byte, report):
    # the first word-clock edge 2 ns after reset, as on the read side
    edges = edges[edges > RESET_RELEASE + 2e-9]
    if edges.size < 3:
        raise BenchError("the word clock did not start after reset")
    period = float(np.median(np.diff(edges)))
    if abs(period - 4 * TCK) > 20e-12:
        raise BenchError(f"word clock period {period * 1e12:.1f} ps, not 5000 ps")

    # One idle word leads and two follow, each the byte that the logic sends between bursts.
    # The write enable frames the burst ENABLE_LEAD words ahead; ser_dqs adds the preamble.
    idle = byte_bits(idle_byte)
    data = [idle] + [list(sent[8 * k:8 * k + 8]) for k in range(BURST_BITS // 8)] + [idle, idle]
    framed = [0] + [1] * (BURST_BITS // 8) + [0, 0]
    enable = framed[ENABLE_LEAD:] + [0] * ENABLE_LEAD
    words = list(zip(data, enable))
    schedule = edges[0] + period * np.arange(len(words))
    first_bit = float(schedule[1]) + SER8_LATENCY
    launch = launch_times(corner.name)
    for port in ("write_valid", "write_data[0]"):
        for edge in ("rise", "fall"):
            report[f"launch_{port.replace('[', '').replace(']', '')}_{edge}_ns"] = \
                launch[port][edge] * 1e9

    # the run ends 3 ns after the last bit leaves the pad, past the channel and the postamble
    tstop = np.ceil((first_bit + BURST_BITS * UI + 3e-9) / 1e-10) * 1e-10

    (corner.folder / "write_stimulus.sp").write_text(write_stimulus(corner, schedule, words,
                                                                    launch))
    (corner.folder / "write_neighbours.sp").write_text(write_neighbours(corner, first_bit))
    devices = pad_devices(corner.netlist.read_text())
    nets = sorted({net for group in devices.values() for device in group
                   for net in (device.drain, device.gate, device.source, device.bulk) if net != "0"}
                  | set(WRITE_PADS))
    deck = corner.write_deck("lane_write.sp", "lane_write.sp",
                             {"TSTOP": f"{tstop * 1e9:g}n", "CODES": "codes_write.sp",
                              "LISTING": "lane_write.listing",
                              "STRESS": " ".join(f"v({net})" for net in nets)})
    log, _ = ngspice.run(deck, corner.folder,
                         outputs=["write_waves.txt", "write_stress.txt", "lane_write.listing"])
    report["cpu_write_burst_s"] = ngspice.cpu_seconds(corner.folder, "lane_write")
    solver_counts(log, "write", report)
    deck_devices(corner, "lane_write", WRITE_BLOCKS, "write", report)

    names = ["v(dq_dram)", "v(dqs_t_dram)", "v(dqs_c_dram)"]
    wave = waves.read_wrdata(corner.folder / "write_waves.txt", names, t_stop=tstop)
    strobe = wave["v(dqs_t_dram)"] - wave["v(dqs_c_dram)"]
    samples, instants = dram.capture(wave["time"], wave["v(dq_dram)"], strobe, 0.70 * corner.vddq)
    result = measure.compare_bits(sent, samples, WRITE_OFFSET)
    if result is None:
        raise BenchError("the DRAM captured no write data")
    report["write_errors"] = result.errors
    report["write_bits"] = result.compared
    report["write_strobe_edges"] = len(instants)

    # write eye at the DRAM pad, for the datasheet plot
    t_first = measure.find_t_first(wave["time"], wave["v(dq_dram)"], sent, UI, 0.70 * corner.vddq,
                                   (first_bit - 2 * UI, first_bit + 3e-9))
    write_eye = measure.eye(wave["time"], wave["v(dq_dram)"], UI, t_first, sent,
                            threshold=0.70 * corner.vddq)
    report["write_eye_height_mv"] = write_eye.height_mv
    report["write_eye_width_ui"] = write_eye.width_ui
    report["write_t_first_ns"] = t_first * 1e9
    report["write_strobe_offset_bits"] = dram.first_edge_bit(instants, t_first, UI)

    # idle line at the DRAM after the burst, from two UI past its last bit
    report["write_idle_dq_min_mv"] = 1e3 * measure.lowest_after(
        wave["time"], wave["v(dq_dram)"], t_first + (BURST_BITS + 2) * UI)

    # pad peaks and pad device voltages over the whole run, idle line included
    stress = waves.read_wrdata(corner.folder / "write_stress.txt", [f"v({net})" for net in nets], t_stop=tstop)
    by_net = {net: stress[f"v({net})"] for net in nets}
    for pad in WRITE_PADS:
        peak, at = measure.highest(stress["time"], by_net[pad])
        report[f"write_pad_{pad}_max_mv"] = peak * 1e3
        report[f"write_pad_{pad}_max_after_burst_ui"] = (at - (first_bit + BURST_BITS * UI)) / UI
    for group, group_devices in devices.items():
        result = measure.device_stress(by_net, group_devices)
        report[f"write_{group}_vgs_max_mv"] = result.gate_v * 1e3
        report[f"write_{group}_vds_max_mv"] = result.vds_v * 1e3
        print(f"write burst, {group} units: largest gate voltage on {result.gate_device}, "
              f"largest drain-source voltage on {result.vds_device}")
    (corner.folder / "write_stress.txt").unlink()


def pad_devices(netlist):
    """MOS devices of the write deck's pull-down and termination units, by group."""
    devices = {}
    for group, units in WRITE_PAD_UNITS.items():
        devices[group] = []
        for prefix, cell, nets in units:
            ports = dict(zip(measure.subckt_ports(netlist, cell), nets.split(), strict=True))
            devices[group] += measure.mos_devices(netlist, cell, prefix, ports)
    return devices


# ============================================================================
# Read burst
# ============================================================================

def read_timing(t_burst, n_bits):
    """DRAM strobe control: toggling preamble, burst, half-tCK postamble.

    The strobe is driven static (DQS_t low) for one tCK, then toggles for eight edges
    before bit 0, so that bit 0 is still sampled at a slip of up to eight bits.
    """
    pre_static = t_burst - (PREAMBLE_EDGES // 2 + 1) * TCK
    true_low = [(pre_static, 1.0)]                      # DQS_t driven low
    comp_low = []
    for edge in range(-PREAMBLE_EDGES, n_bits):
        t = t_burst + edge * UI
        rising = edge % 2 == 0                          # DQS_t rises with even bits
        true_low.append((t, 0.0 if rising else 1.0))
        comp_low.append((t, 1.0 if rising else 0.0))
    release = t_burst + n_bits * UI                     # DQS_t low for 0.5 tCK after its last fall
    true_low.append((release, 0.0))
    comp_low.append((release, 0.0))
    return pre_static, release, true_low, comp_low


def enable_words(n_bits):
    """Word-clock periods that the gate enable stays high for a burst of n_bits.

    The opening falls in the one-tCK static preamble and the closing between the
    last rising strobe edge and the end of the postamble. Both windows lie
    5 tCK + (n_bits - 2) UI apart, which must be whole word-clock periods.
    """
    span = (PREAMBLE_EDGES // 2 + 1) * TCK + (n_bits - 2) * UI
    words = round(span / (4 * TCK))
    if abs(words * 4 * TCK - span) > 1e-15:
        raise BenchError(f"a burst of {n_bits} bits does not close a whole word-clock period "
                         f"after its opening")
    return words


def dram_strobe(true_low, comp_low):
    """Bench DRAM strobe pull-downs of 40 ohm with 80 ps edges."""
    return (control_source("dram_tc", steps(true_low, 0.0, EDGE)) +
            f"bdram_t dqs_t_dram 0 i = v(dqs_t_dram) / 40 * v(dram_tc)\n" +
            control_source("dram_cc", steps(comp_low, 0.0, EDGE)) +
            f"bdram_c dqs_c_dram 0 i = v(dqs_c_dram) / 40 * v(dram_cc)\n")


def idle_words(vdd, idle_byte):
    """Reset of the DQ serialiser, and its word inputs at the logic's byte between bursts."""
    lines = reset_source(vdd) + [f"cwclk wclk 0 {WCLK_LOAD}"]
    for bit, level in enumerate(byte_bits(idle_byte)):
        lines += [f"vds{bit} ds{bit} 0 {vdd * level:g}", f"rds{bit} ds{bit} d{bit} 100"]
    return lines


def read_stimulus(corner, sent, t_burst, t_enable, idle_byte):
    vdd = corner.vdd
    _, _, true_low, comp_low = read_timing(t_burst, len(sent))
    t_close = t_enable + enable_words(len(sent)) * 4 * TCK

    # Receivers and terminations are on from the operating point. The bias takes about
    # 70 ns to start, which belongs to the wake figure, not to a steady read.
    lines = [f"vrxen rx_ens 0 {vdd:g}", "rrxen rx_ens rx_en 100",
             f"vodt odts 0 {vdd:g}", "rodt odts odt 100",
             f"vrdrst rd_rstbs 0 {pwl(steps([(RESET_RELEASE, vdd)], 0.0, 50e-12))}",
             "rrdrst rd_rstbs rd_rstb 100",
             f"vgate gate_ens 0 {pwl(steps([(t_enable - 50e-12, vdd), (t_close - 50e-12, 0.0)], 0.0, 100e-12))}",
             "rgate gate_ens gate_en 100", f"cgate gate_en 0 {WCLK_LOAD}"]

    text = "\n".join(lines + idle_words(vdd, idle_byte)) + "\n"
    text += pod_driver("dram_dq", "dq_dram", sent, t_burst)
    text += dram_strobe(true_low, comp_low)
    for index, (node, seed) in enumerate(zip(("n1_dram", "n2_dram"), NEIGHBOUR_SEEDS)):
        text += pod_driver(f"nb{index + 1}", node, prbs.prbs7(len(sent), seed=seed), t_burst)
    return text


READ_NAMES = ["v(xlane.xrxdq.outp)", "v(xlane.xrxdq.outn)", "v(xlane.dqs_d)", "v(xlane.dqs_db)",
              "v(xlane.xrxdq.de)", "v(xlane.xrxdqs.dqs)", "v(xlane.gate_open)", "v(dq)",
              "v(rclk)"] + \
             [f"v(w{bit})" for bit in range(8)] + \
             ["i(vvdd_rx)", "i(vvddq_dq)", "i(vvdd_dqs)", "i(vvddq_dqs)",
              "v(xlane.drv)", "v(xlane.drvt)", "v(xlane.drvc)"]


def read_run(corner, sent, codes, timing, line_delay, idle_byte, name, report):
    """One read burst at the given codes; returns the waveforms."""
    t_burst = timing["t_burst"]
    # the last word leaves the deserialiser about 2.5 ns after its strobe edge at slow
    last_edge = t_burst + len(sent) * UI + timing["strobe_path"] + line_delay
    tstop = np.ceil((last_edge + 3.5e-9) / 1e-10) * 1e-10

    (corner.folder / f"stimulus_{name}.sp").write_text(
        read_stimulus(corner, sent, t_burst, timing["t_enable"], idle_byte))
    (corner.folder / f"codes_{name}.sp").write_text(codes_text(corner, codes))

    deck = corner.write_deck("lane_read.sp", f"{name}.sp",
                      {"TSTOP": f"{tstop * 1e9:g}n", "SAVE": " ".join(READ_NAMES),
                       "CODES": f"codes_{name}.sp", "STIMULUS": f"stimulus_{name}.sp",
                       "WAVES": f"{name}.txt", "LISTING": f"{name}.listing"})
    log, _ = ngspice.run(deck, corner.folder, outputs=[f"{name}.txt", f"{name}.listing"])
    report[f"cpu_{name}_s"] = ngspice.cpu_seconds(corner.folder, name)
    solver_counts(log, "read", report)
    deck_devices(corner, name, READ_BLOCKS, "read", report)
    return waves.read_wrdata(corner.folder / f"{name}.txt", READ_NAMES, t_stop=tstop)


def dqs_idle(corner, codes, t_burst, idle_byte, report):
    """Highest gate drive of the DQS pull-downs, strobe serialiser idle on the phases.

    The DRAM strobe toggles at the read burst's phase to the clocks, moved back by
    whole tCK, so the pads couple into the gates as they do in the read. The word
    clock comes from ser8 on the logic's words between bursts, as in the read.
    """
    vdd = corner.vdd
    earliest = RESET_RELEASE + TCK + (PREAMBLE_EDGES // 2 + 1) * TCK
    t_start = t_burst - np.floor((t_burst - earliest) / TCK) * TCK
    _, release, true_low, comp_low = read_timing(t_start, IDLE_BITS)
    tstop = np.ceil((release + 2 * TCK) / 1e-10) * 1e-10

    lines = idle_words(vdd, idle_byte) + [
        f"vrxen rx_ens 0 {vdd:g}", "rrxen rx_ens rx_en 100",
        f"vodt odts 0 {vdd:g}", "rodt odts odt 100",
        "vgate gate_ens 0 0", "rgate gate_ens gate_en 100"]
    (corner.folder / "stimulus_dqs_idle.sp").write_text(
        "\n".join(lines) + "\n" + dram_strobe(true_low, comp_low))
    (corner.folder / "codes_dqs_idle.sp").write_text(codes_text(corner, codes))
    deck = corner.write_deck("lane_dqs_idle.sp", "dqs_idle.sp",
                             {"TSTOP": f"{tstop * 1e9:g}n", "STIMULUS": "stimulus_dqs_idle.sp",
                              "CODES": "codes_dqs_idle.sp", "WAVES": "dqs_idle.txt"})
    ngspice.run(deck, corner.folder, outputs=["dqs_idle.txt"])
    report["cpu_dqs_idle_s"] = ngspice.cpu_seconds(corner.folder, "dqs_idle")

    names = ["v(xtxdqs.drvt)", "v(xtxdqs.drvc)", "v(dqs_t)", "v(dqs_c)"]
    wave = waves.read_wrdata(corner.folder / "dqs_idle.txt", names, t_stop=tstop)
    # the pads sit at zero difference while the strobe floats, so rises are counted at +0.1 V
    strobe = wave["v(dqs_t)"] - wave["v(dqs_c)"]
    rises = measure.crossings(wave["time"], strobe, 0.1, "rise")
    if rises.size != (PREAMBLE_EDGES + IDLE_BITS) // 2:
        raise BenchError(f"{rises.size} rising strobe edges at the pads of the DQS idle deck")
    report["read_dqs_driver_idle_mv"] = 1e3 * max(wave["v(xtxdqs.drvt)"].max(),
                                                  wave["v(xtxdqs.drvc)"].max())


def slicer_input(wave):
    return wave["v(xlane.xrxdq.outp)"] - wave["v(xlane.xrxdq.outn)"]


def words_from(wave, vdd):
    """Deserialiser words at each rclk rising edge, as one bit stream."""
    edges = measure.crossings(wave["time"], wave["v(rclk)"], vdd / 2, "rise")
    if edges.size == 0:
        raise BenchError("rclk never rose: no word left the deserialiser")
    instants = edges + 100e-12
    instants = instants[instants < wave["time"][-1]]
    stream = []
    for instant in instants:
        for bit in range(8):
            stream += list(measure.sample_at(wave["time"], wave[f"v(w{bit})"], [instant], vdd / 2))
    return np.array(stream, dtype=np.uint8), edges.size


# ============================================================================
# Codes
# ============================================================================

def read_schedule(corner, edges, values):
    """Times of the gate enable, the gate's opening at code 0 and the DRAM's burst.

    The logic takes the read command on a word-clock edge and launches its gate
    enable LAUNCH_DELAY after the edge GATE_ENABLE_WORDS word clocks later. The
    bench DRAM starts its static preamble a fixed number of tCK after the
    command's edge, whatever the gate cell does, and the logic found its gate
    code on the model against the cell's opening measured at this corner, in
    the model's block runs with the same launch.
    """
    launch = gate_launch(edges)
    if abs(launch - 1e-12 * values["gate"]["launch_ps"]) > 1e-12:
        raise BenchError(f"the gate enable's launch at {launch * 1e9:.4f} ns is not the one "
                         f"that the model's block run measured")
    t_enable = launch + LAUNCH_DELAY
    t_command = launch - GATE_ENABLE_WORDS * WORD_CLOCK
    t_static = t_command + values["design"]["dram_read_latency_ck"] * TCK
    return {"t_enable": t_enable, "t_command": t_command,
            "t_open0": t_enable + 1e-12 * values["gate"]["open_after_enable_ps"],
            "t_burst": t_static + (PREAMBLE_EDGES // 2 + 1) * TCK}


def trained_codes(corner, report):
    """Block runs, the lane model and the logic's training on it at this corner.

    Returns the codes that the logic found, pin 0's where they are per pin
    because the transistor lane is pin 0, the model's parameters and the byte
    that the logic sends on pin 0 between bursts. Slicer trims are signed,
    -15 to +15, and come with the pins t4..t0 that the logic drives for them.
    """
    figures, values, found = model_bench.run(corner)
    report.update({name: figures[name] for name in ("cpu_block_runs_s", "cpu_model_s",
                                                    "cpu_training_s")})
    codes = {"pd": found["pd"], "odt": found["odt"], "vref": found["vref"][0],
             "trim_even": found["trim_even"][0], "trim_odd": found["trim_odd"][0],
             "strobe": found["strobe"], "gate": found["gate"], "slip": found["slip"][0],
             "trim_even_pins": found["pins_even"][0], "trim_odd_pins": found["pins_odd"][0]}
    for name, low, high in (("pd", 0, 31), ("odt", 0, 31), ("vref", 0, 63), ("trim_even", -15, 15),
                            ("trim_odd", -15, 15), ("strobe", 0, 63), ("gate", 0, 15),
                            ("slip", 0, 7)):
        if not low <= codes[name] <= high:
            raise BenchError(f"code {name} = {codes[name]} is outside {low} to {high}")
    report.update({f"{name}_code": value for name, value in codes.items() if "pins" not in name})
    report.update(model_wake_ns=figures["wake_ns"],
                  model_stat_eye_height_mv=figures["eye_height_mv"],
                  model_stat_eye_width_ui=figures["eye_width_ui"])
    idle_byte = figures["write_idle_byte"]
    report["write_idle_byte"] = idle_byte
    return codes, values, idle_byte


def strobe_timing(values, code):
    """Model's DRAM-to-gate strobe delay and strobe line delay at a code, in seconds."""
    lane = LaneModel(values)
    line = float(values["strobe"]["even_ps"][code]) - float(values["strobe"]["conv_ps"])
    return lane.gate_latency_ps * 1e-12, line * 1e-12

# ============================================================================
# Read burst
# ============================================================================

def read_burst(corner, sent, codes, timing, line_delay, idle_byte, report):
    wave = read_run(corner, sent, codes, timing, line_delay, idle_byte, "read_burst", report)
    received, word_count = words_from(wave, corner.vdd)

    # The logic drops the preamble word and takes each byte from the last slip samples
    # of one word and the first 8 - slip of the next, so bit 0 is sample 8 - slip.
    result = measure.compare_bits_at(sent, received, PREAMBLE_EDGES - codes["slip"])
    best = measure.compare_bits(sent, received, PREAMBLE_EDGES)       # slips of 0 to 8 bits
    report["read_errors"] = result.errors
    report["read_bits"] = result.compared
    report["read_words"] = word_count
    report["read_offset_bits"] = result.offset
    report["read_slip_bits"] = codes["slip"]
    report["read_best_slip_bits"] = PREAMBLE_EDGES - best.offset
    report["read_best_slip_errors"] = best.errors
    report["read_slip_mismatch_bits"] = abs(codes["slip"] - (PREAMBLE_EDGES - best.offset))

    # every strobe edge at the deserialiser's clock, inside and outside the burst
    time = wave["time"]
    clock = measure.crossings(time, wave["v(xlane.dqs_d)"], corner.vdd / 2, "both")
    if clock.size == 0:
        raise BenchError("no strobe edge reached the deserialiser")
    run, false = measure.strobe_burst_edges(clock, UI, PREAMBLE_EDGES + len(sent))
    report["read_strobe_edges"] = run
    report["read_false_edges"] = false

    # gate opening and closing against the strobe at the gate's input
    gate = wave["v(xlane.gate_open)"]
    opened = measure.crossings(time, gate, corner.vdd / 2, "rise")
    closed = measure.crossings(time, gate, corner.vdd / 2, "fall")
    if opened.size != 1 or closed.size != 1:
        raise BenchError(f"the gate opened {opened.size} and closed {closed.size} times")
    path = timing["strobe_path"]
    first_toggle = timing["t_burst"] - PREAMBLE_EDGES * UI + path
    release = timing["t_burst"] + len(sent) * UI + path
    rises = measure.crossings(time, wave["v(xlane.xrxdqs.dqs)"], corner.vdd / 2, "rise")
    rises = rises[(rises > first_toggle - UI / 2) & (rises < release - UI / 2)]
    if rises.size != (PREAMBLE_EDGES + len(sent)) // 2:
        raise BenchError(f"{rises.size} rising strobe edges reached the gate's input")
    # the static preamble is one tCK before the first rise, the release 2 UI after the last
    report["gate_open_after_static_ps"] = (opened[0] - rises[0] + TCK) * 1e12
    report["gate_open_before_first_edge_ps"] = (rises[0] - opened[0]) * 1e12
    report["gate_close_after_last_rise_ps"] = (closed[0] - rises[-1]) * 1e12
    report["gate_close_before_release_ps"] = (rises[-1] + 2 * UI - closed[0]) * 1e12

    # strobe pull-down gates with the serialiser's outputs held idle, beside the idle deck's
    report["read_dqs_driver_held_mv"] = 1e3 * max(wave["v(xlane.drvt)"].max(),
                                                  wave["v(xlane.drvc)"].max())

    # DQ pull-down gates, ser8 on the running phases with the logic's idle words
    report["read_dq_driver_max_mv"] = 1e3 * float(wave["v(xlane.drv)"].max())

    # eye at the slicer input
    diff = slicer_input(wave)
    t_burst = timing["t_burst"]
    t_first = measure.find_t_first(time, diff, sent, UI, 0.0, (t_burst, t_burst + 3e-9))
    eye = measure.eye(time, diff, UI, t_first, sent)
    report["read_t_first_ns"] = t_first * 1e9
    report["eye_height_mv"] = eye.height_mv
    report["eye_width_ui"] = eye.width_ui

    # byte read energy over the burst at the pad
    start = t_burst + channel_delay()
    stop = start + len(sent) * UI
    e_dq = sum(measure.energy_pj(time, -wave[name], volts, start, stop)
               for name, volts in (("i(vvdd_rx)", corner.vdd), ("i(vvddq_dq)", corner.vddq)))
    e_dqs = sum(measure.energy_pj(time, -wave[name], volts, start, stop)
                for name, volts in (("i(vvdd_dqs)", corner.vdd), ("i(vvddq_dqs)", corner.vddq)))
    report["read_energy_pj"] = measure.byte_read_energy_pj_per_bit(e_dq, e_dqs, len(sent))
    report["read_energy_dq_pj"] = e_dq
    report["read_energy_dqs_pj"] = e_dqs
    return wave, t_first


def even_capture(corner, wave, t_first, n_bits, setup_ps, threshold_mv, report):
    """Margin of the even slicer's output ahead of its retiming flop, over the burst's bits.

    The even slicer samples on dqs_d and rx_deser retimes its output on dqs_db.
    """
    result = capture.even_capture(wave["time"], wave["v(xlane.dqs_d)"], wave["v(xlane.dqs_db)"],
                                  wave["v(xlane.xrxdq.de)"], slicer_input(wave), corner.vdd,
                                  (t_first, t_first + n_bits * UI), setup_ps, threshold_mv)
    report["flop_setup_ps"] = setup_ps
    report["even_capture_margin_ps"] = result.margin_ps
    report["even_capture_input_mv"] = result.worst_input_mv
    report["even_capture_clock_to_q_ps"] = result.clock_to_q_ps
    report["even_input_min_mv"] = result.least_input_mv
    report["even_samples"] = result.samples
    report["even_transitions"] = result.transitions


def flop_setup(corner, report):
    setup = capture.flop_setup(corner)
    report["cpu_flop_setup_s"] = ngspice.cpu_seconds(corner.folder, "flop_setup")
    return setup


def channel_delay():
    from channel import build_channel
    return build_channel.channel_summary()["delay_ps"] * 1e-12


def trim_bits(pins):
    """Slicer trim pins t4..t0 as the logic's training drove them, checked as five bits."""
    pins = list(pins)
    if len(pins) != 5 or any(isinstance(bit, bool) or bit not in (0, 1) for bit in pins):
        raise BenchError(f"slicer trim pins {pins!r} are not five bits t4..t0")
    return pins


def codes_text(corner, codes):
    """Static code sources: unit trims, Vref, slicer trims, strobe and gate codes."""
    vdd = corner.vdd

    def sources(prefix, bits):
        width = len(bits)
        return [f"v{prefix}{b} {prefix}{b} 0 {vdd * v:g}" for b, v in zip(range(width - 1, -1, -1), bits)]

    lines = sources("p", bits_of(codes["pd"], 5))
    lines += sources("o", bits_of(codes["odt"], 5))
    lines += sources("v", bits_of(codes["vref"], 6))
    lines += sources("e", trim_bits(codes["trim_even_pins"]))
    lines += sources("f", trim_bits(codes["trim_odd_pins"]))
    lines += sources("c", bits_of(codes["strobe"], 6))
    lines += sources("g", bits_of(codes["gate"], 4))
    return "\n".join(lines) + "\n"


# ============================================================================
# Main
# ============================================================================

def main():
    corner = Corner(cells=CELLS)
    report = {}
    print(f"lane bench at {corner.name}: block runs, lane model and the logic's training on it, "
          f"then the transistor bursts at the codes that the logic found")

    # codes from the logic on the model at this corner
    codes, values, idle_byte = trained_codes(corner, report)
    strobe_path, line_delay = strobe_timing(values, codes["strobe"])

    # the word clock's phase after reset, shared by both bursts
    edges = wclk_edges(corner)
    sent = prbs.prbs7(BURST_BITS, seed=DATA_SEED)
    schedule = read_schedule(corner, edges, values)
    schedule["strobe_path"] = strobe_path
    report["gate_open_code0_ps"] = (schedule["t_open0"] - schedule["t_enable"]) * 1e12
    (corner.folder / "codes_write.sp").write_text(codes_text(corner, codes))

    # the write and read bursts run side by side, the short decks after the write
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(write_burst, corner, sent, edges, idle_byte, report),
                pool.submit(read_burst, corner, sent, codes, schedule, line_delay, idle_byte,
                            report),
                pool.submit(flop_setup, corner, report),
                pool.submit(dqs_idle, corner, codes, schedule["t_burst"], idle_byte, report)]
        results = [job.result() for job in jobs]
    wave, t_first = results[1]

    # the serialiser on the running phases in its own deck, the whole strobe burst in the read
    report["read_dqs_driver_max_mv"] = max(report["read_dqs_driver_idle_mv"],
                                           report["read_dqs_driver_held_mv"])
    threshold_mv = float(values["slicer"]["threshold_mv"][codes["trim_even"] + 15])
    even_capture(corner, wave, t_first, len(sent), results[2], threshold_mv, report)
    timing = {"write_t_first": report["write_t_first_ns"] * 1e-9,
              "read_t_first": report["read_t_first_ns"] * 1e-9}
    (corner.folder / "eye_timing.json").write_text(json.dumps(timing, indent=1) + "\n")

    # the model's eye on the burst's own pattern against the transistor eye
    start = cpu_now()
    neighbours = [prbs.prbs7(BURST_BITS, seed=seed) for seed in NEIGHBOUR_SEEDS]
    report.update(compare.comparison(values, sent, neighbours, codes,
                                     report["eye_height_mv"], report["eye_width_ui"]))
    report["cpu_model_comparison_s"] = cpu_now() - start

    # the AMI library's eyes through AMI_GetWave and AMI_Init on the same pattern, built in the run folder
    start = cpu_now()
    library = ami.build(corner.folder / "ami")
    report["cpu_ami_build_s"] = cpu_now() - start
    start = cpu_now()
    report.update(ami.comparison(values, sent, neighbours, codes,
                                 report["eye_height_mv"], report["eye_width_ui"], library))
    report["cpu_ami_comparison_s"] = cpu_now() - start

    # CPU by part; the rest is mostly reading waveforms and the eye arithmetic
    report["cpu_probes_s"] = ngspice.cpu_seconds(corner.folder, "wclk_probe")
    report["cpu_s"] = cpu_now()
    parts = [name for name in report if name.startswith("cpu_") and name != "cpu_s"]
    report["cpu_other_s"] = report["cpu_s"] - sum(report[name] for name in parts)
    report["cpu_burst_s_per_bit"] = (report["cpu_write_burst_s"]
                                     + report["cpu_read_burst_s"]) / (2 * BURST_BITS)
    report["cpu_s_per_bit"] = report["cpu_s"] / (2 * BURST_BITS)
    decks = {Path(log).stem: round(seconds, 2) for log, seconds in ngspice.CPU_SECONDS.items()
             if Path(log).parent == corner.folder.resolve()}
    (corner.folder / "cpu_by_deck.json").write_text(
        json.dumps(dict(sorted(decks.items(), key=lambda item: -item[1])), indent=1) + "\n")
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelBenchError, ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
