# ----------------------------------------------------------------------------
# test_deser_burst.py : known answers of the deserialiser burst deck
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from deck_stand_in import run_with_cells
from spicebench.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "deser_burst.sp"
GATE = ROOT / "tests" / "cases" / "deser_gate_delays.sp"

# ============================================================================
# Stand-in timing (the deck at 1.2 V)
# ============================================================================

START = 3000e-12
PERIOD = 1250e-12
GATE_CKB = 130e-12                          # as in the stand-in gate
CKBD_RISE = 600e-12
CKBD_FALL = 500e-12
LOAD = 700e-12
RCLK = 300e-12
WORD_CHANGE = 100e-12                       # after load
RAMP = 20e-12
BITS = prbs7(152)


def ckb_rise(edge):
    return START + PERIOD / 2 + (edge - 1) * PERIOD + GATE_CKB


def load_rise(word):
    return ckb_rise(4 * word) + CKBD_RISE + LOAD


def rclk_rise(word):
    if word <= 19:
        return load_rise(word) + RCLK
    return rclk_rise(19) + 2e-9 * (word - 19)   # surplus words fall inside the run


@dataclass
class Copy:
    """Word outputs of one stand-in deserialiser copy."""
    words: int = 19
    flips: set = field(default_factory=set)         # (word, wire) wrong throughout
    late: set = field(default_factory=set)          # (word, wire) right only 30 ps before rclk
    short: set = field(default_factory=set)         # (word, wire) wrong from 80 ps after rclk

    def wire(self, wire):
        changes = []
        for word in range(1, self.words + 1):
            bit = int(BITS[8 * (word - 1) + wire]) if word <= 19 else 1 - changes[-1][1]
            if (word, wire) in self.flips:
                bit = 1 - bit
            change = rclk_rise(word) - 30e-12 if (word, wire) in self.late else \
                min(load_rise(word), rclk_rise(word) - RCLK) + WORD_CHANGE
            changes.append((change, bit))
            if (word, wire) in self.short:
                changes.append((rclk_rise(word) + 80e-12, 1 - bit))
        return pwl(changes, 0)

    def rclk(self):
        changes = []
        for word in range(1, self.words + 1):
            changes += [(rclk_rise(word) - 0.6e-9, 0), (rclk_rise(word), 1)]
        return pwl(changes, 1)


def pwl(changes, initial):
    points = [(0.0, initial)]
    level = initial
    for instant, value in changes:
        if value != level:
            points += [(instant - RAMP / 2, level), (instant + RAMP / 2, value)]
            level = value
    return " ".join(f"{t * 1e12:.1f}p {{{v}*vdd}}" for t, v in points)


def stand_in(early, late):
    """Stand-in gate and deserialiser, with word outputs chosen by the copy's tcq."""
    lines = [GATE.read_text(),
             ".subckt rx_deser de do ck ckb rstb restartb w0 w1 w2 w3 w4 w5 w6 w7 rclk vdd vss",
             ".param early = {tcq < 175e-12 ? 1 : 0}", "vearly early vss {early}",
             "bckr1 ckr1 vss v = v(ckb)", "rckr1 ckr1 ckr2 50",
             f"tckr ckr2 vss ckr3 vss z0=50 td={CKBD_RISE * 1e12:g}p", "rckr3 ckr3 vss 50",
             "bckf1 ckf1 vss v = v(ckb)", "rckf1 ckf1 ckf2 50",
             f"tckf ckf2 vss ckf3 vss z0=50 td={CKBD_FALL * 1e12:g}p", "rckf3 ckf3 vss 50",
             "bckbd ckbd vss v = 4 * v(ckr3) * v(ckf3) / v(vdd)"]
    loads = [(load_rise(word), 1) for word in range(1, 20)]
    loads = [change for instant, _ in loads for change in ((instant, 1), (instant + 2.5e-9, 0))]
    lines.append(f"vload load vss pwl({pwl(loads, 0)})")
    for name, copy in (("e", early), ("l", late)):
        lines.append(f"vrclk_{name} rclk_{name} vss pwl({copy.rclk()})")
        for wire in range(8):
            lines.append(f"vw{wire}_{name} w{wire}_{name} vss pwl({copy.wire(wire)})")
    lines.append("brclk rclk vss v = v(early) * v(rclk_e) + (1 - v(early)) * v(rclk_l)")
    for wire in range(8):
        lines.append(f"bw{wire} w{wire} vss v = v(early) * v(w{wire}_e) + (1 - v(early)) * v(w{wire}_l)")
    lines.append(".ends rx_deser")
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, cells, deck_text=None):
    text = (deck_text or DECK.read_text()).replace(".include spice/rx_deser.sp", "")
    deck = tmp_path / "deser_burst.sp"
    deck.write_text(text)
    done = run_with_cells(tmp_path, deck, cells)
    figures = {}
    for name, value in re.findall(r"^(deser_\w+) = (\S+)$", done.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return done, figures


# ============================================================================
# Known answers
# ============================================================================

def test_clean_burst_and_its_delays(tmp_path):
    done, figures = run_deck(tmp_path, stand_in(Copy(), Copy()))
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["deser_words"] == [19, 19]
    assert figures["deser_errors"] == [0, 0]
    assert figures["deser_gate_ck_ps"] == pytest.approx([82], abs=3)
    assert figures["deser_gate_ckb_ps"] == pytest.approx([132], abs=3)
    assert figures["deser_de_after_ck_ps"] == pytest.approx([100], abs=2)
    assert figures["deser_do_after_ckb_ps"] == pytest.approx([100], abs=2)
    assert figures["deser_strobe_delay_ps"] == pytest.approx([600], abs=2)
    assert figures["deser_load_delay_ps"] == pytest.approx([700], abs=5)
    assert figures["deser_rclk_delay_ps"] == pytest.approx([300], abs=2)
    assert figures["deser_last_word_ps"] == pytest.approx([1600], abs=5)


@pytest.mark.parametrize("early, late, errors", [
    (Copy(flips={(3, 5)}), Copy(), [1, 0]),
    (Copy(), Copy(flips={(19, 7)}), [0, 1]),
    (Copy(flips={(1, 0), (1, 1)}), Copy(flips={(10, 2)}), [2, 1]),
    (Copy(late={(4, 3)}), Copy(short={(12, 6)}), [1, 1]),
])
def test_wrong_bits_counted_in_their_copy(tmp_path, early, late, errors):
    done, figures = run_deck(tmp_path, stand_in(early, late))
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["deser_words"] == [19, 19]
    assert figures["deser_errors"] == errors


@pytest.mark.parametrize("early, late, words, errors", [
    (Copy(), Copy(words=18), [19, 18], [0, 8]),
    (Copy(words=20), Copy(), [20, 19], [8, 0]),
    (Copy(), Copy(words=20), [19, 20], [0, 8]),
])
def test_missing_or_surplus_word(tmp_path, early, late, words, errors):
    done, figures = run_deck(tmp_path, stand_in(early, late))
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["deser_words"] == words
    assert figures["deser_errors"] == errors


def test_early_copy_short_of_its_last_word_fails(tmp_path):
    done, figures = run_deck(tmp_path, stand_in(Copy(words=18), Copy()))
    assert figures["deser_words"] == [18, 19]
    assert figures["deser_errors"] == [8, 0]
    assert done.returncode != 0
    assert "deser_last_word_ps" not in figures


def test_stimulus_is_the_sent_prbs7():
    text = DECK.read_text()
    sent = re.search(r"compose sent values ([01 ]+)", text).group(1).split()
    assert [int(bit) for bit in sent] == list(BITS)
    for name, first in (("vde", 0), ("vdo", 1)):
        body = re.search(rf"^{name} .*?pwl\((.*?)\)", text, re.S | re.M).group(1)
        numbers = re.findall(r"([\d.]+)n (0|\{vdd\})", body.replace("\n+", " "))
        points = [(float(t) * 1e-9, value != "0") for t, value in numbers]
        for index, bit in enumerate(BITS[first::2]):
            middle = index * PERIOD + PERIOD / 2
            level = [value for t, value in points if t <= middle][-1]
            assert level == bool(bit), (name, index)


def test_no_rclk_edge_fails(tmp_path):
    cells = stand_in(Copy(words=0), Copy())
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode != 0
    assert "deser_last_word_ps" not in figures


def test_strobe_that_never_reaches_the_deserialiser_fails(tmp_path):
    cells = stand_in(Copy(), Copy()).replace("bout  out  vss v = 2 * v(ck3)", "bout  out  vss v = 0")
    assert cells != stand_in(Copy(), Copy())
    done, figures = run_deck(tmp_path, cells)
    assert done.returncode != 0
    assert "deser_words" not in figures


def test_missing_deserialiser_fails(tmp_path):
    done, figures = run_deck(tmp_path, GATE.read_text())
    assert done.returncode != 0
    assert "deser_words" not in figures
