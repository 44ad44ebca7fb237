# ----------------------------------------------------------------------------
# test_offset_bench.py : offset bench levels, scoring and ngspice session
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import offset
from spicebench import logic_pins, ngspice

VDD = 1.2

# a pin table unlike the slicer's own decode, so that its use shows
TABLE = {code: tuple((code >> bit) & 1 for bit in (4, 3, 2, 1, 0)) for code in range(-16, 16)}


class Supplies:
    vdd = VDD
    vddq = VDD


# ============================================================================
# Levels and clocks
# ============================================================================

def test_source_level_known_answer():
    # 0.85 V through 40 ohm against 60 ohm to 1.2 V gives 0.99 V at the pad
    assert offset.source_level(0.99, VDD) == pytest.approx(0.85)
    assert offset.source_level(0.69, VDD) == pytest.approx(0.35)


def test_levels_inside_the_ladder():
    assert offset.LADDER_LOW < offset.PAD_LOW < offset.PAD_HIGH < offset.LADDER_HIGH


def test_vref_guesses_nearest_the_pad_levels():
    # 0.575 and 0.825 VDDQ fall at codes 11.8 and 51.2 of the 0.50 to 0.90 ladder, so the
    # first codes above them are 12 and 52
    assert offset.vref_guesses() == (12, 52)


def test_clock_edges_at_the_rises():
    text = offset.clock((0.1, 1.6), VDD)
    assert text.startswith("pwl(0 0 0.08n 0 0.12n 1.2 0.705n 1.2 0.745n 0 1.58n 0")


def test_samples_follow_their_pad_edge_by_half_a_nanosecond():
    settled = offset.PAD_STEP + 0.5
    assert offset.EVEN_RISES[1] >= settled and offset.ODD_RISES[1] >= settled
    assert offset.PAD_STEP >= offset.ODD_RISES[0] + 0.3


# ============================================================================
# Decisions and scoring
# ============================================================================

def reader():
    return offset.Pin(session=None, corner=Supplies(), table=TABLE)


def test_decision_levels():
    pin = reader()
    assert pin.decision(1.19) is True
    assert pin.decision(0.01) is False
    assert pin.decision(0.6) is None


def test_errors_scored_apart():
    right = {"qe1": True, "qe2": False, "qo1": True, "qo2": False}
    assert offset.Pin.errors(right) == (0, 0)
    assert offset.Pin.errors(dict(right, qe1=False)) == (1, 0)
    assert offset.Pin.errors(dict(right, qo2=True)) == (0, 1)
    assert offset.Pin.errors({"qe1": False, "qe2": True, "qo1": True, "qo2": False}) == (2, 0)
    assert offset.Pin.errors(dict(right, qe2=None, qo1=None)) == (1, 1)


def test_errors_missing_read_fails():
    with pytest.raises(KeyError):
        offset.Pin.errors({"qe1": True, "qe2": False, "qo1": True})


# ============================================================================
# Session
# ============================================================================

def test_session_values(tmp_path):
    with ngspice.Session(tmp_path) as session:
        values = session.values(["let level = 0.5 * 3", "print level"], ["level"])
        assert values["level"] == pytest.approx(1.5)
        values = session.values(["let level = 2.25", "print level"], ["level"])
        assert values["level"] == pytest.approx(2.25)


def test_session_missing_value_fails(tmp_path):
    with ngspice.Session(tmp_path) as session:
        with pytest.raises(ngspice.SimulationError):
            session.values(["let other = 1", "print other"], ["level"])


def test_session_error_line_fails(tmp_path):
    with ngspice.Session(tmp_path) as session:
        with pytest.raises(ngspice.SimulationError):
            session.command("nosuchcommand")


# ============================================================================
# Read circuit
# ============================================================================

def fake_corner(tmp_path, seeds=1):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n" + ".option seed=7\n" * seeds + ".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return SimpleNamespace(header=header, netlist=netlist, folder=tmp_path, vdd=VDD, vddq=VDD)


def test_read_deck_holds_the_blocks_and_the_seed(tmp_path):
    text = offset.read_deck(fake_corner(tmp_path), 15, TABLE).read_text()
    assert text.count(".option seed=7") == 1
    for instance in ("xesd  pad vddq 0 pad_esd",
                     "xesdr pad gate vdd 0 rx_esd",
                     "xodt  pad odt o4 o3 o2 o1 o0 vddq 0 odt_unit m=4",
                     "xvref v5 v4 v3 v2 v1 v0 vref vddq 0 vref_ladder",
                     "xpre  gate vref en nbias outp outn vdd 0 rx_preamp"):
        assert instance in text
    assert "bodt" not in text and "vladder" not in text
    # ODT code 15 is 01111 on o4..o0, Vref starts at code 32
    assert "vo4 o4 0 dc 0" in text and "vo0 o0 0 dc 1.2" in text
    assert "vv5 v5 0 dc 1.2" in text and "vv0 v0 0 dc 0" in text
    # both trims start at the table's pins for code 0
    assert "ve4 e4 0 dc 0" in text and "vf4 f4 0 dc 0" in text


def test_two_seed_lines_fail(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.read_deck(fake_corner(tmp_path, seeds=2), 15, TABLE)


def test_no_seed_line_fails(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.read_deck(fake_corner(tmp_path, seeds=0), 15, TABLE)


# ============================================================================
# Reads of one level
# ============================================================================

def test_near_level_known_answers():
    # codes 0.00635 VDDQ apart from 0.50: 27 is 0.671, 180 mV under the high level
    assert offset.near_level(12) is False
    assert offset.near_level(27) is False
    assert offset.near_level(28) is None
    assert offset.near_level(32) is None
    assert offset.near_level(35) is None
    assert offset.near_level(36) is True
    assert offset.near_level(52) is True


def test_near_level_bad_code_fails():
    from spicebench import trim
    with pytest.raises(trim.TrimError):
        offset.near_level(64)


def test_level_errors_scored_apart():
    read = {"qe1": True, "qo1": True}
    assert offset.Pin.level_errors(read, True) == (0, 0)
    assert offset.Pin.level_errors(read, False) == (1, 1)
    assert offset.Pin.level_errors({"qe1": False, "qo1": True}, False) == (0, 1)
    assert offset.Pin.level_errors({"qe1": True, "qo1": False}, False) == (1, 0)
    assert offset.Pin.level_errors({"qe1": None, "qo1": True}, True) == (1, 0)


def test_level_errors_missing_read_fails():
    with pytest.raises(KeyError):
        offset.Pin.level_errors({"qe1": True}, True)


class Recorder:
    """A session that records the commands of a read and prints set values."""

    def __init__(self, value=1.2):
        self.commands = []
        self.value = value

    def values(self, commands, names):
        self.commands = list(commands)
        return {name: self.value for name in names}


def test_one_level_read_holds_the_pad_and_stops_early():
    session = Recorder()
    pin = offset.Pin(session, Supplies(), TABLE)
    result = pin.run(12, 0, 0, (0.69,))
    held = offset.source_level(0.69, VDD)
    assert f"alter @vp0[dc] = {held:.6f}" in session.commands
    assert f"alter @vp1[dc] = {held:.6f}" in session.commands
    assert f"tran 5p {offset.LEVEL_TSTOP:g}n 0 50p" in session.commands
    assert sorted(result) == ["pe1", "po1", "qe1", "qo1", "vref_v"]
    assert (pin.reads, pin.level_reads) == (1, 1)


def test_read_drives_the_logic_pins_of_each_trim():
    session = Recorder()
    offset.Pin(session, Supplies(), TABLE).run(32, -1, 3, (0.99, 0.69))
    for index, level in enumerate((1.2, 1.2, 1.2, 1.2, 1.2)):
        assert f"alter @ve{4 - index}[dc] = {level:.6f}" in session.commands
    for index, level in enumerate((0.0, 0.0, 0.0, 1.2, 1.2)):
        assert f"alter @vf{4 - index}[dc] = {level:.6f}" in session.commands


def test_read_at_a_code_missing_from_the_table_fails():
    table = {code: pins for code, pins in TABLE.items() if code != 5}
    with pytest.raises(logic_pins.LogicPinsError):
        offset.Pin(Recorder(), Supplies(), table).run(32, 5, 0, (0.99, 0.69))


def test_two_level_read_steps_the_pad():
    session = Recorder()
    pin = offset.Pin(session, Supplies(), TABLE)
    result = pin.run(32, 0, 0, (0.99, 0.69))
    assert f"alter @vp0[dc] = {offset.source_level(0.99, VDD):.6f}" in session.commands
    assert f"alter @vp1[dc] = {offset.source_level(0.69, VDD):.6f}" in session.commands
    assert f"tran 5p {offset.TSTOP:g}n 0 50p" in session.commands
    assert set(result) >= {"qe1", "qe2", "qo1", "qo2", "pe2", "po2"}
    assert (pin.reads, pin.level_reads) == (1, 0)


@pytest.mark.parametrize("levels", [(), (0.6, 0.7, 0.8)])
def test_read_of_no_or_three_levels_fails(levels):
    with pytest.raises(offset.BenchError):
        offset.Pin(Recorder(), Supplies(), TABLE).run(32, 0, 0, levels)


def test_one_level_read_moves_the_pad_step_past_its_end_and_back():
    session = Recorder()
    pin = offset.Pin(session, Supplies(), TABLE)
    pin.run(12, 0, 0, (0.69,))
    moved = [command for command in session.commands if command.startswith("alter @vstep[pwl]")]
    assert moved == ["alter @vstep[pwl] = [ 0 0 10e-9 0 10.08e-9 1 ]"]
    assert offset.LEVEL_STEP > offset.LEVEL_TSTOP

    pin.run(12, 0, 0, (0.99,))
    assert not any(command.startswith("alter @vstep") for command in session.commands)

    pin.run(32, 0, 0, (0.99, 0.69))
    assert "alter @vstep[pwl] = [ 0 0 1.0375e-9 0 1.1175e-9 1 ]" in session.commands


def test_step_source_matches_the_deck(tmp_path):
    text = offset.read_deck(fake_corner(tmp_path), 15, TABLE).read_text()
    assert f"vstep step 0 {offset.step_source(offset.PAD_STEP)}" in text
    assert offset.step_source(1.0375) == "pwl(0 0 1.0375n 0 1.1175n 1)"


def test_lower_park_guess_known_answers():
    # 40 ladder codes are 304.8 mV against the levels' 300 mV, two trim steps of
    # 2.5 mV; 41 codes are 312.4 mV, five steps
    assert offset.lower_park_guess(VDD, (12, 52), (-1, 1)) == (1, 3)
    assert offset.lower_park_guess(VDD, (11, 52), (-3, -2)) == (2, 3)
    assert offset.lower_park_guess(VDD, (12, 52), (16, 0)) == (17, 2)


def test_threshold_windows_share_one_grid():
    steps = [2 * half / 2 ** count for half, count in offset.THRESHOLD_WINDOWS]
    assert steps == pytest.approx([steps[0]] * len(steps))
    assert steps[0] == pytest.approx(0.625)
