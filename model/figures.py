# ----------------------------------------------------------------------------
# figures.py : eye, BER estimate, drift and margin of the lane model
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from spicebench import measure, prbs
from model import stateye, waveform

BURST_BITS = 144
DATA_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x35, 0x5A)


@dataclass(frozen=True)
class Window:
    first:  int                         # first passing strobe code
    last:   int                         # last passing strobe code
    centre: int
    slip:   int


# ============================================================================
# Pulse responses of the channel model
# ============================================================================

def pad_pulses(lane):
    """Pad response (mV) to one zero bit of the own line and of a neighbour, among ones."""
    lead = 4
    bits = np.ones(lead + stateye.FAR_CURSORS + 8, dtype=np.uint8)
    bits[lead] = 0
    grid = lane.sample_ps * np.arange(int(bits.size * lane.ui_ps / lane.sample_ps))
    current = lane._current(bits, grid, "dq")
    start = int(round(lead * lane.ui_ps / lane.sample_ps))
    own = lane._response(current, "dq_pad")[start:]
    crosstalk = [lane._response(current, f"{side}_pad")[start:] for side in ("n1", "n2")]
    return own, crosstalk


def data_crossing_ps(lane, vref_code=32):
    """DRAM launch of an isolated edge to the zero crossing at the slicer input (ps)."""
    bits = np.array([1] * 4 + [0] * 8 + [1] * 8, dtype=np.uint8)
    grid, wave = lane.slicer_wave(bits, [], vref_code, lane.measured_odt_code,
                                  start_ps=0.0, stop_ps=bits.size * lane.ui_ps)
    fall = waveform.crossing(grid, wave, 0.0, "fall") - 4 * lane.ui_ps
    rise = waveform.crossing(grid[grid > 12 * lane.ui_ps], wave[grid > 12 * lane.ui_ps],
                             0.0, "rise") - 12 * lane.ui_ps
    return 0.5 * (fall + rise)


# ============================================================================
# Statistical eye
# ============================================================================

def statistical_eye(lane, vref_code=32, phases_per_ui=stateye.PHASES_PER_UI):
    """Statistical eye at the slicer input with the preamp's noise and the stated jitter."""
    design = lane.parameters["design"]
    own, crosstalk = pad_pulses(lane)
    vref = lane.vref_mv[vref_code]
    preamp = lane.preamp

    def through_preamp(pad_mv):
        return waveform.preamp(pad_mv, vref, preamp["input_mv"], preamp["output_mv"],
                               preamp["bandwidth_ghz"], lane.sample_ps)

    phases = np.arange(-0.5, 1.5, 1.0 / phases_per_ui)
    samples = stateye.slicer_samples(own, crosstalk, lane.high_mv, vref, through_preamp,
                                     lane.sample_ps, lane.ui_ps, data_crossing_ps(lane, vref_code),
                                     phases)
    return stateye.statistical_eye(samples, phases, lane.ui_ps,
                                   noise_mv=float(preamp["noise_out_mv_rms"]),
                                   jitter_ps=float(design["random_jitter_ps_rms"]),
                                   target=float(design["ber_target"]))


# ============================================================================
# Replayed pattern and strobe window
# ============================================================================

def burst_patterns(n_bits=BURST_BITS):
    return (prbs.prbs7(n_bits, seed=DATA_SEED),
            [prbs.prbs7(n_bits, seed=seed) for seed in NEIGHBOUR_SEEDS])


def replay_eye(lane, bits, neighbours, vref_code, odt_code):
    """Eye height (mV) and width (UI) at the slicer input on one pattern, as the lane measures it."""
    grid, wave = lane.slicer_wave(bits, neighbours, vref_code, odt_code)
    time = grid * 1e-12
    ui = lane.ui_ps * 1e-12
    search = (0.0, 3e-9)
    t_first = measure.find_t_first(time, wave * 1e-3, bits, ui, 0.0, search)
    eye = measure.eye(time, wave * 1e-3, ui, t_first, bits)
    return eye.height_mv, eye.width_ui


PIN_SEEDS = (0x7F, 0x35, 0x5A, 0x11, 0x22, 0x33, 0x44, 0x55)


def pass_map(lane, pin=0, vref_code=32, trim=0):
    """Whether one pin reads PRBS7 bursts without error at each strobe code, and its slip."""
    pattern = np.array([prbs.prbs7(BURST_BITS, seed=seed) for seed in PIN_SEEDS])
    bits = pattern[pin]
    pd, odt = lane.zq_search()
    gate = lane.gate_window()[1]
    passing = []
    slips = []
    for code in range(64):
        codes = dict(pd=pd, odt=odt, vref=[vref_code] * 8, trim_even=[trim] * 8,
                     trim_odd=[trim] * 8, strobe=code, gate=gate)
        stream = lane.read_burst(pattern, codes).words[pin, 1:, :].ravel()
        errors = [np.count_nonzero(stream[:BURST_BITS - 8] != bits[slip:slip + BURST_BITS - 8])
                  for slip in range(8)]
        passing.append(min(errors) == 0)
        slips.append(int(np.argmin(errors)))
    return passing, slips


def strobe_window(lane, pin=0, vref_code=32, trim=0):
    """Passing strobe codes of one pin on PRBS7 bursts, at the first whole window."""
    passing, slips = pass_map(lane, pin, vref_code, trim)
    runs = []
    start = None
    for code, ok in enumerate(passing + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            runs.append((start, code - 1))
            start = None
    # the first whole window, else the widest one cut by the sweep
    whole = [run for run in runs if run[0] > 0 and run[1] < 63]
    if not runs:
        raise ValueError("no strobe code reads the burst without error")
    first, last = whole[0] if whole else max(runs, key=lambda run: run[1] - run[0])
    centre = (first + last) // 2
    return Window(first=first, last=last, centre=centre, slip=slips[centre])


# ============================================================================
# Drift and margin
# ============================================================================

def drift_ps(lane, code):
    """Strobe path at the other end of the temperature range less at the corner's, at a code."""
    strobe = lane.parameters["strobe"]
    drift = strobe["drift"]
    values = []
    for parity in ("even", "odd"):
        here = {int(c): v for c, v in strobe[f"measured_{parity}_ps"].items()}
        there = {int(c): v for c, v in drift[f"{parity}_ps"].items()}
        low, high = min(there), max(there)
        share = (code - low) / (high - low)
        values.append((1 - share) * (there[low] - here[low]) + share * (there[high] - here[high]))
    return max(values, key=abs)


TEMPERATURE_SLEW_C_PER_MS = 1.0        # design assumption for the re-centre interval


def margins_ps(lane, code, pin=0, vref_code=32, step_ps=2.0):
    """Sampling margin early and late of a strobe code, found by moving the sampling instant."""
    pattern = np.array([prbs.prbs7(BURST_BITS, seed=seed) for seed in PIN_SEEDS])
    bits = pattern[pin]
    pd, odt = lane.zq_search()
    codes = dict(pd=pd, odt=odt, vref=[vref_code] * 8, trim_even=[0] * 8, trim_odd=[0] * 8,
                 strobe=code, gate=lane.gate_window()[1])

    def passes(offset):
        stream = lane.read_burst(pattern, codes, offset_ps=offset).words[pin, 1:, :].ravel()
        return any(np.array_equal(stream[:BURST_BITS - 8], bits[slip:slip + BURST_BITS - 8])
                   for slip in range(8))

    if not passes(0.0):
        return 0.0, 0.0
    result = []
    for sense in (-1.0, 1.0):
        inside, outside = 0.0, lane.ui_ps
        while outside - inside > step_ps:
            middle = 0.5 * (inside + outside)
            if passes(sense * middle):
                inside = middle
            else:
                outside = middle
        result.append(inside)
    return tuple(result)


def pin_stream(words, pin, slip):
    """Samples of one pin from bit 0 at a slip, the preamble word's last slip samples kept."""
    first = words[pin, 0, 8 - slip:] if slip else words[pin, 0, :0]
    return np.concatenate((first, words[pin, 1:, :].reshape(-1)))


def pin_margins_ui(lane, codes, slips, time_ns=0.0, step_ps=2.5):
    """Early and late sampling margin of every pin at its stored slip, in UI.

    Every pin's sampling instants are moved together, early then late, in
    steps of step_ps, until the pin's PRBS7 burst no longer reads clean at
    its slip. The waveform is noise-free, so neither the preamp's noise nor
    random jitter is taken off. A pin that fails at the codes has 0 both sides.
    """
    pattern = np.array([prbs.prbs7(BURST_BITS, seed=seed) for seed in PIN_SEEDS])
    pins = pattern.shape[0]

    def clean(offset):
        words = lane.read_burst(pattern, codes, time_ns=time_ns, offset_ps=offset).words
        result = []
        for pin in range(pins):
            samples = pin_stream(words, pin, int(slips[pin]))
            result.append(samples.size >= BURST_BITS and
                          bool(np.array_equal(samples[:BURST_BITS], pattern[pin])))
        return np.array(result)

    at_centre = clean(0.0)
    margins = np.zeros((pins, 2))
    for side, sense in enumerate((-1.0, 1.0)):
        open_pins = at_centre.copy()
        steps = 0
        while open_pins.any() and steps * step_ps < lane.ui_ps:
            steps += 1
            passing = clean(sense * steps * step_ps)
            ended = open_pins & ~passing
            margins[ended, side] = (steps - 1) * step_ps
            open_pins &= passing
        margins[open_pins, side] = steps * step_ps
    return [tuple(float(value) / lane.ui_ps for value in row) for row in margins]


def margin_after_drift_ps(early, late, drift):
    """Margin left on the side that the drift moves the sampling instant towards."""
    return (late if drift > 0 else early) - abs(drift)


def recentre_interval_us(early, late, drift, temp_span_c):
    """Time for the drift to use up the margin, at the assumed temperature slew."""
    margin = late if drift > 0 else early
    drift_per_ms = abs(drift) / temp_span_c * TEMPERATURE_SLEW_C_PER_MS
    return 1e3 * margin / drift_per_ms if drift_per_ms > 0 else float("inf")


# ============================================================================
# Model against its check run
# ============================================================================

def check_errors(lane, check):
    """Largest pad error (mV) and RMS slicer-input error (mV) against the transistor check run."""
    sample = float(check["sample_ps"])
    measured_pad = 1e3 * np.array(check["pad_v"])
    grid = sample * np.arange(measured_pad.size)
    dram = lane.channel["dq_dram"]
    pad = np.full(grid.size, lane.high_mv)
    for line, node in (("dq", "dq_pad"), ("n1", "n1_pad"), ("n2", "n2_pad")):
        control = np.zeros(grid.size)
        for (start, on), (stop, _) in zip(check["drivers_ns"][line][::2], check["drivers_ns"][line][1::2]):
            control += np.clip((grid - 1e3 * start) / lane.edge_ps, 0, 1) - \
                np.clip((grid - 1e3 * stop) / lane.edge_ps, 0, 1)
        current = waveform.driver_current(control, lane.dram_ohm, dram["ohm"], dram["settled_ohm"],
                                          dram["idle_v"], sample)
        pad += lane._response(current, node)
    slicer = waveform.preamp(pad, 1e3 * float(check["vref_v"]), lane.preamp["input_mv"],
                             lane.preamp["output_mv"], lane.preamp["bandwidth_ghz"], sample)
    measured_slicer = np.array(check["slicer_in_mv"])
    return {"pad_mv": float(np.max(abs(pad - measured_pad))),
            "slicer_mv": float(np.sqrt(np.mean((slicer - measured_slicer) ** 2)))}
