# ----------------------------------------------------------------------------
# test_offset_bench.py : offset bench levels, scoring and ngspice session
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402
from dqlane import ngspice  # noqa: E402

VDD = 1.2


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
    return offset.Pin(session=None, corner=Supplies())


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
