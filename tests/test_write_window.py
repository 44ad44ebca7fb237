# ----------------------------------------------------------------------------
# test_write_window.py : launch window bench's schedule and measures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import write_window as window_bench
from benches.write_window import WindowError

UI = 625e-12


# ============================================================================
# Schedule
# ============================================================================

def test_schedule_pairs_a_reference_with_each_test_word():
    words, launch, enable = window_bench.schedule(3)
    lead = window_bench.LEAD_SLOTS
    assert len(words) == lead + 6 + window_bench.TAIL_SLOTS
    assert words[lead:lead + 6] == [0x5A, 0xA5] * 3
    assert words[:lead] == [0xFF] * lead
    assert launch[lead + 1] == pytest.approx(window_bench.DELAYS[0])
    assert launch[lead] == launch[lead + 2] == pytest.approx(window_bench.REFERENCE)


def test_schedule_raises_the_enable_one_word_ahead_of_its_word():
    _, _, enable = window_bench.schedule(2)
    first = window_bench.LEAD_SLOTS
    assert enable[first - 1] == (1, pytest.approx(window_bench.DELAYS[0]))
    assert enable[first] == (0, pytest.approx(window_bench.DELAYS[0]))
    assert enable[first + 1] == (1, pytest.approx(window_bench.DELAYS[1]))
    assert enable[first + 2][0] == 0


def test_stream_sends_bit0_of_each_word_first():
    assert list(window_bench.stream_bits([0x01, 0x80])) == [1, 0, 0, 0, 0, 0, 0, 0,
                                                             0, 0, 0, 0, 0, 0, 0, 1]


# ============================================================================
# Measures
# ============================================================================

def test_slot_errors_counts_each_word():
    sent = window_bench.stream_bits([0x5A, 0xA5, 0x5A])
    received = sent.copy()
    received[[0, 9, 10, 15]] ^= 1
    assert list(window_bench.slot_errors(sent, received)) == [1, 3, 0]


@pytest.mark.parametrize("sent, received", [(np.zeros(8), np.zeros(16)),
                                            (np.zeros(12), np.zeros(12))])
def test_slot_errors_refuses_unequal_or_partial_words(sent, received):
    with pytest.raises(WindowError):
        window_bench.slot_errors(sent, received)


def burst(start, count=8):
    return start + UI * np.arange(count)


def test_bursts_split_at_gaps_and_first_bits():
    edges = np.concatenate([burst(10.5 * UI), burst(42.5 * UI), burst(74.5 * UI + 2 * UI)])
    runs = window_bench.strobe_bursts(edges, 3)
    offsets, counts = window_bench.first_bits(runs, [10 * UI, 42 * UI, 74 * UI], UI)
    assert list(offsets) == [0, 0, 2] and list(counts) == [8, 8, 8]


def test_burst_a_word_late_keeps_its_place():
    edges = np.concatenate([burst(0.5 * UI), burst(16.5 * UI + 8 * UI)])
    offsets, _ = window_bench.first_bits(window_bench.strobe_bursts(edges, 2),
                                         [0.0, 16 * UI], UI)
    assert list(offsets) == [0, 8]


@pytest.mark.parametrize("edges, count", [(np.array([]), 1),
                                          (np.concatenate([burst(0.0), burst(20 * UI)]), 3),
                                          (np.array([3 * UI, 2 * UI]), 1)])
def test_bursts_refuse_missing_or_garbled_edges(edges, count):
    with pytest.raises(WindowError):
        window_bench.strobe_bursts(edges, count)


DELAYS = np.arange(-0.6, 4.81, 0.2) * 1e-9


@pytest.mark.parametrize("low, high", [(0.0, 4.0), (0.4, 1.0), (-0.6, 4.8)])
def test_window_of_one_run(low, high):
    good = (DELAYS >= low * 1e-9 - 1e-15) & (DELAYS <= high * 1e-9 + 1e-15)
    earliest, latest, at_start, at_end = window_bench.window(DELAYS, good)
    assert earliest == pytest.approx(low * 1e-9) and latest == pytest.approx(high * 1e-9)
    assert at_start == (low == -0.6) and at_end == (high == 4.8)


@pytest.mark.parametrize("short, long", [((0, 3), (6, 13)), ((20, 23), (6, 13))])
def test_window_takes_the_longest_run_in_either_order(short, long):
    good = np.zeros(DELAYS.size, dtype=bool)
    good[slice(*short)] = True
    good[slice(*long)] = True
    earliest, latest, _, _ = window_bench.window(DELAYS, good)
    assert earliest == pytest.approx(DELAYS[long[0]])
    assert latest == pytest.approx(DELAYS[long[1] - 1])


def test_window_refuses_no_pass_or_a_garbled_sweep():
    with pytest.raises(WindowError):
        window_bench.window(DELAYS, np.zeros(DELAYS.size, dtype=bool))
    with pytest.raises(WindowError):
        window_bench.window(DELAYS[::-1], np.ones(DELAYS.size, dtype=bool))
    with pytest.raises(WindowError):
        window_bench.window(DELAYS, np.ones(3, dtype=bool))
