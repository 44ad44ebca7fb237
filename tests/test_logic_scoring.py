# ----------------------------------------------------------------------------
# test_logic_scoring.py : logic bench's read scoring and window rule
# ----------------------------------------------------------------------------


import numpy as np
import pytest

from tests.rtl.logic_score import (aligned_errors, common_window, pin_runs, slip_matches,
                         stream, vref_trim_procedure)

BITS = 144


def burst(seed=3):
    return np.random.default_rng(seed).integers(0, 2, (8, BITS)).astype(np.uint8)


def framed(bits, slip, words=19):
    """Deserialiser words at a slip: eight preamble samples, the last slip of them bits 0.."""
    samples = np.ones((8, 8 * words), dtype=np.uint8)
    samples[:, 8 - slip:8 - slip + BITS] = bits[:, :min(BITS, 8 * words - 8 + slip)]
    return samples.reshape(8, words, 8)


# ============================================================================
# Slip and aligned scoring
# ============================================================================

@pytest.mark.parametrize("slip", [0, 3, 7])
def test_slip_found_alone(slip):
    bits = burst()
    record = {"words": framed(bits, slip), "bits": bits}
    assert slip_matches(record, 2) == [slip]


def test_stream_starts_at_bit0():
    bits = burst()
    assert np.array_equal(stream(framed(bits, 5), 1, 5)[:BITS], bits[1])


@pytest.mark.parametrize("slip", [4, 3])
def test_even_and_odd_slicers_kept_apart(slip):
    bits = burst()
    record = {"words": framed(bits, slip), "bits": bits}
    assert aligned_errors(record, 0, slip) == (0, 0)

    # bit 10 is deserialiser sample 10 + 8 - slip, taken by the slicer of that parity
    flat = record["words"].reshape(8, -1)
    sample = 10 + 8 - slip
    flat[0, sample] ^= 1
    assert aligned_errors(record, 0, slip) == ((1, 0) if sample % 2 == 0 else (0, 1))
    flat[0, sample] ^= 1
    flat[0, sample + 1] ^= 1
    assert aligned_errors(record, 0, slip) == ((0, 1) if sample % 2 == 0 else (1, 0))


def test_one_flipped_bit_fails_every_slip():
    bits = burst()
    words = framed(bits, 2)
    words[6, 9, 3] ^= 1
    assert slip_matches({"words": words, "bits": bits}, 6) == []


def test_missing_word_fails():
    bits = burst()
    record = {"words": framed(bits, 0, words=18), "bits": bits}
    assert slip_matches(record, 0) == []
    assert sum(aligned_errors(record, 0, 0)) == BITS


def test_garbled_words_fail():
    bits = burst()
    record = {"words": framed(bits, 0).reshape(8, -1), "bits": bits}
    assert slip_matches(record, 0) == []
    assert sum(aligned_errors(record, 0, 0)) == BITS


# ============================================================================
# Window rule
# ============================================================================

def pass_map(*runs):
    passes = np.zeros((64, 8), dtype=bool)
    for low, high in runs:
        passes[low:high + 1] = True
    return passes


def test_first_whole_window_taken():
    assert common_window(pass_map((0, 5), (20, 30), (40, 62))) == (20, 30, False)


def test_whole_window_beats_wider_cut_one():
    assert common_window(pass_map((0, 25), (40, 44))) == (40, 44, False)


@pytest.mark.parametrize("runs, expect", [
    (((0, 5), (50, 63)), (50, 63, True)),
    (((0, 15), (55, 63)), (0, 15, True)),
])
def test_widest_cut_window_in_both_orders(runs, expect):
    assert common_window(pass_map(*runs)) == expect


def test_one_failing_pin_splits_the_window():
    passes = pass_map((10, 30))
    passes[20, 5] = False
    assert common_window(passes) == (10, 19, False)


def test_no_window():
    assert common_window(pass_map()) is None


def test_pin_runs_reach_past_the_window():
    passes = pass_map((20, 30))
    passes[14:20, 3] = True
    passes[31:40, 6] = True
    passes[0:64, 1] = True
    runs = pin_runs(passes, 20, 30)
    assert runs[3] == [14, 30] and runs[6] == [20, 39] and runs[1] == [0, 63]
    assert runs[0] == [20, 30]


def test_pin_runs_stop_at_a_failing_code():
    passes = pass_map((10, 50))
    passes[12, 2] = False
    passes[45, 5] = False
    runs = pin_runs(passes, 20, 40)
    assert runs[2] == [13, 50] and runs[5] == [10, 44]


def test_pin_runs_refuse_a_window_with_a_failing_pin():
    passes = pass_map((10, 30))
    passes[25, 4] = False
    assert pin_runs(passes, 10, 30) is None


# ============================================================================
# Vref and trim procedure
# ============================================================================

def read(bits, slip, vref, trim, failing=()):
    """One PRBS read record; failing holds (pin, slicer) pairs that see one error."""
    words = framed(bits, slip)
    flat = words.reshape(8, -1)
    for pin, slicer in failing:
        flat[pin, 20 + slicer] ^= 1
    vref = vref if isinstance(vref, list) else [vref] * 8
    codes = {"vref": vref, "trim_even": [trim] * 8, "trim_odd": [trim] * 8}
    return {"words": words, "bits": bits, "codes": codes}


def procedure_reads(bits, slip):
    """Pin 3 passes Vref 10 to 50, then 12 to 48 after trim; its even slicer switches at
    trim +2 at the upper park and -3 at the lower; its odd slicer at -1 and never. The
    other pins pass everywhere, so they park at codes 63 and 0."""
    records = []
    for vref in range(64):
        fails = [] if 10 <= vref <= 50 else [(3, 0)]
        records.append(read(bits, slip, vref, 0, fails))
    for trim in range(-15, 16):
        fails = [(3, 0)] * (trim >= 2) + [(3, 1)] * (trim >= -1)
        records.append(read(bits, slip, [63, 63, 63, 51, 63, 63, 63, 63], trim, fails))
    for trim in range(-15, 16):
        fails = [(3, 0)] * (trim < -3) + [(3, 1)]
        records.append(read(bits, slip, [0, 0, 0, 9, 0, 0, 0, 0], trim, fails))
    for vref in range(64):
        fails = [] if 12 <= vref <= 48 else [(3, 1)]
        records.append(read(bits, slip, vref, 0, fails))
    return records


@pytest.mark.parametrize("slip", [2, 5])
def test_procedure_known_answer(slip):
    bits = burst()
    result = vref_trim_procedure(procedure_reads(bits, slip), [slip] * 8)
    assert result["first_failing"][3] == (9, 51)
    assert result["failing"][3] == (11, 49)
    assert result["vref"][3] == 30
    assert result["trim_even"][3] == -1
    assert result["trim_odd"][3] == 7
    assert result["limited"][3 + 8] and not result["limited"][3]


def test_procedure_refuses_reads_out_of_order():
    bits = burst()
    records = procedure_reads(bits, 2)
    assert vref_trim_procedure(records[:-1], [2] * 8) is None
    records[70]["codes"]["vref"] = [63, 63, 63, 50, 63, 63, 63, 63]
    assert vref_trim_procedure(records, [2] * 8) is None
