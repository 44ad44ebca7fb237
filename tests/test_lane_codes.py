# ----------------------------------------------------------------------------
# test_lane_codes.py : enable length, strobe timing and trim pins
# ----------------------------------------------------------------------------

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import lane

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


@pytest.mark.parametrize("pins", [[1, 0, 0, 0, 0], [0, 1, 1, 1, 1], (1, 1, 1, 1, 1)])
def test_trim_pins_pass_through(pins):
    assert lane.trim_bits(pins) == list(pins)


@pytest.mark.parametrize("pins", [[1, 0, 0, 0], [1, 0, 0, 0, 2], [True, 0, 0, 0, 0], 5])
def test_trim_pins_not_five_bits_fail(pins):
    with pytest.raises((lane.BenchError, TypeError)):
        lane.trim_bits(pins)


def test_codes_text_drives_the_trained_pins():
    codes = {"pd": 16, "odt": 15, "vref": 32, "strobe": 40, "gate": 9,
             "trim_even_pins": [0, 0, 0, 1, 1], "trim_odd_pins": [1, 1, 0, 0, 1]}
    text = lane.codes_text(SimpleNamespace(vdd=1.2), codes)
    for line in ("ve4 e4 0 0", "ve1 e1 0 1.2", "ve0 e0 0 1.2", "vf4 f4 0 1.2", "vf3 f3 0 1.2",
                 "vf2 f2 0 0", "vf0 f0 0 1.2"):
        assert line + "\n" in text
