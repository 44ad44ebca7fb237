# ----------------------------------------------------------------------------
# lane.py : lane model of the byte for training and wake
# ----------------------------------------------------------------------------

import json
from collections import OrderedDict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import waveform

PINS = 8
SIDE_CODES = range(-15, 16)
CASE_KEYS = {"zq_reference_open", "zq_pad_offset_codes", "pin_skew_ui", "pin_narrow_ui",
             "slicer_offset_mv", "strobe_drift_ps", "drift_start_ns", "drift_ramp_ns",
             "window_shift_codes", "dram_latency_ck"}
CODE_KEYS = {"pd", "odt", "vref", "trim_even", "trim_odd", "strobe", "gate"}
WAVE_CACHE = 96


@dataclass(frozen=True)
class ReadResult:
    words: np.ndarray                   # (8, n_words, 8) uint8, sample j of a word at index j
    edges: int                          # strobe edges that reached the deserialiser


# ============================================================================
# Case and code checks
# ============================================================================

def check_case(case):
    case = dict(case or {})
    unknown = set(case) - CASE_KEYS
    if unknown:
        raise ValueError(f"unknown case keys: {', '.join(sorted(unknown))}")
    for key in ("pin_skew_ui", "pin_narrow_ui"):
        if key in case and len(case[key]) != PINS:
            raise ValueError(f"{key} needs one value a pin")
    if "dram_latency_ck" in case and int(case["dram_latency_ck"]) != case["dram_latency_ck"]:
        raise ValueError("dram_latency_ck is a whole number of clock cycles")
    if "slicer_offset_mv" in case:
        offsets = case["slicer_offset_mv"]
        if set(offsets) != {"even", "odd"} or any(len(offsets[k]) != PINS for k in offsets):
            raise ValueError("slicer_offset_mv needs 'even' and 'odd' lists of eight values")
    if ("drift_start_ns" in case or "drift_ramp_ns" in case) and "strobe_drift_ps" not in case:
        raise ValueError("drift_start_ns and drift_ramp_ns need strobe_drift_ps")
    return case


def check_codes(codes):
    missing = CODE_KEYS - set(codes)
    extra = set(codes) - CODE_KEYS
    if missing or extra:
        raise ValueError(f"codes: missing {sorted(missing)}, unknown {sorted(extra)}")
    for name, low, high in (("pd", 0, 31), ("odt", 0, 31), ("strobe", 0, 63), ("gate", 0, 15)):
        if not low <= int(codes[name]) <= high:
            raise ValueError(f"{name} code {codes[name]} is outside {low}..{high}")
    for name, low, high in (("vref", 0, 63), ("trim_even", -15, 15), ("trim_odd", -15, 15)):
        values = [int(v) for v in codes[name]]
        if len(values) != PINS or not all(low <= v <= high for v in values):
            raise ValueError(f"{name} needs eight codes in {low}..{high}")


# ============================================================================
# Lane model
# ============================================================================

class LaneModel:
    """Eight DQ pins and the strobe, from one corner's block runs."""

    def __init__(self, parameters, case=None):
        self.parameters = parameters
        self.case = check_case(case)
        design = parameters["design"]
        self.ui_ps = float(design["ui_ps"])
        self.vddq_mv = 1e3 * float(parameters["corner"]["vddq"])

        # ZQ
        units = parameters["units"]
        self.pd_ohm = np.array(units["pd_ohm_0v6"], dtype=float)
        self.odt_ohm = np.array(units["odt_ohm_0v6"], dtype=float)
        self.reference_ohm = float(design["zq_reference_ohm"])
        self.comparator_mv = 0.5 * self.vddq_mv + float(parameters["zq"]["comparator_offset_mv"])
        self.pad_threshold_mv = self._pad_threshold()

        # read path
        self.vref_mv = 1e3 * np.array(parameters["vref_v"], dtype=float)
        self.slicer_mv = np.array(parameters["slicer"]["threshold_mv"], dtype=float)
        mismatch = parameters["mismatch"]
        self.skew_ps = np.array(mismatch["pin_skew_ps"], dtype=float)
        offsets = self.case.get("slicer_offset_mv", mismatch["slicer_offset_mv"])
        self.offset_mv = {side: np.array(offsets[side], dtype=float) for side in ("even", "odd")}
        if "pin_skew_ui" in self.case:
            self.skew_ps = self.skew_ps + self.ui_ps * np.array(self.case["pin_skew_ui"], float)

        # A narrowed pin's even and odd slicers sample that far apart, so its
        # pass window over both parities shrinks by the same amount.
        self.narrow_ps = self.ui_ps * np.array(self.case.get("pin_narrow_ui", [0.0] * PINS), float)

        channel = parameters["channel"]
        self.channel = channel
        self.sample_ps = float(channel["sample_ps"])
        self.high_mv = 1e3 * float(channel["dq_pad"]["idle_v"])
        self.measured_odt_code = int(channel["odt_code"])
        self.dram_ohm = float(design["dram_ohm"])
        self.edge_ps = float(design["dram_edge_ps"])
        self.preamp = parameters["preamp"]
        self._currents = OrderedDict()
        self._waves = OrderedDict()

        # strobe timing from the DRAM's edge to each slicer clock
        strobe = parameters["strobe"]
        self.strobe_amp_ps = self._strobe_preamp_delays()
        self.even_ps = self.strobe_amp_ps["rise"] + np.array(strobe["even_ps"], dtype=float)
        self.odd_ps = self.strobe_amp_ps["fall"] + np.array(strobe["odd_ps"], dtype=float)
        self.gate_latency_ps = self.strobe_amp_ps["rise"] + float(strobe["conv_ps"])

    @classmethod
    def from_file(cls, path, case=None):
        return cls(json.loads(Path(path).read_text()), case)

    # ========================================================================
    # ZQ comparators
    # ========================================================================

    def _pad_node_mv(self, pd_code):
        """ZQ pad node: the pull-down replica against the reference to VDDQ."""
        ohm = np.interp(pd_code, np.arange(self.pd_ohm.size), self.pd_ohm)
        return self.vddq_mv * ohm / (self.reference_ohm + ohm)

    def _pad_threshold(self):
        """Pad-node comparator threshold; a case may move its crossing between codes."""
        if "zq_pad_offset_codes" not in self.case:
            return self.comparator_mv
        codes = np.arange(self.pd_ohm.size)
        nodes = self._pad_node_mv(codes)
        crossing = float(np.interp(-self.comparator_mv, -nodes, codes))
        target = round(crossing) + float(self.case["zq_pad_offset_codes"])
        return float(self._pad_node_mv(target))

    def zq_pad_high(self, pd_code):
        if not 0 <= int(pd_code) < self.pd_ohm.size:
            raise ValueError(f"pull-down code {pd_code} is outside 0..31")
        if self.case.get("zq_reference_open"):
            return False
        return bool(self._pad_node_mv(int(pd_code)) > self.pad_threshold_mv)

    def zq_inner_high(self, pu_code, pd_code):
        for code in (pu_code, pd_code):
            if not 0 <= int(code) < self.odt_ohm.size:
                raise ValueError(f"unit code {code} is outside 0..31")
        pull_down = self.pd_ohm[int(pd_code)]
        pull_up = self.odt_ohm[int(pu_code)]
        return bool(self.vddq_mv * pull_down / (pull_up + pull_down) > self.comparator_mv)

    def zq_search(self):
        """Codes nearest each crossing, as the calibration should find them."""
        node = np.array([self._pad_node_mv(code) for code in range(self.pd_ohm.size)])
        pd_code = int(np.argmin(abs(node - self.pad_threshold_mv)))
        inner = self.vddq_mv * self.pd_ohm[pd_code] / (self.odt_ohm + self.pd_ohm[pd_code])
        return pd_code, int(np.argmin(abs(inner - self.comparator_mv)))

    # ========================================================================
    # Start-up
    # ========================================================================

    def startup_ns(self):
        """Bias, receivers and Vref start together, so the slowest sets the time."""
        startup = self.parameters["startup"]
        return float(max(startup["bias_ns"], startup["receiver_ns"], startup["vref_ns"]))

    # ========================================================================
    # Waveforms
    # ========================================================================

    def _current(self, bits, grid, line="dq", skew_ps=0.0):
        """The DRAM pull-down's current for one pin's pattern (A), cached."""
        key = (line, np.asarray(bits, dtype=np.uint8).tobytes(), round(float(skew_ps), 3),
               float(grid[0]), grid.size)
        if key not in self._currents:
            dram = self.channel[f"{line}_dram"]
            control = waveform.driver_control(bits, self.ui_ps, self.edge_ps, grid, skew_ps)
            self._currents[key] = waveform.driver_current(
                control, self.dram_ohm, dram["ohm"], dram["settled_ohm"], dram["idle_v"],
                self.sample_ps)
            if len(self._currents) > WAVE_CACHE:
                self._currents.popitem(last=False)
        self._currents.move_to_end(key)
        return self._currents[key]

    def _response(self, current, name):
        node = self.channel[name]
        return 1e3 * waveform.line_response(current, node["ohm"], node["settled_ohm"],
                                            self.sample_ps)

    def _strobe_preamp_delays(self):
        """DRAM strobe edge to the zero crossing of the strobe preamp's output (ps).

        DQS_t and DQS_c run the read preamble (one tCK static, then toggling)
        through the strobe line, and a toggling edge in the middle is timed.
        """
        toggles = 12
        true = np.array([0, 0] + [1, 0] * (toggles // 2), dtype=np.uint8)
        grid = self.sample_ps * np.arange(int((true.size + 8) * self.ui_ps / self.sample_ps))
        pads = [self._response(self._current(pattern, grid, "dqs"), "dqs_pad")
                for pattern in (true, 1 - true)]
        diff = pads[0] - pads[1]
        out = waveform.preamp(diff, 0.0, self.preamp["input_mv"], self.preamp["output_mv"],
                              self.preamp["bandwidth_ghz"], self.sample_ps)
        delays = {}
        for name, index in (("rise", 2 + toggles // 2), ("fall", 3 + toggles // 2)):
            launch = index * self.ui_ps
            inside = grid > launch
            delays[name] = waveform.crossing(grid[inside], out[inside], 0.0, name) - launch
        return delays

    def slicer_wave(self, bits, neighbours, vref_code, odt_code, skew_ps=0.0, start_ps=None,
                    stop_ps=None):
        """Slicer input of one pin (mV) on a time grid from the DRAM's launch of bit 0 (ps)."""
        bits = np.asarray(bits, dtype=np.uint8)
        start_ps = -12.0 * self.ui_ps if start_ps is None else start_ps
        stop_ps = (bits.size + 12) * self.ui_ps if stop_ps is None else stop_ps
        key = (bits.tobytes(), tuple(np.asarray(n, dtype=np.uint8).tobytes() for n in neighbours),
               int(vref_code), int(odt_code), round(float(skew_ps), 3), start_ps, stop_ps)
        if key in self._waves:
            self._waves.move_to_end(key)
            return self._waves[key]

        grid = start_ps + self.sample_ps * np.arange(int(round((stop_ps - start_ps) / self.sample_ps)))

        # pad: own driver, then each neighbour's crosstalk
        pad = self._response(self._current(bits, grid, "dq", skew_ps), "dq_pad")
        for side, pattern in zip(("n1", "n2"), neighbours):
            pad += self._response(self._current(pattern, grid, "dq", skew_ps), f"{side}_pad")
        pad = self.high_mv + self._swing_scale(odt_code) * pad

        out = waveform.preamp(pad, self.vref_mv[int(vref_code)], self.preamp["input_mv"],
                              self.preamp["output_mv"], self.preamp["bandwidth_ghz"],
                              self.sample_ps)
        self._waves[key] = (grid, out)
        if len(self._waves) > WAVE_CACHE:
            self._waves.popitem(last=False)
        return grid, out

    def _swing_scale(self, odt_code):
        """Pad swing at an ODT code relative to the code the steps were taken at."""
        def swing(code):
            odt = self.parameters["units"]["odt_ohm_0v6"][int(code)] / 4
            dram = self.parameters["design"]["dram_ohm"]
            return odt / (odt + dram)
        return swing(odt_code) / swing(self.measured_odt_code)

    # ========================================================================
    # Strobe and gate
    # ========================================================================

    def _strobe_delay(self, table, code, time_ns):
        """DRAM edge to slicer clock at a strobe code, with the case's window shift and drift."""
        code = code - float(self.case.get("window_shift_codes", 0))
        if code >= 0:
            path = np.interp(code, np.arange(table.size), table)
        else:
            path = table[0] + code * (table[-1] - table[0]) / (table.size - 1)
        return path + self._drift_ps(time_ns)

    def _drift_ps(self, time_ns):
        if "strobe_drift_ps" not in self.case:
            return 0.0
        start = float(self.case.get("drift_start_ns", 0.0))
        ramp = float(self.case.get("drift_ramp_ns", 0.0))
        if time_ns < start:
            return 0.0
        share = 1.0 if ramp <= 0 else min(1.0, (time_ns - start) / ramp)
        return share * float(self.case["strobe_drift_ps"])

    def gate_window(self):
        """Gate codes whose window passes every edge of a long burst and nothing else."""
        edges = int(self.parameters["design"]["preamble_edges"]) + 144
        return [g for g in range(self.parameters["design"]["gate_codes"])
                if self._edges_through_gate(g, edges) == (0, edges, 0, 0)]

    def _edges_through_gate(self, gate_code, edges):
        """Leading edges lost, edges before the close, false edges at the opening and close.

        Times run from the DRAM's launch of bit 0. The static preamble reaches the
        gate input from one tCK before the first toggling edge; the gate opens the
        read alignment before that edge's launch, plus one step a code, and the
        cell closes it exactly one enable later, one UI an edge of the burst.
        A later DRAM launches its burst a whole tCK later against the gate.
        """
        design = self.parameters["design"]
        preamble = int(design["preamble_edges"])
        tck_ps = 2.0 * self.ui_ps
        first_launch = -preamble * self.ui_ps
        opening = first_launch - float(self.parameters["gate"]["read_alignment_ps"]) + \
            gate_code * float(design["gate_step_ps"]) - \
            tck_ps * int(self.case.get("dram_latency_ck", 0))
        closing = opening + edges * self.ui_ps
        arrivals = first_launch + np.arange(edges) * self.ui_ps + self.gate_latency_ps
        static_arrival = arrivals[0] - float(design["preamble_static_ps"])
        postamble_end = arrivals[-1] + 0.5 * tck_ps

        false_open = int(opening < static_arrival)
        lost = 0 if false_open else int(np.sum(arrivals[:preamble] < opening))
        lost += lost % 2
        before_close = int(np.sum(arrivals < closing))
        false_close = int(closing > postamble_end)
        return lost, before_close, false_open, false_close

    # ========================================================================
    # Read burst
    # ========================================================================

    def read_burst(self, bits, codes, time_ns=0.0, offset_ps=0.0):
        """Deserialiser words of one read; offset_ps moves every sampling instant (margin scans).

        The gate enable lasts the burst's own words, preamble word included.
        offset_ps may be one value or one a pin.
        """
        bits = np.asarray(bits)
        if bits.ndim != 2 or bits.shape[0] != PINS or bits.shape[1] < 8:
            raise ValueError("bits must be an (8, N) array")
        if not np.all(np.isin(bits, (0, 1))):
            raise ValueError("bits must hold only 0 and 1")
        bits = bits.astype(np.uint8)
        check_codes(codes)
        design = self.parameters["design"]
        preamble = int(design["preamble_edges"])
        n_bits = bits.shape[1]

        # edges launched by the DRAM, then the gate
        launches = (np.arange(preamble + n_bits) - preamble) * self.ui_ps
        lost, before_close, false_open, false_close = self._edges_through_gate(
            int(codes["gate"]), launches.size)
        kept = np.arange(lost, max(lost, before_close))

        # sampling instants of each slicer
        offsets = np.broadcast_to(np.asarray(offset_ps, dtype=float), (PINS,))
        even = self._strobe_delay(self.even_ps, int(codes["strobe"]), time_ns)
        odd = self._strobe_delay(self.odd_ps, int(codes["strobe"]), time_ns)
        parity = kept % 2
        stop = (n_bits + 24) * self.ui_ps

        samples = np.zeros((PINS, false_open + kept.size + false_close), dtype=np.uint8)
        for pin in range(PINS):
            half = 0.5 * self.narrow_ps[pin]
            instants = launches[kept] + offsets[pin] + np.where(parity == 0, even + half, odd - half)
            if instants.size and instants.max() > stop - 2 * self.ui_ps:
                raise ValueError("a sampling instant falls past the modelled waveform")
            neighbours = [bits[p] for p in (pin - 1, pin + 1) if 0 <= p < PINS]
            grid, wave = self.slicer_wave(bits[pin], neighbours, codes["vref"][pin], codes["odt"],
                                          self.skew_ps[pin], stop_ps=stop)
            level = np.interp(instants, grid, wave)
            threshold = np.where(
                parity == 0,
                self.slicer_mv[int(codes["trim_even"][pin]) + 15] + self.offset_mv["even"][pin],
                self.slicer_mv[int(codes["trim_odd"][pin]) + 15] + self.offset_mv["odd"][pin])
            decided = (level > threshold).astype(np.uint8)

            # a false edge from the floating strobe samples the idle pad, which is high
            samples[pin] = np.concatenate((np.ones(false_open, dtype=np.uint8), decided,
                                           np.ones(false_close, dtype=np.uint8)))

        count = samples.shape[1]
        n_words = count // 8
        words = samples[:, :8 * n_words].reshape(PINS, n_words, 8)
        return ReadResult(words=words, edges=int(count))

    # ========================================================================
    # Figures
    # ========================================================================

    def sampling_delay_ps(self, code, parity="even"):
        """DRAM edge to slicer clock at a strobe code (ps)."""
        table = self.even_ps if parity == "even" else self.odd_ps
        return float(self._strobe_delay(table, code, 0.0))
