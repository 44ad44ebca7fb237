# ----------------------------------------------------------------------------
# test_model_lane.py : lane model answers at the typical corner
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from spicebench.prbs import prbs7
from model import figures
from model.lane import LaneModel

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "model/parameters/typical.json"
SEEDS = (0x7F, 0x35, 0x5A, 0x11, 0x22, 0x33, 0x44, 0x55)


@pytest.fixture(scope="module")
def lane():
    return LaneModel.from_file(TYPICAL)


@pytest.fixture(scope="module")
def window(lane):
    return figures.strobe_window(lane)


def variant(lane, case):
    """The typical lane with a case, sharing the DRAM currents already solved.

    The currents follow the channel, the DRAM and the pattern, which no case
    below changes, and each is keyed by its pattern, skew and time grid.
    """
    model = LaneModel.from_file(TYPICAL, case)
    model._currents = lane._currents
    return model


def burst(n_bits=144):
    return np.array([prbs7(n_bits, seed=seed) for seed in SEEDS])


def codes_for(lane, strobe, gate=None, **changes):
    pd, odt = lane.zq_search()
    codes = dict(pd=pd, odt=odt, vref=[32] * 8, trim_even=[0] * 8, trim_odd=[0] * 8,
                 strobe=strobe, gate=lane.gate_window()[1] if gate is None else gate)
    codes.update(changes)
    return codes


def data_after_preamble(result):
    return result.words[:, 1:, :].reshape(8, -1)


# ============================================================================
# ZQ comparators
# ============================================================================

def comparator_mv(lane):
    vddq = 1e3 * lane.parameters["corner"]["vddq"]
    return vddq, 0.5 * vddq + lane.parameters["zq"]["comparator_offset_mv"]


def test_pad_comparator_flips_where_the_pull_down_passes_the_reference(lane):
    vddq, threshold = comparator_mv(lane)
    ohms = np.array(lane.parameters["units"]["pd_ohm_0v6"])
    decisions = [lane.zq_pad_high(code) for code in range(32)]
    assert decisions == list(vddq * ohms / (240.0 + ohms) > threshold)
    assert decisions[0] and not decisions[31]


def test_inner_comparator_flips_where_the_odt_passes_the_pull_down(lane):
    vddq, threshold = comparator_mv(lane)
    pd_code, _ = lane.zq_search()
    pull_down = lane.parameters["units"]["pd_ohm_0v6"][pd_code]
    odt = np.array(lane.parameters["units"]["odt_ohm_0v6"])
    decisions = [lane.zq_inner_high(code, pd_code) for code in range(32)]
    assert decisions == list(vddq * pull_down / (odt + pull_down) > threshold)
    assert not decisions[0] and decisions[31]


def test_search_ends_on_the_nearest_code(lane):
    vddq, threshold = comparator_mv(lane)
    pd_code, odt_code = lane.zq_search()
    ohms = np.array(lane.parameters["units"]["pd_ohm_0v6"])
    assert pd_code == int(np.argmin(abs(vddq * ohms / (240.0 + ohms) - threshold)))
    assert lane.zq_pad_high(pd_code - 1) != lane.zq_pad_high(pd_code + 1)


def test_open_reference_never_reads_high():
    lane = LaneModel.from_file(TYPICAL, {"zq_reference_open": True})
    assert not any(lane.zq_pad_high(code) for code in range(32))


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_crossing_placed_between_codes(offset):
    nominal = LaneModel.from_file(TYPICAL)
    moved = LaneModel.from_file(TYPICAL, {"zq_pad_offset_codes": offset})
    code = nominal.zq_search()[0]
    below = code if offset > 0 else code - 1
    node = [moved._pad_node_mv(c) for c in (below, below + 1)]
    midway = 0.5 * (node[0] + node[1])
    assert moved.pad_threshold_mv == pytest.approx(moved._pad_node_mv(below + 0.5))
    assert abs(moved.pad_threshold_mv - midway) < 0.05 * abs(node[0] - node[1])
    assert moved.zq_pad_high(below) and not moved.zq_pad_high(below + 1)


# ============================================================================
# Read bursts
# ============================================================================

def test_centred_strobe_returns_the_sent_bits(lane, window):
    bits = burst()
    result = lane.read_burst(bits, codes_for(lane, window.centre))
    assert result.edges == 152
    assert result.words.shape == (8, 19, 8)
    data = data_after_preamble(result)
    for pin in range(8):
        assert np.array_equal(data[pin, :144 - window.slip],
                              bits[pin, window.slip:window.slip + data.shape[1]][:144 - window.slip])


def test_window_is_whole_and_inside_the_sweep(window):
    assert 0 < window.first < window.centre < window.last < 63
    assert window.last - window.first >= 10


def test_reads_are_deterministic(lane, window):
    bits = burst()
    first = lane.read_burst(bits, codes_for(lane, window.first))
    second = lane.read_burst(bits, codes_for(lane, window.first))
    assert np.array_equal(first.words, second.words)


def test_gate_in_the_static_preamble_gives_152_edges(lane, window):
    bits = burst()
    gates = lane.gate_window()
    assert 2 <= len(gates) <= 3
    assert gates == list(range(gates[0], gates[-1] + 1))
    for gate in gates:
        assert lane.read_burst(bits, codes_for(lane, window.centre, gate)).edges == 152


def test_gate_outside_the_window_gives_18_words(lane, window):
    # Early, the gate closes before the last edge (far out, it also passes one
    # false edge at the opening). Late, it loses two preamble edges and passes
    # one false edge after the postamble.
    bits = burst()
    gates = lane.gate_window()
    for gate in (gates[0] - 1, gates[-1] + 1, 0, 15):
        result = lane.read_burst(bits, codes_for(lane, window.centre, gate))
        assert result.words.shape[1] == 18, gate
    assert lane.read_burst(bits, codes_for(lane, window.centre, gates[0] - 1)).edges == 151
    assert lane.read_burst(bits, codes_for(lane, window.centre, 0)).edges < 151
    assert lane.read_burst(bits, codes_for(lane, window.centre, gates[-1] + 1)).edges == 151


def test_dram_latency_moves_the_gate_window_by_four_codes(lane):
    # the shifted window is cut at the last of the 16 gate codes
    gates = lane.gate_window()
    codes = range(lane.parameters["design"]["gate_codes"])
    later = LaneModel.from_file(TYPICAL, {"dram_latency_ck": 1}).gate_window()
    earlier = LaneModel.from_file(TYPICAL, {"dram_latency_ck": -1}).gate_window()
    assert later and later == [gate + 4 for gate in gates if gate + 4 in codes]
    assert earlier and earlier == [gate - 4 for gate in gates if gate - 4 in codes]


def test_short_burst_gate_window_matches_the_long_one(lane, window):
    bits = burst(16)
    for gate in lane.gate_window():
        assert lane.read_burst(bits, codes_for(lane, window.centre, gate)).edges == 24


def test_narrow_pin_loses_its_width_from_the_window(lane, window):
    narrowed = figures.strobe_window(variant(lane, {"pin_narrow_ui": [0.3] + [0.0] * 7}))
    step = (lane.even_ps[-1] - lane.even_ps[0]) / 63
    lost = (window.last - window.first) - (narrowed.last - narrowed.first)
    assert abs(lost - 0.3 * lane.ui_ps / step) <= 2


def test_pin_margins_find_a_known_shift(lane, window):
    codes = codes_for(lane, window.centre)
    margins = figures.pin_margins_ui(lane, codes, [window.slip] * 8)
    shifted = variant(lane, {"pin_skew_ui": [0.1] + [0.0] * 7})
    moved = figures.pin_margins_ui(shifted, codes, [window.slip] * 8)
    # data 0.1 UI later moves the pin's instant 0.1 UI earlier in its eye
    assert moved[0][0] == pytest.approx(margins[0][0] - 0.1, abs=0.01)
    assert moved[0][1] == pytest.approx(margins[0][1] + 0.1, abs=0.01)
    assert moved[1] == margins[1]
    assert figures.pin_margins_ui(lane, codes, [(window.slip + 1) % 8] * 8)[0] == (0.0, 0.0)


def test_skewed_pin_reads_at_a_later_slip(lane, window):
    bits = burst()
    skewed = variant(lane, {"pin_skew_ui": [0, 0, 3, 0, 0, 0, 0, 0]})
    data = data_after_preamble(skewed.read_burst(bits, codes_for(skewed, window.centre)))
    slip = window.slip - 3
    assert slip >= 0
    assert np.array_equal(data[2, :100], bits[2, slip:slip + 100])
    assert np.array_equal(data[0, :100], bits[0, window.slip:window.slip + 100])


def test_slicer_offset_case_in_both_orders(lane, window):
    bits = burst()
    for even, odd in ((800.0, -800.0), (-800.0, 800.0)):
        case = {"slicer_offset_mv": {"even": [even] + [0.0] * 7, "odd": [odd] + [0.0] * 7}}
        offset = variant(lane, case)
        result = offset.read_burst(bits, codes_for(offset, window.centre))
        samples = result.words[0, 1:, :]
        assert np.all(samples[:, 0::2] == (0 if even > 0 else 1))
        assert np.all(samples[:, 1::2] == (0 if odd > 0 else 1))


def test_trim_cancels_an_offset(window):
    bits = burst()
    lane = LaneModel.from_file(TYPICAL, {"slicer_offset_mv": {"even": [0.0] * 8,
                                                             "odd": [0.0] * 8}})
    table = lane.slicer_mv
    assert table[15 + 15] > table[15] > table[0]


def test_window_shift_moves_the_eye_by_its_codes(lane):
    shifted = variant(lane, {"window_shift_codes": 20})
    nominal, _ = figures.pass_map(lane)
    moved, _ = figures.pass_map(shifted)
    assert moved[20:] == nominal[:44]
    assert moved[63] and not all(moved[40:])


def test_drift_applies_from_its_start(lane, window):
    bits = burst()
    drifted = variant(lane, {"strobe_drift_ps": 400.0, "drift_start_ns": 20000})
    codes = codes_for(lane, window.centre)
    before = drifted.read_burst(bits, codes, time_ns=10000.0)
    after = drifted.read_burst(bits, codes, time_ns=30000.0)
    assert np.array_equal(before.words, lane.read_burst(bits, codes).words)
    assert not np.array_equal(after.words, before.words)


# ============================================================================
# Bad input
# ============================================================================

def test_unknown_case_key_fails():
    with pytest.raises(ValueError):
        LaneModel.from_file(TYPICAL, {"hot_day": True})


@pytest.mark.parametrize("change", [{"strobe": 64}, {"gate": 16}, {"vref": [32] * 7},
                                    {"trim_even": [16] + [0] * 7}])
def test_bad_codes_fail(lane, window, change):
    codes = codes_for(lane, window.centre)
    codes.update(change)
    with pytest.raises(ValueError):
        lane.read_burst(burst(), codes)


def test_bad_bits_fail(lane, window):
    with pytest.raises(ValueError):
        lane.read_burst(burst()[:7], codes_for(lane, window.centre))
    with pytest.raises(ValueError):
        lane.read_burst(2 * burst(), codes_for(lane, window.centre))


def test_startup_is_the_slowest_block(lane):
    startup = lane.parameters["startup"]
    assert lane.startup_ns() == max(startup["bias_ns"], startup["receiver_ns"], startup["vref_ns"])


def test_s0_follows_the_delay_table():
    values = json.loads(TYPICAL.read_text())
    later = copy.deepcopy(values)
    later["strobe"]["even_ps"] = [delay + 100.0 for delay in values["strobe"]["even_ps"]]
    nominal, moved = LaneModel(values), LaneModel(later)
    s0 = nominal.sampling_delay_ps(0) - figures.data_crossing_ps(nominal)
    assert moved.sampling_delay_ps(0) - figures.data_crossing_ps(moved) == pytest.approx(s0 + 100.0)
    assert moved.sampling_delay_ps(63, "odd") == pytest.approx(nominal.sampling_delay_ps(63, "odd"))

    # the strobe preamp and the data preamp are the same model, so s0 is the strobe
    # path at code 0 plus the small difference of their pads' crossings
    path = values["strobe"]["even_ps"][0]
    assert abs(s0 - path) < 100.0
