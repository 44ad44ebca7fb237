# ----------------------------------------------------------------------------
# blocks.py : block runs at one corner for the lane model
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from spicebench import measure, ngspice, waves
from model.decks import BenchError, bits_of, code_sources, pin_nodes, plain_deck, pwl, slicer_pins

UI = 625e-12
DRAM_OHM = 40.0
DRAM_EDGE = 80e-12
UNIT_CODES = 32
VREF_CODES = 64
VREF_MID_CODE = 32
STROBE_PROBE_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DRIFT_CODES = (0, 63)
SLICER_PROBE_CODES = (-15, -8, -7, -4, -2, -1, 0, 1, 2, 4, 7, 8, 15)
STEP_SAMPLE = 5e-12


# ============================================================================
# Parsing and checks
# ============================================================================

def value(values, name, low=-math.inf, high=math.inf):
    """A printed figure, present and within its plausible range."""
    if name not in values:
        raise BenchError(f"the run printed no {name}")
    number = values[name]
    if not math.isfinite(number) or not low <= number <= high:
        raise BenchError(f"{name} = {number} is outside {low} to {high}")
    return float(number)


def table(values, stem, count, low=-math.inf, high=math.inf):
    """Figures stem_0 .. stem_{count-1} as an array."""
    return np.array([value(values, f"{stem}_{index}", low, high) for index in range(count)])


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, any scale name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such output file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows do not match the header {lines[0]}")
    columns = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise BenchError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def run(corner, deck, outputs=()):
    try:
        return ngspice.run(deck, corner.folder, outputs=outputs)[1]
    except ngspice.SimulationError as error:
        raise BenchError(f"block run failed: {error}") from None


# ============================================================================
# Termination units per trim code
# ============================================================================

def unit_ohms(pad_v, current_a, pull, vddq):
    """Resistance of a unit from its pad voltage and the current into the pad source.

    ngspice gives a source's current positive into its + node. A pull-down
    unit draws current out of the pad source (negative), a pull-up pushes it in.
    """
    current = np.asarray(current_a, dtype=float)
    if pull == "down":
        volts, current = pad_v, -current
    elif pull == "up":
        volts = vddq - pad_v
    else:
        raise ValueError(f"pull must be 'down' or 'up', got {pull!r}")
    if np.any(current <= 0) or volts <= 0:
        raise BenchError(f"a pull-{pull} unit carries current the wrong way or none")
    return volts / current


def units(corner):
    """Resistance of one pull-down and one ODT unit per code, pad at 0.6 V and 0.84 V.

    Every unit hangs from one pad source through its own 0 V sense source, so
    each unit is instantiated once and the two pad levels are two operating points.
    """
    lines = [f"vvddq vddq 0 {corner.vddq:g}", f"vvdd vdd 0 {corner.vdd:g}", "vpad pad 0 0.6"]
    for code in range(UNIT_CODES):
        trim = " ".join("vdd" if bit else "0" for bit in bits_of(code, 5))
        lines += [f"vpd{code} pd{code} pad 0",
                  f"xpd{code} pd{code} vdd {trim} vddq 0 tx_pd_unit",
                  f"vod{code} od{code} pad 0",
                  f"xod{code} od{code} vdd {trim} vddq 0 odt_unit"]
    control = []
    for label, pad in (("lo", 0.6), ("hi", 0.84)):
        control += [f"alter vpad dc = {pad}", "op"]
        for code in range(UNIT_CODES):
            control += [f"let pd_{label}_a_{code} = i(vpd{code})",
                        f"let odt_{label}_a_{code} = i(vod{code})",
                        f"print pd_{label}_a_{code} odt_{label}_a_{code}"]
    deck = plain_deck(corner, "units.sp", "termination units per trim code", "\n".join(lines),
                      "\n".join(control))
    values = run(corner, deck)
    result = {}
    for label, pad, volts in (("lo", 0.6, "0v6"), ("hi", 0.84, "0v84")):
        for kind, pull in (("pd", "down"), ("odt", "up")):
            current = table(values, f"{kind}_{label}_a", UNIT_CODES, -1.0, 1.0)
            ohms = unit_ohms(pad, current, pull, corner.vddq)
            if np.any(ohms < 50) or np.any(ohms > 2000):
                raise BenchError(f"{kind} unit resistance outside 50 to 2000 ohm at {pad} V")
            result[f"{kind}_ohm_{volts}"] = np.round(ohms, 3).tolist()
    return result


ZQ_OFFSET_SPAN_V = 0.02
ZQ_OFFSET_STEPS = 8                     # 0.16 mV, well under a code's step at the pad node
ZQ_OFFSET_STEP_PS = 20                  # gave the 5 ps limit's offsets at all three corners


def zq_comparator(corner):
    """Input offset of the ZQ comparator against VDDQ/2 on its first decision (mV), by bisection.

    The pad is driven through 120 ohm, the pad node's impedance, and reaches
    the comparator through the pad's protection, as in the calibration loop.
    Without mismatch samples this is the offset of the schematic at the corner.
    """
    half = corner.vddq / 2
    lines = [f"vvdd vdd 0 {corner.vdd:g}", f"vvddq vddq 0 {corner.vddq:g}",
             f"vin src 0 {half:g}", "rin src pad 120",
             "xesd pad vddq 0 pad_esd", "xesdr pad in vdd 0 rx_esd",
             f"vclk clks 0 pulse(0 {corner.vdd:g} 1n 100p 100p 4.9n 10n)", "rclk clks clk 1k",
             "xcomp in clk q vdd vddq 0 zq_comp", "cq q 0 5f"]
    control = [f"let low = {-ZQ_OFFSET_SPAN_V:g}", f"let high = {ZQ_OFFSET_SPAN_V:g}",
               "let ends_ok = 0", "let trial = 0",
               f"while trial < {ZQ_OFFSET_STEPS + 2}",
               "  if trial = 0", "    let offset = low", "  else",
               "    if trial = 1", "      let offset = high", "    else",
               "      let offset = (low + high) / 2", "    end", "  end",
               f"  let vin_now = {half:.6f} + offset", "  alter vin dc = $&vin_now",
               f"  tran 5p 4n 0 {ZQ_OFFSET_STEP_PS}p", "  let decision = v(q)[length(v(q)) - 1]",
               "  if trial = 0",
               f"    if decision < {corner.vdd / 2:g}", "      let ends_ok = ends_ok + 1", "    end",
               "  else", "    if trial = 1",
               f"      if decision > {corner.vdd / 2:g}", "        let ends_ok = ends_ok + 1",
               "      end", "    else",
               f"      if decision > {corner.vdd / 2:g}", "        let high = offset", "      else",
               "        let low = offset", "      end", "    end", "  end",
               "  destroy all", "  let trial = trial + 1", "end",
               "let offset_mv = 500 * (low + high)", "print ends_ok offset_mv"]
    deck = plain_deck(corner, "zq_comp.sp", "ZQ comparator offset by bisection", "\n".join(lines),
                      "\n".join(control))
    values = run(corner, deck)
    if value(values, "ends_ok", 0, 2) != 2:
        raise BenchError(f"zq_comp does not flip within +-{ZQ_OFFSET_SPAN_V * 1e3:g} mV")
    return value(values, "offset_mv", -1e3 * ZQ_OFFSET_SPAN_V, 1e3 * ZQ_OFFSET_SPAN_V)


# ============================================================================
# Vref ladder per code
# ============================================================================

def vref_ladder(corner):
    """Vref of the ladder at every code (V)."""
    lines = [f"vvddq vddq 0 {corner.vddq:g}"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(6)]
    lines += ["xladder c5 c4 c3 c2 c1 c0 vref vddq 0 vref_ladder"]
    control = []
    for code in range(VREF_CODES):
        for bit in range(6):
            control.append(f"alter vc{bit} dc = {corner.vddq * ((code >> bit) & 1):g}")
        control += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}", "destroy all"]
    deck = plain_deck(corner, "vref.sp", "vref ladder per code", "\n".join(lines),
                      "\n".join(control))
    values = run(corner, deck)
    levels = table(values, "vref", VREF_CODES, 0.3, 1.3)
    if np.any(np.diff(levels) <= 0):
        raise BenchError("the Vref ladder is not monotonic")
    return levels.tolist()


# ============================================================================
# Preamp transfer, bandwidth and noise
# ============================================================================

def preamp(corner, odt_code):
    """DC transfer of the preamp against the pad, its bandwidth and noise.

    The noise is integrated from 1 MHz to 20 GHz at the slicer input, and
    referred to the pad through the small-signal gain.

    The pad is terminated by the four ODT units and driven from 50 ohm; the
    preamp is loaded by both slicers in reset, as in the lane.
    """
    vdd = corner.vdd
    odt = " ".join("vdd" if bit else "0" for bit in bits_of(odt_code, 5))

    # source level that puts the pad near Vref code 32 against 60 ohm of ODT
    pad_source = (0.705 * corner.vddq * (50 + 60) - corner.vddq * 50) / 60
    lines = [f"vvdd vdd 0 {vdd:g}", f"vvddq vddq 0 {corner.vddq:g}",
             *code_sources("c", VREF_MID_CODE, 6, corner.vddq),
             "xladder c5 c4 c3 c2 c1 c0 vref vddq 0 vref_ladder",
             "xbias vdd nbias vdd 0 rx_bias",
             f"vpad src 0 dc {pad_source:g} ac 1",
             "rsrc src pad 50",
             *[f"xodt{unit} pad vdd {odt} vddq 0 odt_unit" for unit in range(4)],
             "cw_pad pad 0 80f",
             "xesd pad vddq 0 pad_esd", "xesdr pad gate vdd 0 rx_esd",
             "xpre gate vref vdd nbias outp outn vdd 0 rx_preamp",
             "xeven outp outn 0 qe qeb 0 0 0 0 0 vdd 0 rx_slicer",
             "xodd outp outn 0 qo qob 0 0 0 0 0 vdd 0 rx_slicer",
             "cw_outp outp 0 5f", "cw_outn outn 0 5f"]
    control = ["op",
               "let vref_v = v(vref)", "print vref_v",
               "let outcm_v = (v(outp) + v(outn)) / 2", "print outcm_v",
               "destroy all",
               "dc vpad -0.8 1.6 0.01",
               "set wr_singlescale", "set wr_vecnames",
               "let pad_v = v(pad)", "let out_v = v(outp) - v(outn)",
               "wrdata preamp_dc.txt pad_v out_v",
               "destroy all",
               "ac dec 40 1e6 20e9",
               "let gain = vm(outp, outn) / vm(pad)",
               "let gain_db = db(gain)",
               "let dc_gain = gain[0]", "print dc_gain",
               "let gain_rel = gain_db - db(dc_gain)",
               "meas ac bandwidth when gain_rel = -3 fall = 1",
               "let bandwidth_ghz = bandwidth / 1e9", "print bandwidth_ghz",
               "destroy all",
               "noise v(outp, outn) vpad dec 20 1meg 20g",
               "setplot noise2",
               "let noise_out_mv = 1e3 * onoise_total", "print noise_out_mv"]
    deck = plain_deck(corner, "preamp.sp", "preamp transfer, bandwidth and noise",
                      "\n".join(lines), "\n".join(control))
    values = run(corner, deck, outputs=["preamp_dc.txt"])
    columns = read_columns(corner.folder / "preamp_dc.txt", ["pad_v", "out_v"])

    vref = value(values, "vref_v", 0.3, 1.3)
    pad = columns["pad_v"]
    out = columns["out_v"]
    if np.any(np.diff(pad) <= 0):
        raise BenchError("the pad voltage of the preamp sweep does not rise with the source")
    gain = value(values, "dc_gain", 0.5, 50)
    noise = value(values, "noise_out_mv", 0.0, 100)
    return {"vref_v": vref,
            "input_mv": ((pad - vref) * 1e3).tolist(),
            "output_mv": (out * 1e3).tolist(),
            "output_cm_v": value(values, "outcm_v", 0.2, 1.3),
            "small_signal_gain": gain,
            "bandwidth_ghz": value(values, "bandwidth_ghz", 0.1, 50),
            "noise_out_mv_rms": noise,
            "noise_in_uv_rms": 1e3 * noise / gain}


# ============================================================================
# Channel and pads
# ============================================================================

def pad_loads(pad, odt, pd, tag):
    """Everything on a controller pad during a read: protection, ODT on, drivers off, wiring.

    The four ODT units and the six pull-down units are one instance each with m,
    as in the lane's levels, so ngspice evaluates each kind once. The receiver's
    gate is node gate{tag}, behind the secondary protection.
    """
    return ([f"xesd{tag} {pad} vddq 0 pad_esd", f"xesdr{tag} {pad} gate{tag} vdd 0 rx_esd",
             f"xodt{tag} {pad} vdd {odt} vddq 0 odt_unit m=4",
             f"xpd{tag} {pad} drv{tag} {pd} vddq 0 tx_pd_unit m=6",
             f"vdrv{tag} drv{tag} 0 0", f"cw_pad_rx{tag} {pad} 0 40f",
             f"cw_pad_tx{tag} {pad} 0 40f"])


def dram_driver(name, node, changes):
    """Bench POD pull-down of 40 ohm with 80 ps edges; changes are (time, on) pairs."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, on in changes:
        points += [(time, level), (time + DRAM_EDGE, float(on))]
        level = float(on)
    return [f"v{name}c {name}c 0 {pwl(points)}",
            f"b{name} {node} 0 i = v({node}) / {DRAM_OHM:g} * v({name}c)"]


CHECK_DRIVERS = {"dq": ((0.5e-9, 1), (4.5e-9, 0)),
                 "n1": ((8.5e-9, 1), (12.5e-9, 0)),
                 "n2": ((16.5e-9, 1), (20.5e-9, 0))}
CHECK_STOP = 24.5e-9


def dq_check(corner, odt_code, pd_code, vref_v):
    """Transistor DQ pad and slicer input for one zero of the victim, then of each neighbour.

    The model is held against this run: its pad and slicer input for the same
    drivers must agree with these waveforms.
    """
    odt = " ".join("vdd" if bit else "0" for bit in bits_of(odt_code, 5))
    pd = " ".join("vdd" if bit else "0" for bit in bits_of(pd_code, 5))
    lines = [f"vvdd vdd 0 {corner.vdd:g}", f"vvddq vddq 0 {corner.vddq:g}",
             *pad_loads("dq", odt, pd, "q"),
             "xbias vdd nbias vdd 0 rx_bias",
             f"vvref vrefs 0 {vref_v:g}", "rvref vrefs vref 1k", "cvref vref 0 0.8p",
             "xpre gateq vref vdd nbias outp outn vdd 0 rx_preamp",
             "xeven outp outn 0 qe qeb 0 0 0 0 0 vdd 0 rx_slicer",
             "xodd outp outn 0 qo qob 0 0 0 0 0 vdd 0 rx_slicer",
             "cw_outp outp 0 5f", "cw_outn outn 0 5f",
             "xch dq dq_dram n1 n1_dram n2 n2_dram channel_dq",
             "rctl_n1 n1 vddq 60", "rctl_n2 n2 vddq 60",
             "xesd_n1 n1 vddq 0 pad_esd", "xesd_n2 n2 vddq 0 pad_esd",
             *dram_driver("dram", "dq_dram", CHECK_DRIVERS["dq"]),
             *dram_driver("nb1", "n1_dram", CHECK_DRIVERS["n1"]),
             *dram_driver("nb2", "n2_dram", CHECK_DRIVERS["n2"]),
             ".include channel/channel.sp",
             f".tran {STEP_SAMPLE * 1e12:g}p {CHECK_STOP * 1e9:g}n 0 20p"]
    control = ["run", "set wr_singlescale", "set wr_vecnames",
               "let slicer_in = v(outp) - v(outn)",
               "linearize", "wrdata dq_check.txt v(dq) slicer_in"]
    deck = plain_deck(corner, "dq_check.sp", "DQ pad and slicer input, one zero on each line",
                      "\n".join(lines), "\n".join(control))
    run(corner, deck, outputs=["dq_check.txt"])
    wave = waves.read_wrdata(corner.folder / "dq_check.txt", ["v(dq)", "slicer_in"],
                             t_stop=CHECK_STOP)
    grid = STEP_SAMPLE * np.arange(int(round(CHECK_STOP / STEP_SAMPLE)))
    return {"sample_ps": STEP_SAMPLE * 1e12, "vref_v": vref_v,
            "drivers_ns": {line: [[1e9 * t, on] for t, on in changes]
                           for line, changes in CHECK_DRIVERS.items()},
            "pad_v": np.round(np.interp(grid, wave["time"], wave["v(dq)"]), 5).tolist(),
            "slicer_in_mv": np.round(1e3 * np.interp(grid, wave["time"], wave["slicer_in"]),
                                     2).tolist()}


INJECTION_AMPS = 0.010                  # near the DRAM driver's current at the low level
INJECTION_WINDOW = 6.0e-9


def injection(corner, odt_code, pd_code, line, name):
    """Response of the channel and the controller's pads to a current step at one DRAM end.

    The DRAM ends are open, as with every driver off, and the controller pads
    carry their read-time loads. Returns the voltages of the probed nodes less
    their idle level, per ampere (ohm), sampled from the step, and their
    settled values from an operating point with the current held on.
    """
    odt = " ".join("vdd" if bit else "0" for bit in bits_of(odt_code, 5))
    pd = " ".join("vdd" if bit else "0" for bit in bits_of(pd_code, 5))
    start = 0.2e-9
    tstop = start + INJECTION_WINDOW
    node, probes = {"dq": ("dq_dram", ("dq_dram", "dq")),
                    "n1": ("n1_dram", ("dq",)),
                    "n2": ("n2_dram", ("dq",)),
                    "dqs": ("dqs_t_dram", ("dqs_t_dram", "dqs_t"))}[line]
    step = pwl([(0.0, 0.0), (start, 0.0), (start + 10e-12, INJECTION_AMPS)])
    lines = [f"vvdd vdd 0 {corner.vdd:g}", f"vvddq vddq 0 {corner.vddq:g}",
             "xbias vdd nbias vdd 0 rx_bias",
             *pad_loads("dq", odt, pd, "q"),
             f"vvref vrefs 0 {0.705 * corner.vddq:g}", "rvref vrefs vref 1k", "cvref vref 0 0.8p",
             "xpre gateq vref vdd nbias outp outn vdd 0 rx_preamp",
             "cw_outp outp 0 25f", "cw_outn outn 0 25f",
             "xch dq dq_dram n1 n1_dram n2 n2_dram channel_dq",
             "rctl_n1 n1 vddq 60", "rctl_n2 n2 vddq 60",
             "xesd_n1 n1 vddq 0 pad_esd", "xesd_n2 n2 vddq 0 pad_esd",
             f"istep {node} 0 {step}", f"ihold {node} 0 dc 0",
             ".include channel/channel.sp",
             f".tran {STEP_SAMPLE * 1e12:g}p {tstop * 1e9:g}n 0 20p"]
    if line == "dqs":
        lines += [*pad_loads("dqs_t", odt, pd, "t"),
                  "xprs gatet dqs_c vdd nbias ampp ampn vdd 0 rx_preamp",
                  f"vdqs_c dqs_cs 0 {corner.vddq:g}", "rdqs_c dqs_cs dqs_c 1k",
                  "camp ampp 0 8f", "camn ampn 0 8f",
                  "xcht dqs_t dqs_t_dram channel_line"]
    control = ["op"] + [f"let idle_{probe} = v({probe})" for probe in probes] + \
              [f"print idle_{probe}" for probe in probes] + \
              ["destroy all", f"alter ihold dc = {INJECTION_AMPS:g}", "op"] + \
              [f"let settled_{probe} = v({probe})" for probe in probes] + \
              [f"print settled_{probe}" for probe in probes] + \
              ["destroy all", "alter ihold dc = 0", "run", "set wr_singlescale", "set wr_vecnames",
               "linearize", f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes)]
    deck = plain_deck(corner, f"{name}.sp", f"channel response to a current step at {node}",
                      "\n".join(lines), "\n".join(control))
    values = run(corner, deck, outputs=[f"{name}.txt"])
    wave = waves.read_wrdata(corner.folder / f"{name}.txt", [f"v({p})" for p in probes],
                             t_stop=tstop)
    grid = start + STEP_SAMPLE * np.arange(int(round(INJECTION_WINDOW / STEP_SAMPLE)))
    responses = {}
    for probe in probes:
        idle = value(values, f"idle_{probe}", 0.0, 1.5)
        settled = value(values, f"settled_{probe}", 0.0, 1.5)
        trace = np.interp(grid, wave["time"], wave[f"v({probe})"])
        responses[probe] = {"ohm": np.round((trace - idle) / INJECTION_AMPS, 4).tolist(),
                            "settled_ohm": (settled - idle) / INJECTION_AMPS,
                            "idle_v": idle}
    return responses


# ============================================================================
# Strobe path per code, at the corner's and the other temperature
# ============================================================================

def strobe_path(corner, codes, header=None, name="strobe_path"):
    """Strobe preamp output to slicer clock, both edges, at each code (ps).

    The DQS pads are driven differentially at POD levels through 50 ohm, one
    high UI after a static low, as in the preamble. Delays run from the zero
    crossing of the strobe preamp's output to the rising slicer clock (dqs_d
    for the rising strobe edge, dqs_db for the falling one).
    """
    vdd, vddq = corner.vdd, corner.vddq
    low = 0.4 * vddq
    edge_t = 0.5e-9
    true = [(0.0, low), (edge_t, low), (edge_t + DRAM_EDGE, vddq),
            (edge_t + UI, vddq), (edge_t + UI + DRAM_EDGE, low)]
    comp = [(t, vddq + low - v) for t, v in true]
    lines = [f"vvdd vdd 0 {vdd:g}",
             f"vpt dqs_ts 0 {pwl(true)}", "rpt dqs_ts dqs_t 50",
             f"vpc dqs_cs 0 {pwl(comp)}", "rpc dqs_cs dqs_c 50",
             f"vvddq vddq 0 {vddq:g}",
             "xesdt dqs_t vddq 0 pad_esd", "xesdc dqs_c vddq 0 pad_esd",
             "xesdrt dqs_t gate_t vdd 0 rx_esd", "xesdrc dqs_c gate_c vdd 0 rx_esd",
             "xbias vdd nbias vdd 0 rx_bias",
             "xrx gate_t gate_c vdd nbias dqs vdd 0 dqs_rx",
             "xgate dqs vdd gated gatedb vdd 0 dqs_gate",
             "xdly gated dqs_d dqs_db c5 c4 c3 c2 c1 c0 vdd 0 dqs_delay",
             "cw_dqs_d dqs_d 0 45f", "cw_dqs_db dqs_db 0 45f"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(6)]
    half = vdd / 2
    control = []
    for code in codes:
        for bit in range(6):
            control.append(f"alter vc{bit} dc = {vdd * ((code >> bit) & 1):g}")
        tstop = 3.5 + 0.04 * code
        control += [f"tran 20p {tstop:g}n",
                    "let amp = v(xrx.ampp) - v(xrx.ampn)",
                    "meas tran amp_rise when amp = 0 rise = 1",
                    "meas tran amp_fall when amp = 0 fall = 1",
                    f"meas tran clk_even when v(dqs_d) = {half:g} rise = 1",
                    f"meas tran clk_odd when v(dqs_db) = {half:g} rise = 1",
                    f"let even_ps_{code} = 1e12 * (clk_even - amp_rise)",
                    f"let odd_ps_{code} = 1e12 * (clk_odd - amp_fall)",
                    f"print even_ps_{code} odd_ps_{code}"]
        if code == codes[0]:
            control += [f"meas tran conv when v(dqs) = {half:g} rise = 1",
                        "let conv_ps = 1e12 * (conv - amp_rise)", "print conv_ps"]
        control.append("destroy all")
    deck = plain_deck(corner, f"{name}.sp", "strobe path per code", "\n".join(lines),
                      "\n".join(control), header=header,
                      levels=("dqs_delay", "dqs_rx"))
    values = run(corner, deck)
    even = {code: value(values, f"even_ps_{code}", 20, 8000) for code in codes}
    odd = {code: value(values, f"odd_ps_{code}", 20, 8000) for code in codes}
    return even, odd, value(values, "conv_ps", 1, 2000)


def code_table(measured):
    """Delay at all 64 codes from code 0, the single-bit codes and code 63.

    Each code is the sum of its bits' increments over code 0. The sum misses
    the measured code 63 by a few ps (more at slow), so that error is shared
    out in proportion to each code's summed increment, which makes codes 0,
    the single bits and 63 exact. Returns the table and the error at code 63
    before it was shared out.
    """
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        if code not in measured:
            raise ValueError(f"the strobe table needs code {code}")
    increments = np.array([measured[1 << bit] - measured[0] for bit in range(6)])
    summed = np.array([sum(increments[bit] for bit in range(6) if (code >> bit) & 1)
                       for code in range(64)])
    error = float(measured[63] - measured[0] - summed[63])
    if summed[63] <= 0:
        raise ValueError("the strobe delay does not grow from code 0 to code 63")
    weight = summed / summed[63]
    shared = np.where(np.isin(np.arange(64), (1, 2, 4, 8, 16, 32)), 0.0, weight * error)
    return measured[0] + summed + shared, error


# ============================================================================
# Slicer threshold per signed trim code
# ============================================================================

LOOP_CLOCKS = 12
LOOP_FIRST_MV = 14.0                    # step of the first clock
LOOP_RATIO = 0.7                        # step of each clock against the one before
LOOP_SETTLED_MV = 1.0                   # largest movement over the last clock
GUESS_COMPRESSION = 0.013               # share of the trim step lost per code of size
SLICER_CLOCK = 1.25e-9


def slicer_guess_mv(code, mv_per_code):
    """Design estimate of the threshold at a signed code, compressed toward code 15."""
    return mv_per_code * code * (1 - GUESS_COMPRESSION * abs(code))


def loop_reach_mv():
    """Largest distance from the start guess that the search loop can cover."""
    return LOOP_FIRST_MV / math.log(1 / LOOP_RATIO)


def loop_level(values, index, code):
    """Level of one search loop over its last clock, from its start guess (mV).

    The loop must have settled. code names the loop in the error.
    """
    level = value(values, f"level_mv_{index}", -500, 500)
    movement = value(values, f"movement_mv_{index}", 0, 1000)
    if movement > LOOP_SETTLED_MV:
        raise BenchError(f"slicer code {code}: the search did not settle "
                         f"(it moved {movement:.2f} mV over its last clock)")
    return level


def loop_switched(values, index, count, vdd):
    """True when the last count decisions of a search loop, printed as q_N_K, were not all alike.

    A loop that has found its threshold switches every clock or two, and one
    that has run out of reach decides the same way at every clock.
    """
    decisions = {value(values, f"q_{index}_{clock}", -0.1 * vdd, 1.1 * vdd) > vdd / 2
                 for clock in range(count)}
    return len(decisions) == 2


def loop_threshold(values, index, code, guess_mv):
    """Threshold of one search loop from its level over the last clock (mV)."""
    level = loop_level(values, index, code)
    if abs(level) > 0.9 * loop_reach_mv():
        raise BenchError(f"slicer code {code}: the threshold is {level:+.1f} mV from the "
                         f"start guess, at the edge of the search's reach")
    return level + guess_mv


def slicer_loops(corner, output_cm_v, pins, guesses_mv, name="slicer_trim.sp",
                 title="slicer threshold per trim code", decisions=0, clock_each=False):
    """One search loop for each slicer instance, at its trim pins t4..t0 and start guess (mV).

    Each slicer's differential input is integrated down while it decides 1 and
    up while it decides 0, through the preamp's 2.2 kohm output resistance. The
    step shrinks by LOOP_RATIO each clock, so the loop is a binary search with
    some overlap between steps, which lets a later step undo a wrong decision.
    The input starts at the guess, and its mean over the last clock, less the
    guess, is printed as level_mv_N with its movement over that clock. With
    decisions, q at the end of each of that many last clocks is printed too, as
    q_N_K. With clock_each, every slicer has its own clock resistor and wiring,
    so that its clock edge does not depend on how many slicers the deck holds.

    A ratio of 0.6 over 9 clocks ended up to 1 mV away from a 24-clock search at
    slow, and 0.7 over 12 clocks stays within 0.4 mV of it.
    """
    pins, guesses_mv = list(pins), list(guesses_mv)
    if not pins or len(pins) != len(guesses_mv):
        raise BenchError(f"{len(pins)} pin settings against {len(guesses_mv)} guesses")
    vdd = corner.vdd
    gain = LOOP_FIRST_MV * 1e-3 * 1e-12 / ((vdd / 2) * SLICER_CLOCK)      # A/V into 1 pF
    start = 0.5e-9
    tstop = start + LOOP_CLOCKS * SLICER_CLOCK
    average_from = tstop - SLICER_CLOCK
    decay = SLICER_CLOCK / math.log(1 / LOOP_RATIO)
    shrink = f"exp(-(time - {start:g}) / {decay:g})"
    lines = [f"vvdd vdd 0 {vdd:g}",
             f"vclk clks 0 pulse(0 {vdd:g} {start * 1e9:g}n 40p 40p 585p {SLICER_CLOCK * 1e9:g}n)",
             f"vcm cm 0 {output_cm_v:g}"]
    if not clock_each:
        lines[2:2] = ["rclk clks clk 100", "cclk clk 0 20f"]
    for index, (setting, guess_mv) in enumerate(zip(pins, guesses_mv)):
        guess = guess_mv * 1e-3
        clock = "clk"
        if clock_each:
            clock = f"clk{index}"
            lines += [f"rclk{index} clks {clock} 100", f"cclk{index} {clock} 0 20f"]
        lines += [f"cint{index} lvl{index} 0 1p", f"rint{index} lvl{index} 0 1g",
                  f"bint{index} lvl{index} 0 i = (time > {start:g} ? 1 : 0) * {gain:g} * "
                  f"{shrink} * (v(q{index}) - {vdd / 2:g})",
                  f"bp{index} sp{index} 0 v = v(cm) + (v(lvl{index}) + {guess:g}) / 2",
                  f"bn{index} sn{index} 0 v = v(cm) - (v(lvl{index}) + {guess:g}) / 2",
                  f"rp{index} sp{index} inp{index} 2.2k", f"rn{index} sn{index} inn{index} 2.2k",
                  f"cp{index} inp{index} 0 10f", f"cn{index} inn{index} 0 10f",
                  f"x{index} inp{index} inn{index} {clock} q{index} qb{index} "
                  f"{pin_nodes(setting)} vdd 0 rx_slicer",
                  f"cq{index} q{index} 0 5f", f"cqb{index} qb{index} 0 5f"]

    # The 20 ps step limit holds each threshold within 0.3 mV; at 50 ps it moved by 0.8 mV.
    control = [f"tran 20p {tstop * 1e9:g}n"]
    for index in range(len(pins)):
        window = f"from = {average_from:g} to = {tstop:g}"
        control += [f"meas tran mean{index} avg v(lvl{index}) {window}",
                    f"meas tran low{index} min v(lvl{index}) {window}",
                    f"meas tran high{index} max v(lvl{index}) {window}",
                    f"let level_mv_{index} = 1e3 * mean{index}",
                    f"let movement_mv_{index} = 1e3 * (high{index} - low{index})",
                    f"print level_mv_{index} movement_mv_{index}"]
        for clock in range(decisions):
            at = tstop - clock * SLICER_CLOCK - 50e-12
            control += [f"meas tran q_{index}_{clock} find v(q{index}) at = {at:g}"]
    deck = plain_deck(corner, name, title, "\n".join(lines), "\n".join(control))
    return run(corner, deck)


def slicer_thresholds(corner, output_cm_v, guess_mv_per_code, codes=SLICER_PROBE_CODES):
    """Input threshold of the slicer at each signed code, one search loop each (mV).

    Each search starts at a guess from the design's trim step.
    """
    guesses = {code: slicer_guess_mv(code, guess_mv_per_code) for code in codes}
    values = slicer_loops(corner, output_cm_v, [slicer_pins(code) for code in codes],
                          [guesses[code] for code in codes])
    return {code: loop_threshold(values, index, code, guesses[code])
            for index, code in enumerate(codes)}


def slicer_table(measured):
    """Threshold at every signed code -15..15 (mV), index 0 for code -15.

    The trim capacitors' offsets do not add linearly (code 15 gives less than
    the sum of its bits), so each side's codes are read off a curve: the sum of
    the code's single-bit steps, mapped through the measured values at codes 7
    and 15.
    """
    needed = (-15, -8, -7, -4, -2, -1, 0, 1, 2, 4, 7, 8, 15)
    for code in needed:
        if code not in measured:
            raise ValueError(f"the slicer table needs code {code}")
    zero = measured[0]
    table_mv = []
    for code in range(-15, 16):
        side = 1 if code >= 0 else -1
        steps = [measured[side * (1 << bit)] - zero for bit in range(4)]

        def linear(magnitude):
            return sum(steps[bit] for bit in range(4) if (magnitude >> bit) & 1)

        points = sorted([(0.0, 0.0)] + [(steps[bit], steps[bit]) for bit in range(4)]
                        + [(linear(m), measured[side * m] - zero) for m in (7, 15)],
                        key=lambda point: side * point[0])
        sums = np.array([side * point[0] for point in points])
        values = np.array([point[1] for point in points])
        table_mv.append(float(zero + np.interp(side * linear(abs(code)), sums, values)))
    return table_mv


# ============================================================================
# Start-up of bias, receivers and Vref
# ============================================================================

STARTUP_DRIFT_WINDOW = 200e-9


def startup_settled(values, vddq):
    """Fail when a start-up level still moves over the last 200 ns of the run.

    Each ready time is taken against the level at the end of the run, so that
    level must have settled to a tenth of the band it is judged in.
    """
    half_lsb_mv = 0.5 * 0.4 * vddq / 63 * 1e3
    checks = (("nbias_drift",   0.01,        "nbias"),
              ("out_drift",     0.1,         "the receiver output"),
              ("vref_drift_mv", half_lsb_mv, "Vref"))
    for name, band, what in checks:
        if value(values, name, 0) > 0.1 * band:
            raise BenchError(f"{what} is still settling at the end of the start-up run "
                             f"({name} = {values[name]:.3g})")


def startup(corner, odt_code):
    """Enable to ready of the bias and receiver, and Vref settling after a full-scale code step.

    Enable and the code step come together at 20 ns, as at wake. The pad sits
    at its low level, so the preamp output must swing from zero to its full
    negative value. Ready is the last entry into 1% of nbias's final value, 10%
    of the preamp output's and half an LSB of Vref's.
    """
    vdd, vddq = corner.vdd, corner.vddq
    odt = " ".join("vdd" if bit else "0" for bit in bits_of(odt_code, 5))
    wake = 20e-9
    tstop = 1020e-9
    enable = pwl([(0, 0), (wake, 0), (wake + 100e-12, vdd)])
    code = pwl([(0, 0), (wake, 0), (wake + 100e-12, vddq)])
    lines = [f"vvdd vdd 0 {vdd:g}", f"vvddq vddq 0 {vddq:g}",
             f"vens ens 0 {enable}", "rens ens en 200",
             *[f"vc{bit} cs{bit} 0 {code}" for bit in range(6)],
             *[f"rc{bit} cs{bit} c{bit} 200" for bit in range(6)],
             "xladder c5 c4 c3 c2 c1 c0 vref vddq 0 vref_ladder",
             "xbias en nbias vdd 0 rx_bias",
             f"vpad pads 0 {0.4 * vddq:g}", "rpad pads pad 40",
             f"xodt pad vdd {odt} vddq 0 odt_unit m=4",
             "xesd pad vddq 0 pad_esd", "xesdr pad gate vdd 0 rx_esd",
             "xpre gate vref en nbias outp outn vdd 0 rx_preamp",
             f"vcm cm 0 {0.7 * vddq:g}",
             "xdqs cm cm en nbias dsp dsn vdd 0 rx_preamp",
             "cw_outp outp 0 15f", "cw_outn outn 0 15f", "cdsp dsp 0 15f", "cdsn dsn 0 15f"]
    final = tstop - 10e-9
    earlier = final - STARTUP_DRIFT_WINDOW
    control = [f"tran 50p {tstop * 1e9:g}n 0 4n",
               f"meas tran nbias_end find v(nbias) at = {final:g}",
               "let outd = v(outp) - v(outn)",
               f"meas tran out_end find outd at = {final:g}",
               f"meas tran vref_end find v(vref) at = {final:g}",
               f"meas tran nbias_before find v(nbias) at = {earlier:g}",
               f"meas tran out_before find outd at = {earlier:g}",
               f"meas tran vref_before find v(vref) at = {earlier:g}",
               "let nbias_drift = abs(nbias_end - nbias_before) / abs(nbias_end)",
               "let out_drift = abs(out_end - out_before) / abs(out_end)",
               "let vref_drift_mv = 1e3 * abs(vref_end - vref_before)",
               "print nbias_drift out_drift vref_drift_mv",
               "let nbias_error = abs(v(nbias) - nbias_end) / abs(nbias_end)",
               "let out_error = abs(outd - out_end) / abs(out_end)",
               "let vref_error = abs(v(vref) - vref_end)",
               "meas tran bias_ready when nbias_error = 0.01 cross = last",
               "meas tran rx_ready when out_error = 0.1 cross = last",
               f"meas tran vref_settled when vref_error = {0.5 * 0.4 * vddq / 63:g} cross = last",
               f"let bias_ns = 1e9 * (bias_ready - {wake:g})",
               f"let receiver_ns = 1e9 * (rx_ready - {wake:g})",
               f"let vref_ns = 1e9 * (vref_settled - {wake:g})",
               "let out_end_mv = 1e3 * out_end",
               "print bias_ns receiver_ns vref_ns out_end_mv"]
    deck = plain_deck(corner, "startup.sp", "bias, receiver and Vref start-up", "\n".join(lines),
                      "\n".join(control))
    values = run(corner, deck)
    startup_settled(values, vddq)
    return {"bias_ns": value(values, "bias_ns", 0, 3000),
            "receiver_ns": value(values, "receiver_ns", 0, 3000),
            "vref_ns": value(values, "vref_ns", 0, 3000),
            "receiver_output_mv": value(values, "out_end_mv", -2000, -100)}


# ============================================================================
# Read gate opening after the read command
# ============================================================================

TCK = 1.25e-9
WORD_CLOCK = 4 * TCK
WCLK_LOAD = "20f"                       # the word-clock pins of the packing logic
GATE_LAUNCH = 300e-12                   # clock-to-q of the packing logic's flip-flops
GATE_ENABLE_WORDS = 3                   # read command's wclk edge to the logic's gate enable
RESET_RELEASE = 2e-9


def steps(changes, initial, rise):
    """PWL points of a signal that takes level v at time t for each (t, v)."""
    points = [(0.0, initial)]
    level = initial
    for time, level_next in changes:
        if level_next == level:
            continue
        points += [(time, level), (time + rise, level_next)]
        level = level_next
    return points


def reset_source(vdd):
    """Reset of the serialisers, released at RESET_RELEASE through 100 ohm."""
    return [f"vrstb rstbs 0 {pwl(steps([(RESET_RELEASE, vdd)], 0.0, 50e-12))}",
            "rrstb rstbs rstb 100"]


def clock_phases():
    """The four 800 MHz phases through 50 ohm, with 50 ps edges, as in the lane's decks."""
    return [".include benches/clock_phases.sp", "xck ck0 ck90 ck180 ck270 clock_phases"]


def wclk_edges(corner, tstop=21e-9):
    """Rising edges of the word clock after reset, from the serialiser alone.

    The run holds three word-clock periods after the latest first edge that the
    write burst may take, RESET_RELEASE + 2 ns + 5 ns.
    """
    vdd = corner.vdd
    lines = [f"vvdd vdd 0 {vdd:g}", *clock_phases(), *reset_source(vdd),
             ".include spice/ser8.sp",
             "xser vdd vdd vdd vdd vdd vdd vdd vdd ck0 ck180 rstb q wclk vdd 0 ser8",
             "cq q 0 15f", f"cwclk wclk 0 {WCLK_LOAD}"]
    control = [f"tran 5p {tstop * 1e9:g}n 0 20p", "set wr_singlescale", "set wr_vecnames",
               "wrdata wclk_probe.txt v(wclk)"]
    deck = plain_deck(corner, "wclk_probe.sp", "word clock phase after reset", "\n".join(lines),
                      "\n".join(control))
    run(corner, deck, outputs=["wclk_probe.txt"])
    wave = waves.read_wrdata(corner.folder / "wclk_probe.txt", ["v(wclk)"], t_stop=tstop)
    edges = measure.crossings(wave["time"], wave["v(wclk)"], vdd / 2, "rise")
    edges = edges[edges > RESET_RELEASE]
    if edges.size == 0:
        raise BenchError("no word-clock edge after the serialiser's reset")
    return edges


def gate_launch(edges):
    """The word-clock edge that launches the logic's gate enable in the lane's read deck.

    The read deck holds no word clock, so the launch is moved back by whole tCK to
    the first cycle after the reset, which keeps its phase to the four clocks.
    """
    launch = float(edges[0])
    return launch - math.floor((launch - RESET_RELEASE - TCK) / TCK) * TCK


def gate_open_time(corner, t_enable):
    """Opening instant of the gate timing cell at code 0, for an enable at t_enable."""
    vdd = corner.vdd
    lines = [f"vvdd vdd 0 {vdd:g}", *clock_phases(), *reset_source(vdd),
             ".include spice/gate_ctl.sp",
             f"ven ens 0 {pwl(steps([(t_enable - 50e-12, vdd)], 0.0, 100e-12))}",
             "ren ens en 100", f"cen en 0 {WCLK_LOAD}",
             "xctl en ck0 ck90 ck180 ck270 rstb 0 0 0 0 open restartb vdd 0 gate_ctl",
             "vlow low 0 0", "xgate low open gated gatedb vdd 0 dqs_gate",
             "crst restartb 0 10f"]
    tstop = t_enable + 4e-9
    control = [f"tran 5p {tstop * 1e9:.3f}n 0 20p",
               f"meas tran t_open when v(open)={vdd / 2:g} rise=1",
               "let open_ps = t_open * 1e12", "print open_ps"]
    deck = plain_deck(corner, "gate_open.sp", "gate opening at code 0", "\n".join(lines),
                      "\n".join(control))
    values = run(corner, deck)
    if "open_ps" not in values:
        raise BenchError("the gate timing cell never opened")
    return values["open_ps"] * 1e-12


def gate_opening(corner):
    """The gate cell's opening at code 0 after the enable and after the read command (ps).

    The logic raises the gate enable GATE_ENABLE_WORDS word clocks after the
    wclk edge that takes the read command, GATE_LAUNCH after that edge.
    """
    launch = gate_launch(wclk_edges(corner))
    t_enable = launch + GATE_LAUNCH
    after_enable = gate_open_time(corner, t_enable) - t_enable
    if not 0 < after_enable < 4e-9:
        raise BenchError(f"the gate opened {after_enable * 1e12:.0f} ps after its enable")
    return {"launch_ps": launch * 1e12,
            "open_after_enable_ps": after_enable * 1e12,
            "open_after_command_ps": (GATE_ENABLE_WORDS * WORD_CLOCK + GATE_LAUNCH
                                      + after_enable) * 1e12}
