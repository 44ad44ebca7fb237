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

from tests.rtl.logic_bench import (AT, BURST_BITS, CAUSE, CONTROL, ENABLE, IDLE, PERIODIC, PINS, TIMEOUT,
                         STEP_GATE, STEP_STROBE, STEP_VREF, STEP_WRITE, STEP_ZQ, TRAIN,
                         USER_READ, USER_SHORT, WAKE_UP, Byte, Ledger, write_words)
from model import figures
from model.lane import LaneModel
from tests.rtl.logic_score import (TRIM_READS, VREF_READS, aligned_errors, common_window, pin_runs,
                         slip_matches, sweep_map, vref_trim_procedure)

ROOT = Path(__file__).resolve().parents[2]
UI_PS = 625.0
CLK_NS = 10.0

# Sampling margin each side after training, and what a stress case may take
# off it: a cut window's bias (0.125 UI at most) or half of a 0.3 UI pin spread.
MARGIN_UI = 0.20
CUT_MARGIN_UI = MARGIN_UI - 0.125
SPREAD_MARGIN_UI = MARGIN_UI - 0.15
CENTRE_CODES = 2
SKEW_SPREAD_UI = [-0.15, 0.15, -0.05, 0.10, 0.0, -0.10, 0.05, 0.15]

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

def check_vref_trims(ledger, byte, codes):
    """The logic's Vref and trims against the bench's own run of the procedure."""
    reads = [record for record in byte.reads if record["address"] == 3 and not record["short"]]
    expect = vref_trim_procedure(reads[-(2 * VREF_READS + 2 * TRIM_READS):], codes["slip"])
    if not ledger.check("Vref and trim reads in the procedure's order", expect is not None):
        return None
    found = {"vref": codes["vref"], "trim_even": codes["trim_even"],
             "trim_odd": codes["trim_odd"], "failing": [tuple(e) for e in codes["vref_fail"]],
             "limited": codes["limited"]}
    wrong = [key for key in found if found[key] != expect[key]]
    ledger.check("Vref, failing codes and trims as the bench's run of the procedure", not wrong,
                 "; ".join(f"{key}: logic {found[key]}, bench {expect[key]}" for key in wrong))
    return expect


def check_sweep(ledger, byte, expect_map):
    """Pins passing at each code, as polled from SWEEP, against the bench's scoring."""
    logic_map, reported = byte.sweep_map()
    ledger.check("every strobe code reported in SWEEP", reported == list(range(64)),
                 f"{len(reported)} codes, missing {sorted(set(range(64)) - set(reported))}")
    ledger.check("per-code pass results equal the bench's scoring",
                 np.array_equal(logic_map, expect_map),
                 f"{int((logic_map != expect_map).sum())} cells differ")


def check_pin_edges(ledger, codes, expect_map, low, high):
    """Each pin's run around the common window against the bench's scoring."""
    expect = pin_runs(expect_map, low, high)
    ledger.check("each pin's edges as the bench finds them", codes["pin_window"] == expect,
                 f"logic {codes['pin_window']}, bench {expect}")


def final_errors(byte, codes, address=3):
    """Errors of a PRBS read at the stored codes, scored at each stored slip."""
    bits = byte.memory[address]
    result = byte.lane.read_burst(bits, lane_dict(codes), time_ns=0.0)
    record = {"words": np.asarray(result.words), "bits": bits}
    errors = [sum(aligned_errors(record, pin, codes["slip"][pin])) for pin in range(PINS)]
    return errors, int(result.edges)


STORED = ("pd", "odt", "vref", "trim_even", "trim_odd", "strobe", "gate", "slip", "window",
          "truncated")


def lane_dict(codes):
    """The model's codes, each slicer's trim as the slicer decodes the logic's pins."""
    lane = {key: codes[key] for key in ("pd", "odt", "vref", "strobe", "gate")}
    return {**lane, "trim_even": codes["slicer_even"], "trim_odd": codes["slicer_odd"]}


def model_window(lane, codes, time_ns=0.0):
    """Common window of PRBS reads at the trained codes, scored at any slip on the model."""
    pattern = np.array([figures.prbs.prbs7(BURST_BITS, seed=seed) for seed in figures.PIN_SEEDS])
    trial = lane_dict(codes)
    passes = np.zeros((64, PINS), dtype=bool)
    for code in range(64):
        trial["strobe"] = code
        record = {"words": np.asarray(lane.read_burst(pattern, trial, time_ns=time_ns).words),
                  "bits": pattern}
        passes[code] = [bool(slip_matches(record, pin)) for pin in range(PINS)]
    return common_window(passes)


def worst_margin(lane, codes, time_ns=0.0):
    margins = figures.pin_margins_ui(lane, lane_dict(codes), codes["slip"], time_ns=time_ns)
    return min(min(pair) for pair in margins), margins


def check_outcome(ledger, lane, codes, margin_ui, time_ns=0.0, centre_miss=False):
    """The trained codes against the model: centre and each pin's margin each side."""
    window = model_window(lane, codes, time_ns)
    if ledger.check("the model has a common window at the trained codes", window is not None):
        centre = (window[0] + window[1]) // 2
        ledger.figures["model_window"] = list(window)
        ledger.check(f"strobe code within {CENTRE_CODES} codes of the model's window centre",
                     abs(codes["strobe"] - centre) <= CENTRE_CODES,
                     f"logic {codes['strobe']}, model window {window[:2]} centre {centre}",
                     miss=centre_miss)
    worst, margins = worst_margin(lane, codes, time_ns)
    ledger.figures["margin_ui"] = [[round(value, 3) for value in pair] for pair in margins]
    ledger.check(f"every pin's margin each side at least {margin_ui:.3f} UI",
                 worst >= margin_ui - 1e-9,
                 f"worst {worst:.3f} UI; (early, late) a pin {ledger.figures['margin_ui']}")


def check_gate(ledger, lane, codes):
    gates = lane.gate_window()
    ledger.figures["model_gate_window"] = gates
    ledger.check("gate latency at the middle of the model's run of 19-word codes",
                 bool(gates) and codes["gate"] == (gates[0] + gates[-1]) // 2,
                 f"logic {codes['gate']}, model codes with 19 words {gates}")


async def collect_user_read(byte, short=False):
    """Issue a user read and gather every 16-bit word each pin delivers."""
    dut = byte.dut
    words = [[] for _ in range(PINS)]
    await byte.write(CONTROL, USER_READ | (USER_SHORT if short else 0))
    wanted = 1 if short else BURST_BITS // 16
    for _ in range(400):
        await RisingEdge(dut.clk)
        if all(len(pin_words) >= wanted for pin_words in words):
            for _ in range(30):
                await RisingEdge(dut.clk)
                if int(dut.user_read_valid.value):
                    words[0].append(-1)
            break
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

async def train_and_check(dut, ledger, corner, case=None, margin_ui=MARGIN_UI):
    byte = Byte(dut, parameters(corner), case)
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

    # A comparator that gives only the sign of the node cannot tell which of
    # the two codes at the crossing is nearer, so these two stay listed misses.
    near_pd = lane.zq_search()[0]
    inner = lane.vddq_mv * lane.pd_ohm[pd] / (lane.odt_ohm + lane.pd_ohm[pd])
    near_odt = int(np.argmin(abs(inner - lane.comparator_mv)))
    ledger.check("pull-down code the nearer of the two at the crossing", pd == near_pd,
                 f"logic {pd}, model {near_pd}", miss=True)
    ledger.check("ODT code the nearer of the two at the crossing", odt == near_odt,
                 f"logic {odt}, model {near_odt} at pull-down {pd}", miss=True)

    # per-code pass results against the bench's own scoring of the same reads
    expect_map, expect_slips, codes_seen = sweep_map(byte.reads)
    ledger.check("every strobe code swept with three patterns", codes_seen == list(range(64)),
                 f"{len(codes_seen)} codes")
    check_sweep(ledger, byte, expect_map)

    window = common_window(expect_map)
    if ledger.check("a common window exists", window is not None):
        low, high, cut = window
        ledger.check("window edges as the bench finds them",
                     codes["window"] == [low, high] and codes["truncated"] == int(cut),
                     f"logic {codes['window']} truncated {codes['truncated']}, "
                     f"bench {[low, high]} truncated {int(cut)}")
        check_pin_edges(ledger, codes, expect_map, low, high)
        ledger.check("strobe code at the window centre", codes["strobe"] == (low + high) // 2,
                     f"logic {codes['strobe']}, bench {(low + high) // 2}")
        centre_slips = [int(slip) for slip in expect_slips[codes["strobe"]]]
        ledger.check("stored slips are those at the centre", codes["slip"] == centre_slips,
                     f"logic {codes['slip']}, bench {centre_slips}")

    errors, edges = final_errors(byte, codes)
    ledger.check("gate latency passes 152 strobe edges", edges == 152, f"{edges} edges")
    ledger.check("PRBS read at the trained codes has no error", sum(errors) == 0, errors)
    check_gate(ledger, byte.lane, codes)
    check_outcome(ledger, byte.lane, codes, margin_ui)
    lengths = byte.gate_enable_lengths()
    ledger.check("every gate enable lasts the burst's 19 words", lengths and set(lengths) == {19},
                 f"enable lengths in word-clock cycles: {sorted(set(lengths))}")

    # each pin's Vref sits between two failing codes of its own
    bits = byte.memory[3]
    wrong = []
    for side in (0, 1):
        trial = lane_dict(codes)
        trial["vref"] = [edges[side] for edges in codes["vref_fail"]]
        record = {"words": np.asarray(byte.lane.read_burst(bits, trial).words), "bits": bits}
        for pin in range(PINS):
            vref = trial["vref"][pin]
            if sum(aligned_errors(record, pin, codes["slip"][pin])) == 0 and 0 < vref < 63:
                wrong.append((pin, vref))
    for pin in range(PINS):
        if not codes["vref_fail"][pin][0] < codes["vref"][pin] < codes["vref_fail"][pin][1]:
            wrong.append((pin, codes["vref"][pin]))
    ledger.check("each Vref lies between failing codes", not wrong, wrong)
    check_vref_trims(ledger, byte, codes)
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


# Pins spread over 0.3 UI, which the gate search must not see. ZQ, gate and
# strobe steps run at the corner, from the typical Vref and trims.
async def spread_training(dut, ledger, corner, case, centre_miss=False):
    byte, codes, _ = await strobe_training(dut, ledger, case, corner,
                                           STEP_ZQ | STEP_GATE | STEP_STROBE)
    check_gate(ledger, byte.lane, codes)
    check_outcome(ledger, byte.lane, codes, SPREAD_MARGIN_UI, centre_miss=centre_miss)


@case
async def gate_skew_spread_typical(dut, ledger):
    await spread_training(dut, ledger, "typical", {"pin_skew_ui": SKEW_SPREAD_UI})


@case
async def gate_skew_spread_slow(dut, ledger):
    await spread_training(dut, ledger, "slow", {"pin_skew_ui": SKEW_SPREAD_UI})


@case
async def gate_skew_spread_fast(dut, ledger):
    await spread_training(dut, ledger, "fast", {"pin_skew_ui": SKEW_SPREAD_UI})


@case
async def gate_narrow_pin(dut, ledger):
    # On the parameter files of the protected pads the trained Vref and trims open a
    # first eye at codes 1 to 15 that the sweep at the held Vref does not see, so the
    # logic centres the next one (37) and the centre check stays a listed miss.
    await spread_training(dut, ledger, "typical",
                          {"pin_narrow_ui": [0.0, 0.0, 0.0, 0.0, 0.0, 0.3, 0.0, 0.0]},
                          centre_miss=True)


# The bench DRAM answers one DRAM clock later or earlier than nominal.
async def dram_latency(dut, ledger, cycles):
    byte, codes, _ = await strobe_training(dut, ledger, {"dram_latency_ck": cycles})
    check_gate(ledger, byte.lane, codes)
    check_outcome(ledger, byte.lane, codes, MARGIN_UI)
    state = await byte.status()
    words = await collect_user_read(byte)
    wrong = [pin for pin in range(PINS)
             if not np.array_equal(word_bits(words[pin]), byte.memory[3][pin])]
    ledger.check("user read from bit 0 without error", state["active"] and not wrong,
                 f"pins wrong: {wrong}")


@case
async def dram_latency_one_late(dut, ledger):
    await dram_latency(dut, ledger, 1)


@case
async def dram_latency_one_early(dut, ledger):
    await dram_latency(dut, ledger, -1)


# ============================================================================
# Cases run from the typical codes, preloaded over APB
# ============================================================================

def typical_codes():
    codes = shared("typical")
    if codes is None:
        raise RuntimeError("the typical training left no codes")
    return codes


def code_step_ps(byte):
    """Mean strobe delay step of the parameter set, in ps a code."""
    table = byte.parameters["strobe"]["even_ps"]
    return (table[-1] - table[0]) / (len(table) - 1)


async def prepared(dut, case=None, codes=None, seed=1):
    """Typical codes stored, training patterns written, link active."""
    byte = Byte(dut, parameters("typical"), case, seed=seed)
    await byte.start()
    codes = dict(codes or typical_codes())
    await byte.store(codes)
    state = await byte.run(TRAIN, steps=STEP_WRITE)
    return byte, codes, state


async def wake(byte):
    await byte.write(CONTROL, IDLE)
    await Timer(500, unit="ns")
    idle = await byte.status()
    idle["rx_en"] = int(byte.dut.rx_en.value)
    idle["codes"] = await byte.codes()
    await byte.write(CONTROL, WAKE_UP)
    await RisingEdge(byte.dut.clk)
    state = await byte.wait_rest()
    codes = await byte.codes()
    return idle, state, codes


@case
async def zq_reference_open(dut, ledger):
    byte = Byte(dut, parameters("typical"), {"zq_reference_open": True})
    await byte.start()
    codes = dict(typical_codes(), pd=9, odt=23)
    await byte.store(codes)
    state = await byte.run(TRAIN, steps=STEP_ZQ)
    after = await byte.codes()
    ledger.figures["error"] = [state["error_step"], state["error_cause"], state["zq_error"]]
    ledger.check("ZQ ends with its error code", AT.get(state["error_step"]) == "zq"
                 and state["error_cause"] in (1, 3) and state["zq_error"] != 0,
                 f"step {AT.get(state['error_step'])}, cause {CAUSE.get(state['error_cause'])}, "
                 f"zq_ctrl error {state['zq_error']}")
    ledger.check("pull-down and ODT codes kept", (after["pd"], after["odt"]) == (9, 23),
                 f"pd {after['pd']}, odt {after['odt']}")
    ledger.check("link not left active", not state["active"])


async def zq_between(dut, ledger, offset):
    byte = Byte(dut, parameters("typical"), {"zq_pad_offset_codes": offset})
    await byte.start()
    state = await byte.run(TRAIN, steps=STEP_ZQ)
    codes = await byte.codes()
    lane = byte.lane
    pd = codes["pd"]
    decisions = [lane.zq_pad_high(code) for code in range(32)]
    flips = [code for code in range(1, 32) if decisions[code] != decisions[code - 1]]
    ledger.figures.update({"pd": pd, "crossing_after": flips})
    ledger.check("ZQ ends without error", state["error_step"] == 0)
    ledger.check("pull-down code borders the crossing", any(pd in (flip - 1, flip) for flip in flips),
                 f"pd {pd}, comparator changes between codes {[(f - 1, f) for f in flips]}")


@case
async def zq_crossing_from_above(dut, ledger):
    await zq_between(dut, ledger, 0.5)


@case
async def zq_crossing_from_below(dut, ledger):
    await zq_between(dut, ledger, -0.5)


async def strobe_training(dut, ledger, case, corner="typical", steps=STEP_GATE | STEP_STROBE):
    byte = Byte(dut, parameters(corner), case)
    await byte.start()
    await byte.store(typical_codes())
    state = await byte.run(TRAIN, steps=STEP_WRITE | steps)
    codes = await byte.codes()
    ledger.figures["codes"] = codes
    ledger.check("gate and strobe training end without error", state["error_step"] == 0,
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    expect_map, expect_slips, _ = sweep_map(byte.reads)
    check_sweep(ledger, byte, expect_map)
    window = common_window(expect_map)
    if window is not None:
        low, high, cut = window
        ledger.check("window edges as the bench finds them",
                     codes["window"] == [low, high] and codes["truncated"] == int(cut),
                     f"logic {codes['window']} truncated {codes['truncated']}, "
                     f"bench {[low, high]} truncated {int(cut)}")
        ledger.check("strobe code at the window centre", codes["strobe"] == (low + high) // 2,
                     f"logic {codes['strobe']}, bench {(low + high) // 2}")
        check_pin_edges(ledger, codes, expect_map, low, high)
    errors, _ = final_errors(byte, codes)
    ledger.check("PRBS read at the trained codes has no error", sum(errors) == 0, errors)
    return byte, codes, expect_map


@case
async def slip_three_on_one_pin(dut, ledger):
    skew = [0, 0, 3, 0, 0, 0, 0, 0]
    byte, codes, _ = await strobe_training(dut, ledger, {"pin_skew_ui": skew})
    others = {codes["slip"][pin] for pin in range(PINS) if pin != 2}
    ledger.check("pin 2 stored 3 bits from the others",
                 len(others) == 1 and abs(codes["slip"][2] - others.pop()) == 3, codes["slip"])


def natural_window(corner):
    """Common window of a parameter set, from PRBS reads scored by the bench at each code."""
    lane = LaneModel(parameters(corner))
    bits = np.random.default_rng(7).integers(0, 2, (PINS, BURST_BITS)).astype(np.uint8)
    gates = lane.gate_window()
    codes = {"pd": 16, "odt": 16, "vref": [32] * PINS, "trim_even": [0] * PINS,
             "trim_odd": [0] * PINS, "strobe": 0, "gate": gates[len(gates) // 2]}
    passes = np.zeros((64, PINS), dtype=bool)
    for code in range(64):
        codes["strobe"] = code
        record = {"words": np.asarray(lane.read_burst(bits, codes).words), "bits": bits}
        passes[code] = [bool(slip_matches(record, pin)) for pin in range(PINS)]
    return common_window(passes)


@case
async def window_cut_at_63(dut, ledger):
    # At fast the sweep is about 1.2 UI, so an eye pushed past code 63 leaves no whole eye.
    low, high, _ = natural_window("fast")
    shift = 63 + (high - low + 1) // 4 - high
    ledger.figures["window_shift_codes"] = shift
    byte, codes, _ = await strobe_training(dut, ledger, {"window_shift_codes": shift},
                                           corner="fast")
    ledger.check("truncated flag set", codes["truncated"] == 1,
                 f"logic {codes['window']} truncated {codes['truncated']}")
    ledger.check("window high edge at code 63", codes["window"][1] == 63, codes["window"])
    check_outcome(ledger, byte.lane, codes, CUT_MARGIN_UI)


@case
async def wake_recentres_after_drift(dut, ledger):
    byte, codes, state = await prepared(dut)
    width = codes["window"][1] - codes["window"][0] + 1
    drift_codes = max(3, round(0.4 * width))
    now = cocotb.utils.get_sim_time(unit="ns")
    drift_ps = drift_codes * code_step_ps(byte)
    byte.use_case({"strobe_drift_ps": drift_ps, "drift_start_ns": now})
    idle, state, after = await wake(byte)
    ledger.figures.update({"drift_ps": drift_ps, "wake_cycles": after["wake_cycles"],
                           "moves": state["moves"], "centre": [codes["strobe"], after["strobe"]]})
    kept = [key for key in STORED if idle["codes"][key] != codes[key]]
    ledger.check("idle powers the receivers down and keeps every code",
                 not idle["rx_en"] and not idle["active"] and not kept, f"changed: {kept}")
    ledger.check("wake ends without a retrain request", not state["retrain"],
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    ledger.check("the centre moved", state["moves"] >= 1 and after["strobe"] != codes["strobe"],
                 f"{codes['strobe']} to {after['strobe']} in {state['moves']} moves")
    now = cocotb.utils.get_sim_time(unit="ns")
    before, _ = worst_margin(byte.lane, codes, now)
    moved, margins = worst_margin(byte.lane, after, now)
    ledger.figures["worst_margin_ui"] = [round(before, 3), round(moved, 3)]
    ledger.check("worst margin after the drift larger at the new centre than at the old",
                 moved > before and moved > 0,
                 f"old centre {codes['strobe']}: {before:.3f} UI, "
                 f"new centre {after['strobe']}: {moved:.3f} UI")
    ledger.check("wake within 2 us of clk cycles", after["wake_cycles"] * 10 <= 2000,
                 f"{after['wake_cycles']} cycles")


@case
async def wake_stored_slip(dut, ledger):
    byte, codes, state = await prepared(dut)
    now = cocotb.utils.get_sim_time(unit="ns")
    byte.use_case({"strobe_drift_ps": UI_PS / 2, "drift_start_ns": now})
    idle, state, after = await wake(byte)
    ledger.figures.update({"wake_cycles": after["wake_cycles"], "moves": state["moves"]})
    ledger.check("wake raises the retrain request", state["retrain"],
                 f"{codes['strobe']} to {after['strobe']} in {state['moves']} moves")
    ledger.check("the error names the strobe check", AT.get(state["error_step"]) == "wake"
                 and CAUSE.get(state["error_cause"]) == "strobe check",
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    ledger.check("stored centre kept", after["strobe"] == codes["strobe"],
                 f"{codes['strobe']} to {after['strobe']}")

    # A drift of a whole UI brings both check codes into the next bit's eye,
    # where the pattern fits one slip later. Only the stored-slip rule refuses it.
    now = cocotb.utils.get_sim_time(unit="ns")
    byte.use_case({"strobe_drift_ps": UI_PS, "drift_start_ns": now})
    idle, state, after = await wake(byte)
    ledger.check("a drift of one UI is refused at the stored slip",
                 AT.get(state["error_step"]) == "wake"
                 and CAUSE.get(state["error_cause"]) == "strobe check",
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}, "
                 f"centre {codes['strobe']} to {after['strobe']}")


async def slicer_case(dut, ledger, even, odd):
    case = {"slicer_offset_mv": {"even": even, "odd": odd}}
    byte = Byte(dut, parameters("typical"), case)
    await byte.start()
    baseline = typical_codes()
    await byte.store(baseline)
    state = await byte.run(TRAIN, steps=STEP_WRITE | STEP_VREF)
    codes = await byte.codes()
    ledger.figures["codes"] = codes
    ledger.check("Vref and trim training ends without error", state["error_step"] == 0,
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    check_vref_trims(ledger, byte, codes)
    errors, _ = final_errors(byte, codes)
    ledger.check("PRBS read at the trained codes has no error", sum(errors) == 0, errors)

    # Against the typical training, the even-minus-odd trim moves against the
    # even-minus-odd offset on every pin whose four switching codes fell inside the span.
    mismatch = byte.parameters["mismatch"]["slicer_offset_mv"]
    moved = []
    for pin in range(PINS):
        if any(codes["limited"][pin + 8 * s] or baseline["limited"][pin + 8 * s] for s in (0, 1)):
            continue
        offset = (even[pin] - odd[pin]) - (mismatch["even"][pin] - mismatch["odd"][pin])
        trim = (codes["trim_even"][pin] - codes["trim_odd"][pin]) \
            - (baseline["trim_even"][pin] - baseline["trim_odd"][pin])
        moved.append((pin, round(offset, 1), trim))
    ledger.figures["offset_and_trim_moves"] = moved
    ledger.check("trims move against the offsets, both orders", len(moved) >= 4 and
                 all(trim * offset < 0 for _, offset, trim in moved) and
                 {offset > 0 for _, offset, _ in moved} == {True, False},
                 f"(pin, offset difference mV, trim difference): {moved}")


@case
async def slicer_offsets_both_orders(dut, ledger):
    even = [20, -20, 15, -15, 25, -25, 18, -18]
    odd = [-offset for offset in even]
    await slicer_case(dut, ledger, even, odd)


@case
async def every_word_reaches_clk(dut, ledger):
    byte, codes, state = await prepared(dut, seed=7)
    ledger.check("link active after the pattern writes", state["active"] and not state["busy"])
    for attempt in range(3):
        words = await collect_user_read(byte)
        counts = [len(pin_words) for pin_words in words]
        ledger.check(f"read {attempt}: nine 16-bit words on every pin",
                     counts == [BURST_BITS // 16] * PINS, counts)
        wrong = [pin for pin in range(PINS)
                 if not np.array_equal(word_bits(words[pin]), byte.memory[3][pin])]
        ledger.check(f"read {attempt}: every bit from bit 0 equals the burst", not wrong,
                     f"pins wrong: {wrong}")
    status = await byte.status()
    ledger.check("no FIFO overflow", not status["overflow"])


@case
async def short_burst_from_bit0(dut, ledger):
    byte, codes, state = await prepared(dut, seed=11)
    byte.gate_enable_lengths()
    words = await collect_user_read(byte, short=True)
    lengths = byte.gate_enable_lengths()
    ledger.check("the short read's gate enable lasts its 3 words", 3 in lengths,
                 f"enable lengths in word-clock cycles: {lengths}")
    counts = [len(pin_words) for pin_words in words]
    ledger.check("one 16-bit word on every pin", counts == [1] * PINS, counts)
    wrong = [pin for pin in range(PINS)
             if counts[pin] and not np.array_equal(word_bits(words[pin]), byte.memory[3][pin, :16])]
    ledger.check("bits 0 to 15 of the burst, bit 0 first", not wrong and counts == [1] * PINS,
                 f"pins wrong: {wrong}")


@case
async def gate_one_step_early_and_late(dut, ledger):
    trained = typical_codes()
    for step, name in ((-1, "early"), (1, "late")):
        codes = dict(trained, gate=(trained["gate"] + step) % 16)
        byte, codes, state = await prepared(dut, codes=codes, seed=13 + step)
        _, edges = final_errors(byte, codes)
        whole = edges // 8 == BURST_BITS // 8 + 1
        ledger.figures[f"{name}_edges"] = edges
        idle, state, after = await wake(byte)
        verdict = (not state["retrain"]) if whole else (
            state["retrain"] and AT.get(state["error_step"]) == "wake"
            and CAUSE.get(state["error_cause"]) == "gate check")
        ledger.check(f"one step {name}: wake's gate check agrees with the model's word count",
                     verdict, f"model {edges} edges; wake {AT.get(state['error_step'], '-')}: "
                              f"{CAUSE.get(state['error_cause'], '-')}")
        if whole:
            words = await collect_user_read(byte)
            wrong = [pin for pin in range(PINS)
                     if not np.array_equal(word_bits(words[pin]), byte.memory[3][pin])]
            ledger.check(f"one step {name}: read from bit 0 without error", not wrong,
                         f"pins wrong: {wrong}")


@case
async def periodic_check_catches_drift(dut, ledger):
    byte, codes, state = await prepared(dut, seed=17)
    await byte.write(PERIODIC, 150)
    await byte.write(ENABLE, 256)
    width = codes["window"][1] - codes["window"][0] + 1
    drift_ps = max(3, round(0.4 * width)) * code_step_ps(byte)
    start = cocotb.utils.get_sim_time(unit="ns") + 3000
    byte.use_case({"strobe_drift_ps": drift_ps, "drift_start_ns": start})
    results = []
    for _ in range(24):
        words = await collect_user_read(byte)
        now = cocotb.utils.get_sim_time(unit="ns")
        wrong = [pin for pin in range(PINS)
                 if not np.array_equal(word_bits(words[pin]), byte.memory[3][pin])]
        results.append((now, wrong))
    state = await byte.status()
    after = await byte.codes()
    ledger.figures.update({"drift_ps": drift_ps, "centre": [codes["strobe"], after["strobe"]]})
    ledger.check("reads before the drift are clean",
                 all(not wrong for now, wrong in results if now < start), results[:3])
    ledger.check("the periodic check moved the centre", after["strobe"] != codes["strobe"],
                 f"{codes['strobe']} to {after['strobe']}")
    ledger.check("no retrain request", not state["retrain"])
    ledger.check("the last reads are clean", all(not wrong for _, wrong in results[-4:]),
                 results[-4:])


class ReadStream:
    """Back-to-back user reads: the command is written again as soon as a read starts."""

    def __init__(self, byte):
        self.byte = byte
        self.bursts = []
        self.starts = []
        self.running = True

    async def commands(self):
        # a pending read is kept while another runs, so the next starts at once
        while self.running:
            await self.byte.write(CONTROL, USER_READ)

    async def words(self):
        dut = self.byte.dut
        words = [[] for _ in range(PINS)]
        per_burst = BURST_BITS // 16
        cycle = 0
        while True:
            await RisingEdge(dut.clk)
            cycle += 1
            valid = int(dut.user_read_valid.value)
            data = int(dut.user_read_data.value)
            if valid and not words[0]:
                self.starts.append(cycle)
            for pin in range(PINS):
                if valid >> pin & 1:
                    words[pin].append((data >> 16 * pin) & 0xFFFF)
            if all(len(pin_words) >= per_burst for pin_words in words):
                self.bursts.append((cocotb.utils.get_sim_time(unit="ns"),
                                    [pin_words[:per_burst] for pin_words in words]))
                words = [pin_words[per_burst:] for pin_words in words]


async def busy_link(byte, interval, run_ns, case):
    """Back-to-back user reads for run_ns with the periodic check on; returns the stream."""
    await byte.write(PERIODIC, interval)
    await byte.write(ENABLE, 256)
    byte.use_case(case)
    stream = ReadStream(byte)
    commands = cocotb.start_soon(stream.commands())
    words = cocotb.start_soon(stream.words())
    await Timer(run_ns, unit="ns")
    stream.running = False
    await commands
    for _ in range(120):
        await RisingEdge(byte.dut.clk)
    words.cancel()
    return stream


def stream_results(ledger, byte, stream, issued, run_ns):
    wrong = [time for time, burst in stream.bursts
             if any(not np.array_equal(word_bits(burst[pin]), byte.memory[3][pin])
                    for pin in range(PINS))]
    checks = len(issued) - len(stream.bursts)
    gaps = np.diff(stream.starts)
    read_cycles = int(gaps.min()) if gaps.size else 0
    ledger.figures.update({"bursts": len(stream.bursts), "bursts_wrong": len(wrong),
                           "check_reads": checks, "read_cycles": read_cycles,
                           "read_delay_cycles": int(gaps.max()) - read_cycles if gaps.size else 0})
    ledger.check("reads ran back to back",
                 gaps.size and (len(stream.bursts) + checks) * read_cycles >= 0.9 * run_ns / CLK_NS,
                 f"{len(stream.bursts)} bursts and {checks} check reads of {read_cycles} cycles "
                 f"in {run_ns / CLK_NS:.0f} cycles")
    return wrong, checks, gaps


@case
async def periodic_check_on_busy_link(dut, ledger):
    # a drift of 0.6 of the window, slow enough for checks one interval apart
    byte, codes, state = await prepared(dut, seed=29)
    width = codes["window"][1] - codes["window"][0] + 1
    drift_ps = 0.6 * width * code_step_ps(byte)
    start = cocotb.utils.get_sim_time(unit="ns") + 1000.0
    issued_from = len(byte.reads)
    run_ns = 10000.0
    stream = await busy_link(byte, 100, run_ns, {"strobe_drift_ps": drift_ps,
                                                 "drift_start_ns": start, "drift_ramp_ns": 8000.0})
    state = await byte.status()
    after = await byte.codes()
    wrong, checks, gaps = stream_results(ledger, byte, stream, byte.reads[issued_from:], run_ns)
    ledger.figures.update({"drift_ps": drift_ps, "centre": [codes["strobe"], after["strobe"]]})
    ledger.check("periodic checks ran between the reads", checks >= 4,
                 f"{checks} reads besides the user reads")
    moved = codes["strobe"] - after["strobe"]
    drift_codes = drift_ps / code_step_ps(byte)
    ledger.check("the checks moved the centre with the drift", moved >= drift_codes / 2,
                 f"{codes['strobe']} to {after['strobe']} for a drift of {drift_codes:.1f} codes")
    ledger.check("no retrain request", not state["retrain"],
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    ledger.check("every burst reads without error", not wrong,
                 f"{len(wrong)} of {len(stream.bursts)} bursts wrong")


@case
async def periodic_check_step_drift_busy(dut, ledger):
    # A step of 0.6 of the window is more than one check with its retries can
    # follow, so the check must raise the retrain request between the reads.
    byte, codes, state = await prepared(dut, seed=37)
    width = codes["window"][1] - codes["window"][0] + 1
    drift_ps = 0.6 * width * code_step_ps(byte)
    interval = 150
    start = cocotb.utils.get_sim_time(unit="ns") + 500.0
    issued_from = len(byte.reads)
    run_ns = 5000.0
    stream = await busy_link(byte, interval, run_ns, {"strobe_drift_ps": drift_ps,
                                                      "drift_start_ns": start})
    state = await byte.status()
    wrong, checks, gaps = stream_results(ledger, byte, stream, byte.reads[issued_from:], run_ns)
    ledger.figures["drift_ps"] = drift_ps
    ledger.check("the periodic check raises the retrain request", state["retrain"] and
                 AT.get(state["error_step"]) == "periodic" and
                 CAUSE.get(state["error_cause"]) == "strobe check",
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    ledger.check("reads before the step are clean", all(time > start for time in wrong),
                 f"first wrong burst at {min(wrong, default=0):.0f} ns, step at {start:.0f} ns")
    if gaps.size:
        # one check and its three retries are eight reads
        ledger.check("the check delays one read by at most eight reads",
                     ledger.figures["read_delay_cycles"] <= 8 * ledger.figures["read_cycles"] + 8,
                     f"gaps between bursts {int(gaps.min())} to {int(gaps.max())} clk cycles")


@case
async def periodic_after_long_idle_wake(dut, ledger):
    byte, codes, state = await prepared(dut, seed=31)
    interval = 400
    await byte.write(PERIODIC, interval)
    await byte.write(ENABLE, 256)
    await byte.write(CONTROL, IDLE)
    await Timer(3 * interval * CLK_NS, unit="ns")
    await byte.write(CONTROL, WAKE_UP)
    await RisingEdge(dut.clk)
    woken = await byte.wait_rest()
    ledger.check("wake ends without a retrain request", not woken["retrain"],
                 f"{AT.get(woken['error_step'], '-')}: {CAUSE.get(woken['error_cause'], '-')}")
    awake = cocotb.utils.get_sim_time(unit="ns")

    # user reads for most of one interval, then past its end
    user = 0
    issued_from = len(byte.reads)
    early_checks = None
    while cocotb.utils.get_sim_time(unit="ns") < awake + 2.0 * interval * CLK_NS:
        await collect_user_read(byte)
        user += 1
        if early_checks is None and \
                cocotb.utils.get_sim_time(unit="ns") > awake + 0.5 * interval * CLK_NS:
            early_checks = len(byte.reads) - issued_from - user
    late_checks = len(byte.reads) - issued_from - user
    ledger.figures.update({"user_reads": user, "check_reads": [early_checks, late_checks]})
    ledger.check("no check follows the wake within half an interval", early_checks == 0,
                 f"{early_checks} reads besides the user reads")
    ledger.check("a check follows once the interval has run", late_checks >= 2,
                 f"{late_checks} reads besides the user reads")


@case
async def clk_from_wclk(dut, ledger):
    byte = Byte(dut, parameters("typical"), seed=19)
    await byte.start()
    for offset in (0.3, 1.7, 2.6, 4.1):
        dut.rst_n.value = 0
        await Timer(40, unit="ns")
        await RisingEdge(dut.wclk)
        await Timer(offset, unit="ns")
        dut.rst_n.value = 1
        for _ in range(6):
            await RisingEdge(dut.clk)
        edges = []
        sent = []
        taken = []

        def take(framed, value):
            edges.append(int(dut.clk.value))
            if framed:
                taken.append([(value >> 8 * pin) & 0xFF for pin in range(PINS)])
            return False

        watcher = cocotb.start_soon(write_words(dut, take))
        for index in range(9):
            await RisingEdge(dut.clk)
            data = [(0x1234 * (index + 1) + 0x0F1 * pin) & 0xFFFF for pin in range(PINS)]
            sent.append(data)
            dut.user_write_valid.value = 1
            dut.user_write_data.value = sum(word << 16 * pin for pin, word in enumerate(data))
        await RisingEdge(dut.clk)
        dut.user_write_valid.value = 0
        for _ in range(4):
            await RisingEdge(dut.clk)
        watcher.cancel()
        expect = []
        for data in sent:
            expect.append([word & 0xFF for word in data])
            expect.append([word >> 8 for word in data])
        ledger.check(f"reset released {offset} ns after wclk: bytes in order", taken == expect,
                     f"{len(taken)} bytes")
        alternating = all(edges[i] != edges[i + 1] for i in range(len(edges) - 1))
        ledger.check(f"reset released {offset} ns after wclk: clk toggles on every wclk edge",
                     alternating and len(edges) > 10)


@case
async def step_time_out_keeps_codes(dut, ledger):
    byte = Byte(dut, parameters("typical"), seed=23)
    await byte.start()
    codes = typical_codes()
    await byte.store(codes)
    await byte.write(TIMEOUT, 400 | 48 << 16)
    state = await byte.run(TRAIN, steps=STEP_WRITE | STEP_STROBE)
    after = await byte.codes()
    ledger.check("strobe step ends on its time-out", AT.get(state["error_step"]) == "strobe"
                 and CAUSE.get(state["error_cause"]) == "time-out",
                 f"{AT.get(state['error_step'], '-')}: {CAUSE.get(state['error_cause'], '-')}")
    changed = [key for key in STORED if after[key] != codes[key]]
    ledger.check("every stored code kept", not changed, f"changed: {changed}")
    ledger.check("receivers off after the failed step", not int(dut.rx_en.value))
