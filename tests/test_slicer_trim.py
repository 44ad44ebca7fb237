# ----------------------------------------------------------------------------
# test_slicer_trim.py : trim step, least step, logic pin table, slicer_trim bench
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import slicer_trim
from model.decks import slicer_code, slicer_pins
from spicebench import logic_pins, slicer
from tests.deck_stand_in import stand_in_corner

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "slicer_clocked.sp"


# ============================================================================
# Trim step
# ============================================================================

def test_trim_step_known_answer():
    assert slicer.trim_step_mv({-15: -50.0, 0: 1.0, 15: 70.0}) == pytest.approx(4.0)


def test_trim_step_codes_in_either_order():
    assert slicer.trim_step_mv({15: 70.0, 0: 1.0, -15: -50.0}) == pytest.approx(4.0)
    assert slicer.trim_step_mv({0: 1.0, 15: 70.0}) == pytest.approx(69.0 / 15)


def test_trim_step_sign():
    assert slicer.trim_step_mv({-15: 70.0, 15: -50.0}) == pytest.approx(-4.0)


@pytest.mark.parametrize("thresholds", [
    {},
    {0: 1.0},
    {-15: -50.0, 15.0: 70.0},
    {-15: -50.0, True: 70.0},
    {-15: float("nan"), 15: 70.0},
    {-15: "low", 15: 70.0},
    [(-15, -50.0), (15, 70.0)],
])
def test_trim_step_bad_input_fails(thresholds):
    with pytest.raises(ValueError):
        slicer.trim_step_mv(thresholds)


# ============================================================================
# Least step
# ============================================================================

def test_least_step_known_answer():
    thresholds = {code: 4.0 * code for code in range(-15, 16)}
    thresholds[3] = 4.0 * 3 + 1.5
    assert slicer.least_step_mv(thresholds) == (pytest.approx(2.5), 3)


@pytest.mark.parametrize("small_at, other_at", [(-15, 14), (14, -15)])
def test_least_step_picks_the_smaller_in_either_place(small_at, other_at):
    thresholds = {code: 5.0 * code for code in range(-15, 16)}
    for code in range(small_at + 1, 16):
        thresholds[code] -= 3.0
    for code in range(other_at + 1, 16):
        thresholds[code] -= 2.0
    assert slicer.least_step_mv(thresholds) == (pytest.approx(2.0), small_at)


def test_least_step_of_a_fall_is_negative():
    thresholds = {code: 4.0 * code + (70.0 if code < 0 else 0.0) for code in range(-15, 16)}
    assert slicer.least_step_mv(thresholds) == (pytest.approx(-66.0), -1)


def test_least_step_codes_in_any_order():
    thresholds = {2: 9.0, 0: 1.0, 1: 6.0}
    assert slicer.least_step_mv(thresholds) == (pytest.approx(3.0), 1)


def test_least_step_missing_code_fails():
    thresholds = {code: 4.0 * code for code in range(-15, 16)}
    del thresholds[7]
    with pytest.raises(ValueError, match="missing"):
        slicer.least_step_mv(thresholds)


@pytest.mark.parametrize("thresholds", [{}, {0: 1.0}, {0: 1.0, 1: float("inf")}, {0: 1.0, 1.0: 2.0}])
def test_least_step_bad_input_fails(thresholds):
    with pytest.raises(ValueError):
        slicer.least_step_mv(thresholds)


# ============================================================================
# Slicer's own decode
# ============================================================================

@pytest.mark.parametrize("code, pins", [(0, [1, 0, 0, 0, 0]), (5, [1, 0, 1, 0, 1]),
                                        (-5, [0, 0, 1, 0, 1]), (-15, [0, 1, 1, 1, 1]),
                                        (8, [1, 1, 0, 0, 0])])
def test_slicer_pins_and_code(code, pins):
    assert slicer_pins(code) == pins
    assert slicer_code(pins) == code


def test_slicer_code_of_two_complement_pins():
    assert slicer_code([1, 1, 1, 1, 1]) == 15
    assert slicer_code([0, 0, 0, 0, 1]) == -1
    assert slicer_code([0, 0, 0, 0, 0]) == 0


@pytest.mark.parametrize("pins", [[1, 0, 0, 0], [1, 0, 0, 0, 2], [True, 0, 0, 0, 0], "10000"])
def test_slicer_code_bad_pins_fail(pins):
    with pytest.raises(ValueError):
        slicer_code(pins)


@pytest.mark.parametrize("code", [16, -16, 1.0, True])
def test_slicer_pins_out_of_range_fails(code):
    with pytest.raises(ValueError):
        slicer_pins(code)


# ============================================================================
# Pin table from the logic's report
# ============================================================================

def report(encode, skip=None, change=None):
    """A testbench report of every slicer at every code, pins from encode(code)."""
    lines = []
    for slicer_name, pin in logic_pins.SLICERS:
        for code in logic_pins.CODES:
            if (slicer_name, pin, code) == skip:
                continue
            bits = encode(code)
            if (slicer_name, pin, code) == change:
                bits = [1 - bits[0]] + bits[1:]
            lines.append(f"slicer = {slicer_name} pin = {pin} code = {code} "
                         f"pins = {''.join(map(str, bits))}")
    lines.append(f"slicers_reported = {len(lines)}")
    return "\n".join(lines) + "\n"


def two_complement(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def test_table_from_a_report():
    table = logic_pins.read_table(report(two_complement))
    assert sorted(table) == list(range(-16, 16))
    assert table[-1] == (1, 1, 1, 1, 1)
    assert table[5] == (0, 0, 1, 0, 1)
    assert logic_pins.pins_of(table, -16) == [1, 0, 0, 0, 0]


def test_table_missing_code_fails():
    with pytest.raises(logic_pins.LogicPinsError, match="code 3 is missing"):
        logic_pins.read_table(report(two_complement, skip=("odd", 6, 3)))


def test_table_slicers_that_disagree_fail():
    with pytest.raises(logic_pins.LogicPinsError, match="different pins"):
        logic_pins.read_table(report(two_complement, change=("even", 2, -7)))


def test_table_garbled_line_fails():
    text = report(two_complement).replace("code = 9 pins = 01001", "code = 9 pins = 0100x", 1)
    with pytest.raises(logic_pins.LogicPinsError, match="unreadable"):
        logic_pins.read_table(text)


def test_table_without_its_count_fails():
    text = report(two_complement).replace("slicers_reported", "slicers_seen")
    with pytest.raises(logic_pins.LogicPinsError, match="count"):
        logic_pins.read_table(text)


def test_table_code_not_in_it_fails():
    table = logic_pins.read_table(report(two_complement))
    with pytest.raises(logic_pins.LogicPinsError):
        logic_pins.pins_of(table, 16)


def test_table_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_pins.LogicPinsError, match="not installed"):
        logic_pins.trim_table(tmp_path)


# ============================================================================
# Bench on a stand-in slicer
# ============================================================================

def stand_in(tmp_path, cells):
    return stand_in_corner(tmp_path, cells)


def cell_table():
    return {code: tuple(slicer_pins(code)) for code in range(-15, 16)}


def test_thresholds_at_the_cell_own_pins(tmp_path):
    found, _, searches = slicer_trim.thresholds(stand_in(tmp_path, STAND_IN.read_text()),
                                                cell_table(), 0.9)
    assert searches == 1
    for code in range(-15, 16):
        assert found[code] == pytest.approx(2.0 + 5.0 * code, abs=0.05)


def test_thresholds_at_two_complement_pins(tmp_path):
    table = {code: tuple(two_complement(code)) for code in range(-15, 16)}
    found, _, _ = slicer_trim.thresholds(stand_in(tmp_path, STAND_IN.read_text()), table, 0.9)
    assert found[-1] == pytest.approx(2.0 + 5.0 * 15, abs=0.05)
    assert found[-15] == pytest.approx(2.0 + 5.0, abs=0.05)
    assert found[7] == pytest.approx(2.0 - 5.0 * 7, abs=0.05)
    assert slicer.least_step_mv(found) == (pytest.approx(-75.0, abs=0.1), -1)


def test_thresholds_far_from_the_estimate_are_searched_again(tmp_path):
    reversed_cells = STAND_IN.read_text().replace("v = 2m + 5m", "v = 2m - 5m")
    found, _, searches = slicer_trim.thresholds(stand_in(tmp_path, reversed_cells), cell_table(), 0.9)
    assert searches == 2
    assert found[15] == pytest.approx(2.0 - 75.0, abs=0.05)
    assert slicer.trim_step_mv(found) == pytest.approx(-5.0, abs=0.01)


def test_next_start_on_the_line_of_the_thresholds_found():
    found = {-1: -3.0, 0: 2.0, 1: 7.0}
    assert slicer_trim.next_start(10, 0.0, 38.0, found) == pytest.approx(52.0)
    assert slicer_trim.next_start(-10, 0.0, -38.0, found) == pytest.approx(-48.0)


def test_next_start_beyond_the_stop_when_the_line_is_not():
    found = {-1: -3.0, 0: 2.0, 1: 7.0}
    assert slicer_trim.next_start(10, 60.0, 30.0, found) == pytest.approx(105.0)
    assert slicer_trim.next_start(10, 60.0, -30.0, found) == pytest.approx(15.0)
    assert slicer_trim.next_start(10, 20.0, 10.0, {0: 2.0}) == pytest.approx(35.0)


def test_every_slicer_has_its_own_clock(tmp_path):
    slicer_trim.thresholds(stand_in(tmp_path, STAND_IN.read_text()), cell_table(), 0.9)
    deck = (tmp_path / "slicer_trim_1.sp").read_text()
    assert "rclk0 clks clk0 100" in deck and "rclk30 clks clk30 100" in deck
    assert "x30 inp30 inn30 clk30 q30" in deck
    assert "rclk clks clk " not in deck


def test_bench_prints_its_figures(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN.read_text())
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.2", SIGNOFF_VDDQ="1.2", SIGNOFF_PROCESS="tt",
                       SIGNOFF_TEMP="25")
    done = subprocess.run([sys.executable, "-m", "benches.slicer_trim"], capture_output=True,
                          text=True, env=environment, cwd=ROOT, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    assert len([name for name in figures if name.startswith("threshold_")]) == 31

    # the stand-in's threshold follows the code that it makes of the logic's pins
    written = json.loads((tmp_path / "slicer_trim.json").read_text())
    expected = {int(code): 2.0 + 5.0 * slicer_code([int(bit) for bit in entry["pins"]])
                for code, entry in written.items()}
    for code in range(-15, 16):
        assert figures[f"threshold_{slicer_trim.label(code)}_mv"] == pytest.approx(expected[code], abs=0.05)
    assert figures["trim_step_mv"] == pytest.approx(slicer.trim_step_mv(expected), abs=0.01)
    least, _ = slicer.least_step_mv(expected)
    assert figures["least_step_mv"] == pytest.approx(least, abs=0.1)
    code = int(figures["least_step_code"])
    assert expected[code + 1] - expected[code] == pytest.approx(least, abs=0.1)
    assert (tmp_path / "trim_pins.log").is_file()


def test_bench_without_a_parameter_file_fails():
    with pytest.raises(Exception, match="no model parameter file"):
        slicer_trim.output_cm("nokit_corner")


# ============================================================================
# The logic's pins against the slicer's decode
# ============================================================================

def test_logic_drives_the_slicer_own_pins(tmp_path):
    table = logic_pins.trim_table(tmp_path)
    for code in range(-15, 16):
        assert list(table[code]) == slicer_pins(code), f"code {code}"
    assert list(table[-16]) == slicer_pins(-15)
