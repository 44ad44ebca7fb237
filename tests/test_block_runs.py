# ----------------------------------------------------------------------------
# test_block_runs.py : slicer search and unit runs on known stand-ins
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from model import blocks
from model.decks import BenchError
from tests.deck_stand_in import stand_in_corner

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "slicer_ideal.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def corner(tmp_path, cells):
    return stand_in_corner(tmp_path, cells)


def test_thresholds_of_a_known_slicer(tmp_path):
    measured = blocks.slicer_thresholds(corner(tmp_path, STAND_IN.read_text()), 0.9, 5.5)
    assert sorted(measured) == sorted(blocks.SLICER_PROBE_CODES)
    for code, threshold in measured.items():
        assert threshold == pytest.approx(2.0 + 5.0 * code, abs=0.05)


def test_threshold_beyond_the_search_fails(tmp_path):
    cells = STAND_IN.read_text().replace("v = 2m + 5m", "v = 60m + 5m")
    with pytest.raises(BenchError, match="reach"):
        blocks.slicer_thresholds(corner(tmp_path, cells), 0.9, 5.5)


def test_missing_slicer_fails(tmp_path):
    with pytest.raises(BenchError):
        blocks.slicer_thresholds(corner(tmp_path, "* no cells\n"), 0.9, 5.5)


def test_unit_resistances_of_known_units(tmp_path):
    cells = (ROOT / "tests" / "cases" / "units_linear.sp").read_text()
    environment = corner(tmp_path, cells)
    environment.vddq = 1.2
    result = blocks.units(environment)
    for volts in ("0v6", "0v84"):
        assert result[f"pd_ohm_{volts}"] == pytest.approx([100 + 10 * code for code in range(32)], abs=0.01)
        assert result[f"odt_ohm_{volts}"] == pytest.approx([300 - 5 * code for code in range(32)], abs=0.01)


@pytest.mark.parametrize("offset_mv", [1.234, -4.5])
def test_zq_comparator_offset_of_a_known_comparator(tmp_path, offset_mv):
    cells = (ROOT / "tests" / "cases" / "zq_comp_ideal.sp").read_text()
    environment = corner(tmp_path, cells.replace("1.234m", f"{offset_mv:g}m"))
    environment.vddq = 1.2
    step_mv = 2e3 * blocks.ZQ_OFFSET_SPAN_V / 2 ** blocks.ZQ_OFFSET_STEPS
    assert blocks.zq_comparator(environment) == pytest.approx(offset_mv, abs=step_mv)


def test_zq_comparator_outside_the_span_fails(tmp_path):
    cells = (ROOT / "tests" / "cases" / "zq_comp_ideal.sp").read_text()
    environment = corner(tmp_path, cells.replace("1.234m", "25m"))
    environment.vddq = 1.2
    with pytest.raises(BenchError):
        blocks.zq_comparator(environment)
