# ----------------------------------------------------------------------------
# test_lane_codes.py : enable length, strobe timing and trim pins
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from benches import lane
from model import decks

ROOT = Path(__file__).resolve().parent.parent

UI = 625e-12


@pytest.mark.parametrize("bits, words", [(144, 19), (16, 3), (48, 7)])
def test_enable_spans_whole_words(bits, words):
    assert lane.enable_words(bits) == words


@pytest.mark.parametrize("bits", [143, 145, 17])
def test_enable_refuses_a_burst_off_the_word_clock(bits):
    with pytest.raises(lane.BenchError):
        lane.enable_words(bits)


def parameters():
    return json.loads((ROOT / "model/parameters/typical.json").read_text())


def test_strobe_timing_reads_the_line_at_its_code():
    values = parameters()
    strobe = values["strobe"]
    path_0, line_0 = lane.strobe_timing(values, 0)
    path_63, line_63 = lane.strobe_timing(values, 63)
    assert path_0 == path_63 > 0
    assert line_0 == pytest.approx(1e-12 * (strobe["even_ps"][0] - strobe["conv_ps"]))
    assert line_63 - line_0 == pytest.approx(1e-12 * (strobe["even_ps"][63] - strobe["even_ps"][0]))
    assert line_63 > line_0


def test_strobe_timing_refuses_a_missing_table():
    values = parameters()
    del values["strobe"]["conv_ps"]
    with pytest.raises(KeyError):
        lane.strobe_timing(values, 10)


@pytest.mark.parametrize("value, pins", [(0, [1, 0, 0, 0, 0]), (5, [1, 0, 1, 0, 1]),
                                         (-5, [0, 0, 1, 0, 1]), (-15, [0, 1, 1, 1, 1])])
def test_trim_pins_hold_side_and_size(value, pins):
    assert lane.trim_bits(value) == pins


def test_trim_pins_match_the_model_decks():
    for value in range(-15, 16):
        assert lane.trim_bits(value) == decks.slicer_pins(value)
