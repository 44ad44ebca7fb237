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


# ============================================================================
# Launch of the write ports from the routed logic
# ============================================================================

def launch_file(tmp_path, corner="typical", **changes):
    ports = {port: {"rise": 1.2 + 0.01 * index, "fall": 1.1 + 0.01 * index}
             for index, port in enumerate(lane.LAUNCH_PORTS)}
    ports.update(changes)
    path = tmp_path / "launch.json"
    path.write_text(json.dumps({"late": {corner: ports}}))
    return path


def test_launch_times_in_seconds_by_edge(tmp_path):
    times = lane.launch_times("typical", launch_file(tmp_path))
    assert times["write_valid"]["rise"] == pytest.approx(1.2e-9)
    assert times["write_valid"]["fall"] == pytest.approx(1.1e-9)
    assert times["write_data[7]"]["rise"] == pytest.approx(1.28e-9)


@pytest.mark.parametrize("corner, changes", [
    ("slow", {}),
    ("typical", {"write_valid": {"rise": 1.2}}),
    ("typical", {"write_data[3]": {"rise": "late", "fall": 1.0}}),
    ("typical", {"write_data[0]": {"rise": 5.5, "fall": 1.0}}),
    ("typical", {"write_data[0]": {"rise": -0.1, "fall": 1.0}}),
])
def test_launch_times_refuse_a_missing_or_garbled_entry(tmp_path, corner, changes):
    path = launch_file(tmp_path, **changes)
    with pytest.raises(lane.BenchError):
        lane.launch_times(corner, path)


def test_launch_times_refuse_a_missing_file(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.launch_times("typical", tmp_path / "none.json")


def test_launch_changes_take_the_edge_of_each_level():
    edges = [10e-9, 15e-9, 20e-9]
    launch = {"rise": 2.0e-9, "fall": 1.0e-9}
    changes = lane.launch_changes(edges, [1, 0, 1], launch, 1.2)
    half = lane.SOURCE_EDGE / 2
    assert [time for time, _ in changes] == pytest.approx([12e-9 - half, 16e-9 - half,
                                                           22e-9 - half])
    assert [level for _, level in changes] == [1.2, 0.0, 1.2]
