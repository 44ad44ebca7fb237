# ----------------------------------------------------------------------------
# test_vref_step.py : known answers of the Vref step deck
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from deck_stand_in import run_with_cells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref_step.sp"
STAND_IN = ROOT / "tests" / "cases" / "vref_step_rc.sp"
CODE_EDGE_NS = 0.025                    # the code bit crosses mid-rail halfway up its edge
STEP_NS = 0.1                           # the deck's step limit, the figure's resolution
LOAD_PF = 1.01                          # the stand-in's 1 pF and the deck's 10 fF of route


def run_deck(tmp_path, cells):
    done = run_with_cells(tmp_path, DECK, cells)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    return done, figures


def settle_ns(kohm):
    """Time for one LSB to fall within half an LSB, the last point outside one step earlier."""
    return CODE_EDGE_NS + kohm * LOAD_PF * math.log(2)


@pytest.mark.parametrize("kohm", [10, 20])
def test_settling_of_a_known_time_constant(tmp_path, kohm):
    cells = STAND_IN.read_text().replace("rsettle target vref 10k", f"rsettle target vref {kohm}k")
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode == 0, done.stderr
    assert figures["step_mv"] == pytest.approx(1200 * 0.4 / 63, abs=0.01)
    assert figures["band_mv"] == pytest.approx(600 * 0.4 / 63, abs=0.001)
    assert settle_ns(kohm) - STEP_NS <= figures["settle_ns"] <= settle_ns(kohm) + 0.01


def test_downward_step_is_judged_the_same(tmp_path):
    cells = STAND_IN.read_text().replace("(v(c5) > 0.6 ?", "(v(c5) < 0.6 ?")
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode == 0, done.stderr
    assert figures["step_mv"] == pytest.approx(-1200 * 0.4 / 63, abs=0.01)
    assert settle_ns(10) - STEP_NS <= figures["settle_ns"] <= settle_ns(10) + 0.01


def test_step_that_never_settles_prints_the_whole_window(tmp_path):
    cells = STAND_IN.read_text().replace("rsettle target vref 10k", "rsettle target vref 1meg")
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ns"] == pytest.approx(50.0, abs=0.01)


def test_missing_ladder_fails(tmp_path):
    cells = re.sub(r"\.subckt vref_ladder.*?\.ends vref_ladder", "", STAND_IN.read_text(),
                   flags=re.S)
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode != 0
    assert "settle_ns" not in figures
