# ----------------------------------------------------------------------------
# test_logic_bench.py : logic bench's lane store, APB host, gate timer, reset test
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

from model.lane import LaneModel
from tests.rtl import logic, logic_bench
from tests.rtl.logic_bench import Lane, enable_cycles

BITS = 16


def parameters(corner):
    return json.loads((ROOT / "model/parameters" / f"{corner}.json").read_text())


def codes(lane, vref=32, strobe=32):
    return {"pd": 15, "odt": 15, "vref": [vref] * 8, "trim_even": [0] * 8, "trim_odd": [0] * 8,
            "strobe": strobe, "gate": lane.gate_window()[0]}


def bursts():
    return [np.random.default_rng(seed).integers(0, 2, (8, BITS)).astype(np.uint8)
            for seed in (1, 2)]


# ============================================================================
# Shared waveforms give the model's own reads
# ============================================================================

# Cases of the logic bench that move the pins, the slicers or the strobe.
CASES = [None, {"pin_skew_ui": [0, 0, 3, 0, 0, 0, 0, 0]},
         {"pin_narrow_ui": [0.0] * 5 + [0.3, 0.0, 0.0]},
         {"slicer_offset_mv": {"even": [20, -20] * 4, "odd": [-20, 20] * 4}},
         {"strobe_drift_ps": 300.0, "drift_start_ns": 0.0}]


@pytest.fixture
def empty_stores():
    for store in (logic_bench.CURRENTS, logic_bench.RESPONSES, logic_bench.STROBE_DELAYS):
        store.clear()
    yield
    for store in (logic_bench.CURRENTS, logic_bench.RESPONSES, logic_bench.STROBE_DELAYS):
        store.clear()


@pytest.mark.parametrize("order", [1, -1])
def test_shared_reads_equal_fresh_models(empty_stores, order):
    values = parameters("typical")
    patterns = bursts()
    for case in CASES[::order]:
        shared, fresh = Lane(values, case), LaneModel(values, case)
        assert shared.strobe_amp_ps == fresh.strobe_amp_ps
        for vref in (30, 34):
            for bits in patterns:
                mine = shared.read_burst(bits, codes(fresh, vref), time_ns=100.0)
                theirs = fresh.read_burst(bits, codes(fresh, vref), time_ns=100.0)
                assert mine.edges == theirs.edges and mine.words.size > 0
                assert np.array_equal(mine.words, theirs.words), (case, vref)
    assert logic_bench.CURRENTS and logic_bench.RESPONSES


def test_stores_keep_parameter_sets_apart(empty_stores):
    typical, slow = parameters("typical"), parameters("slow")
    bits = bursts()[0]
    Lane(typical).read_burst(bits, codes(LaneModel(typical)))
    shared, fresh = Lane(slow), LaneModel(slow)
    assert shared.strobe_amp_ps == fresh.strobe_amp_ps
    mine = shared.slicer_wave(bits[0], [bits[1]], 32, 15, stop_ps=(BITS + 24) * 625.0)
    theirs = fresh.slicer_wave(bits[0], [bits[1]], 32, 15, stop_ps=(BITS + 24) * 625.0)
    assert np.array_equal(mine[1], theirs[1])


def test_response_answers_are_copies(empty_stores):
    lane = Lane(parameters("typical"))
    current = np.linspace(0.0, 0.01, 400)
    first = lane._response(current, "dq_pad")
    first += 1e3
    assert not np.array_equal(first, lane._response(current, "dq_pad"))


# ============================================================================
# Gate enable timer
# ============================================================================

def test_enable_cycles_known_lengths():
    assert enable_cycles(1000, 96000) == 19
    assert enable_cycles(2500, 17500) == 3
    assert enable_cycles(0, 95000) != 38


def test_enable_cycles_keeps_a_fraction():
    assert enable_cycles(0, 93000) == pytest.approx(18.6)
    assert enable_cycles(0, 93000) not in (18, 19)


@pytest.mark.parametrize("opened, closed", [(5000, 5000), (96000, 1000), (None, 5000)])
def test_enable_cycles_refuses_bad_edges(opened, closed):
    with pytest.raises((ValueError, TypeError)):
        enable_cycles(opened, closed)


# ============================================================================
# Reset test
# ============================================================================

def test_reset_test_counts_each_unknown_bit(tmp_path):
    unknown, checked, in_reset = logic.run_reset_test(
        tmp_path, [str(ROOT / "tests/cases/phy_byte_unknown.sv")])
    assert (unknown, checked) == (8, 405)
    assert in_reset > 20


def test_reset_test_of_the_logic(tmp_path):
    unknown, checked, in_reset = logic.run_reset_test(tmp_path)
    assert (unknown, checked) == (0, 405)
    assert in_reset > 20


# ============================================================================
# APB host
# ============================================================================

def test_apb_host_on_a_stand_in(tmp_path):
    from xml.etree import ElementTree
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[str(ROOT / "tests/cases/apb_stand_in.sv")],
                 hdl_toplevel="apb_stand_in", build_dir=tmp_path / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    report = runner.test(hdl_toplevel="apb_stand_in", test_module="tests.cases.apb_host_cases",
                         build_dir=tmp_path / "sim", test_dir=tmp_path,
                         log_file=tmp_path / "cases.log", seed=1)
    results = ElementTree.parse(report).getroot().iter("testcase")
    cases = {case.get("name"): case for case in results}
    assert set(cases) == {"write_then_read", "error_response_fails", "wait_state_fails",
                          "unknown_read_data_fails"}
    failed = [name for name, case in cases.items()
              if case.find("failure") is not None or case.find("error") is not None]
    assert not failed, (tmp_path / "cases.log").read_text()[-3000:]
