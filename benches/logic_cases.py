# ----------------------------------------------------------------------------
# logic_cases.py : closed-loop cases of phy_byte on the lane model
# ----------------------------------------------------------------------------

import json
import os
import traceback
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import RisingEdge, Timer

from logic_bench import (ALL_STEPS, BURST_BITS, CAUSE, AT, CONTROL, IDLE, PERIODIC, PINS,
                         STEP_GATE, STEP_STROBE, STEP_VREF, STEP_WRITE, STEP_ZQ, TRAIN,
                         USER_READ, USER_SHORT, WAKE_UP, Byte, Ledger, aligned_errors,
                         slip_matches, stream)

ROOT = Path(__file__).resolve().parent.parent
UI_PS = 625.0

# ============================================================================
# Inputs
# ============================================================================


def parameters(corner):
    folder = Path(os.environ.get("LOGIC_PARAMETERS", ROOT / "model/parameters"))
    return json.loads((folder / f"{corner}.json").read_text())


def shared(name, value=None):
    """Codes handed from the typical training to the later cases."""
    path = Path(os.environ.get("LOGIC_SHARED", "logic_shared.json"))
    store = json.loads(path.read_text()) if path.exists() else {}
    if value is not None:
        store[name] = value
        path.write_text(json.dumps(store))
    return store.get(name)


def case(function):
    """A cocotb test whose checks go to the ledger; a crash is recorded too."""
    async def wrapper(dut):
        ledger = Ledger(function.__name__, dut._log)
        try:
            await function(dut, ledger)
        except Exception as error:
            ledger.check("case ran to its end", False, repr(error))
            ledger.save(crashed=traceback.format_exc())
            return
        ledger.save()
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


# ============================================================================
# Expected results, worked out from the reads the bench answered
# ============================================================================

def sweep_map(reads):
    """Pass map of the strobe sweep: a pin passes where one slip fits all three patterns."""
    by_code = {}
    for record in reads:
        if record["address"] in (0, 1, 2) and not record["short"]:
            by_code.setdefault(record["codes"]["strobe"], {})[record["address"]] = record
    passes = np.zeros((64, PINS), dtype=bool)
    slips = np.full((64, PINS), -1)
    for code, records in by_code.items():
        if len(records) != 3:
            continue
        for pin in range(PINS):
            common = set(range(8))
            for record in records.values():
                common &= set(slip_matches(record, pin))
            if common:
                passes[code, pin] = True
                slips[code, pin] = min(common)
    return passes, slips, sorted(by_code)


def common_window(passes):
    """First whole window in code order where every pin passes, else the widest cut one."""
    every = passes.all(axis=1)
    runs = []
    start = None
    for code in range(64):
        if every[code] and start is None:
            start = code
        if start is not None and (not every[code] or code == 63):
            end = code if every[code] else code - 1
            runs.append((start, end))
            start = None
    for low, high in runs:
        if low > 0 and high < 63:
            return low, high, False
    if not runs:
        return None
    low, high = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
    return low, high, True


def final_errors(byte, codes, address=3):
    """Errors of a PRBS read at the stored codes, scored at each stored slip."""
    bits = byte.memory[address]
    result = byte.lane.read_burst(bits, lane_dict(codes), time_ns=0.0)
    record = {"words": np.asarray(result.words), "bits": bits}
    errors = [sum(aligned_errors(record, pin, codes["slip"][pin])) for pin in range(PINS)]
    return errors, int(result.edges)


def lane_dict(codes):
    return {key: codes[key] for key in ("pd", "odt", "vref", "trim_even", "trim_odd",
                                        "strobe", "gate")}


async def collect_user_read(byte, short=False):
    """Issue a user read and gather every 16-bit word each pin delivers."""
    dut = byte.dut
    words = [[] for _ in range(PINS)]
    await byte.write(CONTROL, USER_READ | (USER_SHORT if short else 0))
    for _ in range(80):
        await RisingEdge(dut.clk)
        valid = int(dut.user_read_valid.value)
        data = int(dut.user_read_data.value)
        for pin in range(PINS):
            if valid >> pin & 1:
                words[pin].append((data >> 16 * pin) & 0xFFFF)
    return words


def word_bits(words):
    return np.array([(word >> bit) & 1 for word in words for bit in range(16)], dtype=np.uint8)


# ============================================================================
# Training on the three parameter sets
# ============================================================================

async def train_and_check(dut, ledger, corner):
    byte = Byte(dut, parameters(corner))
    await byte.start()
    state = await byte.run(TRAIN)
    codes = await byte.codes()
    ledger.figures.update({"codes": codes, "train_cycles": codes["train_cycles"]})

    ledger.check("training ends without error", state["error_step"] == 0 and state["active"],
                 f"error at {AT.get(state['error_step'], '-')}: "
                 f"{CAUSE.get(state['error_cause'], '-')}")

    # ZQ codes at the comparator's crossing
    lane = byte.lane
    pd, odt = codes["pd"], codes["odt"]
    pd_flip = any(lane.zq_pad_high(pd + side) != lane.zq_pad_high(pd)
                  for side in (-1, 1) if 0 <= pd + side <= 31)
    pu_flip = any(lane.zq_inner_high(odt + side, pd) != lane.zq_inner_high(odt, pd)
                  for side in (-1, 1) if 0 <= odt + side <= 31)
    ledger.check("pull-down code next to the pad comparator's crossing", pd_flip, f"pd {pd}")
    ledger.check("ODT code next to the inner comparator's crossing", pu_flip, f"odt {odt}")

    # pass map against the bench's own scoring of the same reads
    expect_map, expect_slips, codes_seen = sweep_map(byte.reads)
    ledger.check("every strobe code swept with three patterns", codes_seen == list(range(64)),
                 f"{len(codes_seen)} codes")
    logic_map = await byte.pass_map()
    ledger.check("pass map equals the bench's scoring", np.array_equal(logic_map, expect_map),
                 f"{int((logic_map != expect_map).sum())} cells differ")

    window = common_window(expect_map)
    if ledger.check("a common window exists", window is not None):
        low, high, cut = window
        ledger.check("window edges as the bench finds them",
                     codes["window"] == [low, high] and codes["truncated"] == int(cut),
                     f"logic {codes['window']} truncated {codes['truncated']}, "
                     f"bench {[low, high]} truncated {int(cut)}")
        ledger.check("strobe code at the window centre", codes["strobe"] == (low + high) // 2,
                     f"logic {codes['strobe']}, bench {(low + high) // 2}")
        centre_slips = [int(slip) for slip in expect_slips[codes["strobe"]]]
        ledger.check("stored slips are those at the centre", codes["slip"] == centre_slips,
                     f"logic {codes['slip']}, bench {centre_slips}")

    errors, edges = final_errors(byte, codes)
    ledger.check("gate latency passes 152 strobe edges", edges == 152, f"{edges} edges")
    ledger.check("PRBS read at the trained codes has no error", sum(errors) == 0, errors)
    misses = await byte.gate_misses()
    ledger.check("the gate was open for every word", misses == 0,
                 f"pins with a word outside the gate: {misses:08b}")

    # each pin's Vref sits between two failing codes of its own
    bits = byte.memory[3]
    wrong = []
    for pin in range(PINS):
        low, high = codes["vref_fail"][pin]
        for vref in (low, high):
            trial = lane_dict(codes)
            trial["vref"] = list(codes["vref"])
            trial["vref"][pin] = vref
            result = byte.lane.read_burst(bits, trial)
            record = {"words": np.asarray(result.words), "bits": bits}
            if sum(aligned_errors(record, pin, codes["slip"][pin])) == 0 and 0 < vref < 63:
                wrong.append((pin, vref))
        if not low < codes["vref"][pin] < high:
            wrong.append((pin, codes["vref"][pin]))
    ledger.check("each Vref lies between failing codes", not wrong, wrong)
    return byte, codes


@case
async def train_typical(dut, ledger):
    byte, codes = await train_and_check(dut, ledger, "typical")
    shared("typical", codes)


@case
async def train_slow(dut, ledger):
    await train_and_check(dut, ledger, "slow")


@case
async def train_fast(dut, ledger):
    await train_and_check(dut, ledger, "fast")
