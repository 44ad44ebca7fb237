# ----------------------------------------------------------------------------
# test_vref_ripple.py : known answers of the Vref ripple deck
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from deck_stand_in import run_with_cells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vref_ripple.sp"
STAND_IN = ROOT / "tests" / "cases" / "vref_ripple_sine.sp"
WINDOWS = "(time < 5n ? 1m : (time < 6.25n ? 3m : 2m))"


def run_deck(tmp_path, cells):
    done = run_with_cells(tmp_path, DECK, cells)
    figures = {}
    for name, value in re.findall(r"^(vref_\w+) = (\S+)$", done.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return done, figures


def test_ripple_and_level_at_both_codes(tmp_path):
    done, figures = run_deck(tmp_path, STAND_IN.read_text())
    assert done.returncode == 0, done.stderr
    assert figures["vref_mv"] == pytest.approx([840.0, 1080.0], abs=0.01)
    assert figures["vref_ripple_mv"] == pytest.approx([6.0, 3.0], abs=0.01)


@pytest.mark.parametrize("windows", ["(time < 5n ? 3m : (time < 6.25n ? 1m : 2m))",
                                     "(time < 5n ? 1m : (time < 6.25n ? 2m : 3m))"])
def test_largest_period_first_or_last(tmp_path, windows):
    done, figures = run_deck(tmp_path, STAND_IN.read_text().replace(WINDOWS, windows))
    assert done.returncode == 0, done.stderr
    assert figures["vref_ripple_mv"] == pytest.approx([6.0, 3.0], abs=0.01)


def test_ripple_before_the_window_is_left_out(tmp_path):
    windows = "(time < 3.7n ? 20m : (time < 6.25n ? 1m : 2m))"
    done, figures = run_deck(tmp_path, STAND_IN.read_text().replace(WINDOWS, windows))
    assert done.returncode == 0, done.stderr
    assert figures["vref_ripple_mv"] == pytest.approx([4.0, 2.0], abs=0.05)


def test_missing_ladder_fails(tmp_path):
    cells = re.sub(r"\.subckt vref_ladder.*?\.ends vref_ladder", "", STAND_IN.read_text(),
                   flags=re.S)
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode != 0
    assert "vref_ripple_mv" not in figures


def test_missing_strobe_split_fails(tmp_path):
    cells = re.sub(r"\.subckt dqs_gate.*?\.ends dqs_gate", "", STAND_IN.read_text(), flags=re.S)
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode != 0
    assert "vref_ripple_mv" not in figures
