# ----------------------------------------------------------------------------
# logic_bench.py : bench DRAM, lane model and APB around phy_byte
# ----------------------------------------------------------------------------

import hashlib
import json
import logging
import os
import random
from collections import OrderedDict
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotbext.apb import ApbBus, ApbHost

from model.decks import slicer_code
from model.lane import LaneModel


WORD_NS = 5.0                   # rclk and wclk period
READ_LATENCY_NS = 20.0          # read command to the first word's rclk edge
TCK_NS = 1.25                   # DRAM clock
BURST_BITS = 144
SHORT_BITS = 16
PINS = 8
PIN_SKEW_NS = (0.0, 0.9, 1.7, 2.6, 0.4, 1.3, 2.2, 3.1)
MAX_WORDS = 24                  # playback words a pin, logic_tb.sv
WRITE_LEAD = 1                  # wclk periods from write_valid to its data word
POLL_NS = 100.0                 # SWEEP poll, well under one strobe code's three reads

# ============================================================================
# Registers
# ============================================================================

CONTROL, ENABLE, STATUS, TIMEOUT = 0x00, 0x04, 0x08, 0x0C
WAKE, PERIODIC, CYCLES = 0x10, 0x14, 0x18
UNITS, STROBE, SLIP = 0x20, 0x24, 0x28
PIN_CODES, PIN_EDGES = 0x40, 0x60
SWEEP, LIMITED = 0x80, 0x88

TRAIN, WAKE_UP, IDLE, USER_READ, USER_SHORT = 1, 2, 4, 8, 16

STEP_WRITE, STEP_ZQ, STEP_GATE, STEP_STROBE, STEP_VREF = 1, 2, 4, 8, 16
ALL_STEPS = 31

AT = {1: "zq", 2: "write", 3: "gate", 4: "strobe", 5: "vref", 6: "trim", 7: "wake", 8: "periodic"}
CAUSE = {1: "time-out", 2: "none found", 3: "range", 4: "no switch", 5: "gate check",
         6: "strobe check"}



def apb_host(dut):
    """APB host on the byte's port, quiet, with no wait state allowed and PSLVERR checked."""
    host = ApbHost(ApbBus.from_entity(dut), dut.clk, timeout_max=1, seednum=1)
    host.log.setLevel(logging.WARNING)
    host.return_int = True
    return host


async def apb_read(host, prdata, address):
    """One APB read; unknown read data fails it."""
    value = await host.read(address)

    # The host maps X and Z on PRDATA to 0, so the bus itself is checked,
    # still in the access phase in which the host sampled it.
    if not prdata.value.is_resolvable:
        raise RuntimeError(f"PRDATA unknown at 0x{address:02x}: {prdata.value}")
    return value


def enable_cycles(opened_ps, closed_ps):
    """Length of an enable in word clocks; one that is not whole keeps its fraction."""
    if not closed_ps > opened_ps:
        raise ValueError(f"enable closed at {closed_ps} ps, not after its opening at "
                         f"{opened_ps} ps")
    cycles = (closed_ps - opened_ps) / (1000 * WORD_NS)
    return round(cycles) if abs(cycles - round(cycles)) < 1e-9 else round(cycles, 3)


async def write_words(dut, take):
    """Call take(framed, word) for the write_data word of every wclk period until it returns True.

    Each rising wclk edge reads the word of the period that it ends. A word is
    framed when write_valid was high WRITE_LEAD periods earlier.
    """
    earlier = [0] * WRITE_LEAD
    while True:
        await RisingEdge(dut.wclk)
        earlier.append(int(dut.write_valid.value))
        if take(bool(earlier.pop(0)), int(dut.write_data.value)):
            return


def signed5(value):
    return value - 32 if value & 16 else value


def trim_pins(bus):
    """Pins t4..t0 of each of the eight slicers on a trim bus of phy_byte."""
    return [[(bus >> (5 * pin + bit)) & 1 for bit in (4, 3, 2, 1, 0)] for pin in range(PINS)]


def field(value, low, width):
    return (value >> low) & ((1 << width) - 1)


# ============================================================================
# Check ledger
# ============================================================================

class Ledger:
    """Checks of every case, appended to a JSON file that the runner reads."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail="", miss=False):
        """A listed miss is a known failure, reported apart from the failures."""
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": str(detail), "miss": miss})
        (self.log.info if passed else self.log.error)(
            f"{self.case}: {'pass' if passed else 'MISS' if miss else 'FAIL'} {name} {detail}")
        return passed

    def save(self, crashed=None):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            return
        records = json.loads(Path(path).read_text()) if Path(path).exists() else []
        records.append({"case": self.case, "checks": self.checks, "figures": self.figures,
                        "crashed": crashed})
        Path(path).write_text(json.dumps(records, indent=1))


# ============================================================================
# Lane model shared by the cases
# ============================================================================

WAVES_KEPT = 768
CURRENTS = OrderedDict()
RESPONSES = OrderedDict()
STROBE_DELAYS = OrderedDict()


def kept(store, key, solve):
    """One entry of a store of the most recently used WAVES_KEPT results."""
    if key not in store:
        store[key] = solve()
        if len(store) > WAVES_KEPT:
            store.popitem(last=False)
    store.move_to_end(key)
    return store[key]


class Lane(LaneModel):
    """The lane model, with its DRAM currents and line responses kept across cases.

    Each case and each change of case builds a new model, and the model's own
    caches are too small for the four training patterns, so it would solve the
    DRAM's driver current again for most reads (0.15 CPU s each).
    The currents are keyed by the parameter set, pattern and skew, which is
    all that they depend on. The line responses are kept too, because a Vref
    step changes only the preamp's input and not the pad.
    """

    def __init__(self, parameters, case=None):
        text = json.dumps(parameters, sort_keys=True).encode()
        self._set = hashlib.blake2b(text, digest_size=16).digest()
        super().__init__(parameters, case)

    def _strobe_preamp_delays(self):
        delays = kept(STROBE_DELAYS, self._set, super()._strobe_preamp_delays)
        return dict(delays)

    def _current(self, bits, grid, line="dq", skew_ps=0.0):
        key = (self._set, line, np.asarray(bits, dtype=np.uint8).tobytes(),
               round(float(skew_ps), 3), float(grid[0]), float(grid[-1]), grid.size)
        return kept(CURRENTS, key, lambda: super(Lane, self)._current(bits, grid, line, skew_ps))

    # A response is keyed by its current's identity, and its entry holds that
    # current, so no other array can take the identity while the entry lives.
    # The caller adds the neighbours' responses into the one it gets, so
    # every answer is a copy.
    def _response(self, current, name):
        def solve():
            return current, super(Lane, self)._response(current, name)
        return kept(RESPONSES, (self._set, name, id(current)), solve)[1].copy()


# ============================================================================
# Harness
# ============================================================================

class Byte:
    """phy_byte with the bench DRAM and the lane model behind its pins."""

    def __init__(self, dut, parameters, case=None, seed=1):
        self.dut = dut
        self.parameters = parameters
        self.lane = Lane(parameters, case)
        self.random = random.Random(seed)
        self.memory = {}
        self.reads = []
        self.capture = None
        self.gate_lengths = []
        self.sweep = {}

    def use_case(self, case):
        self.lane = Lane(self.parameters, case)

    # ---- start and reset ----
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("user_write_valid", "user_write_data", "zq_pad_high", "zq_inner_high"):
            getattr(dut, name).value = 0
        self.apb = apb_host(dut)
        dut.wclk_delay_ps.value = self.random.randrange(0, 250)
        dut.wclk_run.value = 1
        await Timer(23, unit="ns")
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk)
        cocotb.start_soon(self._reads())
        cocotb.start_soon(self._writes())
        cocotb.start_soon(self._gate_enable())
        cocotb.start_soon(self._comparator(dut.zq_pad_clk, self._pad))
        cocotb.start_soon(self._comparator(dut.zq_inner_clk, self._inner))

    # ---- APB ----
    async def write(self, address, data):
        await self.apb.write(address, data & 0xFFFFFFFF)

    async def read(self, address):
        return await apb_read(self.apb, self.dut.prdata, address)

    async def status(self):
        value = await self.read(STATUS)
        return {
            "busy": field(value, 0, 1), "active": field(value, 1, 1),
            "retrain": field(value, 2, 1), "truncated": field(value, 3, 1),
            "overflow": field(value, 5, 1), "state": field(value, 8, 6),
            "error_step": field(value, 16, 4), "error_cause": field(value, 20, 4),
            "zq_error": field(value, 24, 3), "moves": field(value, 28, 3),
        }

    async def wait_rest(self, limit_cycles=400000):
        """Poll SWEEP while the sequencer is busy, then return the status at rest."""
        end = cocotb.utils.get_sim_time(unit="ns") + 10.0 * limit_cycles
        polls = 0
        while cocotb.utils.get_sim_time(unit="ns") < end:
            await Timer(POLL_NS, unit="ns")
            self.log_sweep(await self.read(SWEEP))
            polls += 1
            if polls % 8 == 0:
                state = await self.status()
                if not state["busy"]:
                    return state
        raise RuntimeError("sequencer still busy at the bench limit")

    def log_sweep(self, value):
        """Keep the pins passing at the last completed strobe code of the sweep."""
        if field(value, 16, 1):
            self.sweep[field(value, 0, 6)] = field(value, 8, 8)

    async def codes(self):
        units = await self.read(UNITS)
        strobe = await self.read(STROBE)
        slip = await self.read(SLIP)
        cycles = await self.read(CYCLES)
        pins = [await self.read(PIN_CODES + 4 * pin) for pin in range(PINS)]
        edges = [await self.read(PIN_EDGES + 4 * pin) for pin in range(PINS)]
        limited = await self.read(LIMITED)
        return {
            "pd": field(units, 0, 5), "odt": field(units, 8, 5),
            "strobe": field(strobe, 0, 6), "gate": field(strobe, 8, 4),
            "window": [field(strobe, 16, 6), field(strobe, 24, 6)],
            "truncated": field(strobe, 31, 1),
            "slip": [field(slip, 3 * pin, 3) for pin in range(PINS)],
            "vref": [field(value, 0, 6) for value in pins],
            "trim_even": [signed5(field(value, 8, 5)) for value in pins],
            "trim_odd": [signed5(field(value, 16, 5)) for value in pins],
            "pin_window": [[field(value, 0, 6), field(value, 8, 6)] for value in edges],
            "vref_fail": [[field(value, 16, 6), field(value, 24, 6)] for value in edges],
            "train_cycles": field(cycles, 0, 16), "wake_cycles": field(cycles, 16, 16),
            "limited": [bool(limited >> slicer & 1) for slicer in range(2 * PINS)],
            **self.slicer_trims(),
        }

    def slicer_trims(self):
        """Trim pins on the byte's ports now, and the codes that the slicers make of them."""
        even = trim_pins(int(self.dut.trim_even.value))
        odd = trim_pins(int(self.dut.trim_odd.value))
        return {"pins_even": even, "pins_odd": odd,
                "slicer_even": [slicer_code(pins) for pins in even],
                "slicer_odd": [slicer_code(pins) for pins in odd]}

    def sweep_map(self):
        """Pins passing at each code, as SWEEP reported them during the last training."""
        passes = np.zeros((64, PINS), dtype=bool)
        for code, row in self.sweep.items():
            passes[code] = [(row >> pin) & 1 for pin in range(PINS)]
        return passes, sorted(self.sweep)

    async def store(self, codes):
        """Preload stored codes over APB, as a controller restores them."""
        await self.write(UNITS, codes["pd"] | codes["odt"] << 8)
        low, high = codes["window"]
        await self.write(STROBE, codes["strobe"] | codes["gate"] << 8 | low << 16 | high << 24
                         | codes.get("truncated", 0) << 31)
        await self.write(SLIP, sum(slip << 3 * pin for pin, slip in enumerate(codes["slip"])))
        for pin in range(PINS):
            await self.write(PIN_CODES + 4 * pin, codes["vref"][pin]
                             | (codes["trim_even"][pin] & 31) << 8
                             | (codes["trim_odd"][pin] & 31) << 16)

    async def run(self, command, steps=ALL_STEPS, periodic=False):
        if command & TRAIN:
            self.sweep = {}
        await self.write(ENABLE, steps | (256 if periodic else 0))
        await self.write(CONTROL, command)
        await RisingEdge(self.dut.clk)
        return await self.wait_rest()

    # ---- lane outputs ----
    def lane_codes(self):
        dut = self.dut
        vref = int(dut.vref_code.value)
        trims = self.slicer_trims()
        return {
            "pd": int(dut.pd_code.value), "odt": int(dut.odt_code.value),
            "vref": [field(vref, 6 * pin, 6) for pin in range(PINS)],
            "trim_even": trims["slicer_even"],
            "trim_odd": trims["slicer_odd"],
            "strobe": int(dut.strobe_code.value),
            "gate": 4 * int(dut.gate_shift.value) + int(dut.gate_phase.value),
        }

    # ---- ZQ comparators ----
    def _pad(self):
        self.dut.zq_pad_high.value = int(self.lane.zq_pad_high(int(self.dut.zq_pd_trial.value)))

    def _inner(self):
        dut = self.dut
        dut.zq_inner_high.value = int(self.lane.zq_inner_high(int(dut.zq_pu_trial.value),
                                                              int(dut.zq_pd_trial.value)))

    async def _comparator(self, clock, decide):
        while True:
            await RisingEdge(clock)
            decide()

    # ---- bench DRAM ----
    # The commands are one-cycle pulses on clk, so their rising edges mark
    # the cycle in which the logic issued them.
    async def _reads(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dram_read)
            now = cocotb.utils.get_sim_time(unit="ns")
            cocotb.start_soon(self._answer_read(int(dut.dram_address.value),
                                                int(dut.dram_short.value),
                                                self.lane_codes(), now))

    async def _writes(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dram_write)
            cocotb.start_soon(self._take_write(int(dut.dram_address.value)))

    async def _take_write(self, address):
        data = []

        def take(framed, value):
            if framed:
                data.append([field(value, 8 * pin, 8) for pin in range(PINS)])
            return len(data) == BURST_BITS // 8

        await write_words(self.dut, take)
        bits = np.zeros((PINS, BURST_BITS), dtype=np.uint8)
        for index, byte in enumerate(data):
            for pin in range(PINS):
                for bit in range(8):
                    bits[pin, 8 * index + bit] = (byte[pin] >> bit) & 1
        self.memory[address] = bits

    async def _answer_read(self, address, short, codes, now):
        dut = self.dut
        bits = self.memory.get(address)
        if bits is None:
            bits = np.zeros((PINS, BURST_BITS), dtype=np.uint8)
        if short:
            bits = bits[:, :SHORT_BITS]
        result = self.lane.read_burst(bits, codes, time_ns=now)
        words = np.asarray(result.words, dtype=np.uint8)
        self.reads.append({"time_ns": now, "address": address, "short": short, "codes": codes,
                           "edges": int(result.edges), "words": words, "bits": bits})

        # one rclk edge a word on each pin, at a phase of its own to clk, later
        # by a whole DRAM clock (1.25 ns) a cycle of the case's extra latency
        latency = READ_LATENCY_NS + TCK_NS * int(self.lane.case.get("dram_latency_ck", 0))
        start = latency + WORD_NS + round(self.random.uniform(0.0, WORD_NS), 3)
        burst, counts, edges = 0, 0, 0
        values = np.packbits(words, axis=-1, bitorder="little")[..., 0]
        for pin in range(PINS):
            count = min(words.shape[1], MAX_WORDS)
            for index in range(count):
                burst |= int(values[pin, index]) << 8 * (pin * MAX_WORDS + index)
            counts |= count << 5 * pin
            edges |= int(round(1000 * (start + PIN_SKEW_NS[pin]))) << 16 * pin
        dut.burst.value = burst
        dut.burst_count.value = counts
        dut.first_edge_ps.value = edges
        dut.play.value = 1 - int(dut.play.value)

    # gate_en is launched on wclk, so each enable is timed from its edges
    # instead of sampling it on every word clock
    async def _gate_enable(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.gate_en)
            opened = cocotb.utils.get_sim_time(unit="ps")
            await FallingEdge(dut.gate_en)
            self.gate_lengths.append(enable_cycles(opened, cocotb.utils.get_sim_time(unit="ps")))

    def gate_enable_lengths(self):
        """Word-clock cycles of each read gate enable since the last call."""
        lengths, self.gate_lengths = self.gate_lengths, []
        return lengths
