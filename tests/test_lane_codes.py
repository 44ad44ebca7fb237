# ----------------------------------------------------------------------------
# test_lane_codes.py : gate code, enable length and trim pins of the lane
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = 625e-12


@pytest.mark.parametrize("bits, words", [(144, 19), (16, 3), (48, 7)])
def test_enable_spans_whole_words(bits, words):
    assert lane.enable_words(bits) == words


@pytest.mark.parametrize("bits", [143, 145, 17])
def test_enable_refuses_a_burst_off_the_word_clock(bits):
    with pytest.raises(lane.BenchError):
        lane.enable_words(bits)


def opening_for(code, nudge=0.0):
    """Opening at code 0 that puts the static preamble's middle at the given code."""
    timing = {"t_burst": 20e-9, "strobe_path": 1.0e-9}
    middle = timing["t_burst"] - 5 * 2 * UI + timing["strobe_path"] + UI
    return timing, middle - (code + nudge) * 312.5e-12


@pytest.mark.parametrize("code", [0, 6, 15])
def test_gate_code_centres_the_static_preamble(code):
    timing, t_open0 = opening_for(code)
    assert lane.gate_code_for(timing, t_open0) == code


@pytest.mark.parametrize("nudge, code", [(0.4, 7), (-0.4, 7), (0.6, 8), (-0.6, 6)])
def test_gate_code_rounds_to_the_nearest_step(nudge, code):
    timing, t_open0 = opening_for(7, nudge)
    assert lane.gate_code_for(timing, t_open0) == code


def test_gate_code_follows_the_strobe_path():
    timing, t_open0 = opening_for(5)
    timing["strobe_path"] += 2 * 312.5e-12
    assert lane.gate_code_for(timing, t_open0) == 7


@pytest.mark.parametrize("code", [-1, 16])
def test_gate_code_out_of_range_fails(code):
    timing, t_open0 = opening_for(code)
    with pytest.raises(lane.BenchError):
        lane.gate_code_for(timing, t_open0)


@pytest.mark.parametrize("value, pins", [(0, [0, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1]),
                                         (-5, [1, 0, 1, 0, 1]), (-15, [1, 1, 1, 1, 1])])
def test_trim_pins_hold_side_and_size(value, pins):
    assert lane.trim_bits(value) == pins


class Folder:
    def __init__(self, path):
        self.folder = path


def test_analysis_seconds_read_from_the_log(tmp_path):
    (tmp_path / "deck.log").write_text("Total analysis time (seconds) = 12.5\n"
                                       "Total elapsed time (seconds) = 30.25\n")
    assert lane.analysis_seconds(Folder(tmp_path), "deck") == 12.5


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = 30.25\n",
                                  "Total analysis time (seconds) = \n"])
def test_analysis_seconds_missing_fails(tmp_path, text):
    (tmp_path / "deck.log").write_text(text)
    with pytest.raises(lane.BenchError):
        lane.analysis_seconds(Folder(tmp_path), "deck")


def test_analysis_seconds_without_a_log_fails(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.analysis_seconds(Folder(tmp_path), "deck")
