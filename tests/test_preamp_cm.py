# ----------------------------------------------------------------------------
# test_preamp_cm.py : known answers of the preamp common-mode gain deck
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rx_preamp_cm.sp"
STAND_IN = ROOT / "tests" / "cases" / "preamp_linear.sp"

def run_deck(tmp_path, cells):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{cells}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          timeout=60, cwd=tmp_path)
    figures = {}
    for name, value in re.findall(r"^(preamp_\w+) = (\S+)$", done.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return done, figures


def test_gain_and_common_mode(tmp_path):
    done, figures = run_deck(tmp_path, STAND_IN.read_text())
    assert done.returncode == 0, done.stderr
    assert figures["preamp_cm_mv"] == pytest.approx([600, 840, 1080])
    assert figures["preamp_gain"] == pytest.approx([2.5, 2.5, 1.0], rel=0.01)


def test_swapped_outputs_give_negative_gain(tmp_path):
    swapped = STAND_IN.read_text().replace("gout outn outp", "gout outp outn")
    done, figures = run_deck(tmp_path, swapped)
    assert done.returncode == 0, done.stderr
    assert figures["preamp_gain"] == pytest.approx([-2.5, -2.5, -1.0], rel=0.01)


def test_missing_preamp_fails(tmp_path):
    bias_only = STAND_IN.read_text().split(".subckt rx_preamp")[0]
    done, figures = run_deck(tmp_path, bias_only)
    assert done.returncode != 0
    assert "preamp_gain" not in figures


def test_gain_taken_at_the_pins(tmp_path):
    loaded = STAND_IN.read_text().replace("ibp  outp vss 100u", "ibp  outp vss 100u\nrload inn vss 41k")
    done, figures = run_deck(tmp_path, loaded)
    assert done.returncode == 0, done.stderr
    assert figures["preamp_gain"] == pytest.approx([2.5, 2.5, 2.5], rel=0.01)
