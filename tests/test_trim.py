# ----------------------------------------------------------------------------
# test_trim.py : known answers of the Vref and trim procedure
# ----------------------------------------------------------------------------

import math
import random

import pytest

from spicebench import trim

HIGH_MV, LOW_MV = 415.0, 105.0


def pin(even_offset_mv, odd_offset_mv, step_mv=2.0, code_mv=10.0, log=None):
    """A pin whose slicer thresholds move 10 mV a Vref code and 2 mV a trim code."""
    def read(vref, even, odd):
        if log is not None:
            log.append((vref, even, odd))
        errors = []
        for offset, code in ((even_offset_mv, even), (odd_offset_mv, odd)):
            threshold = code_mv * vref + offset + step_mv * code
            errors.append(int(HIGH_MV <= threshold) + int(LOW_MV >= threshold))
        return tuple(errors)
    return read


def reference(read):
    """The procedure with every code read in order, as the logic reads them."""
    def edges(even, odd):
        passing = [read(code, even, odd) == (0, 0) for code in range(64)]
        runs, start = [], None
        for code, ok in enumerate(passing + [False]):
            if ok and start is None:
                start = code
            if not ok and start is not None:
                runs.append((start, code - 1))
                start = None
        low, high = max(runs, key=lambda run: run[1] - run[0])
        return max(low - 1, 0), min(high + 1, 63)

    def switch(vref, want_pass):
        found = []
        for slicer in (0, 1):
            codes = [code for code in range(-15, 16)
                     if (read(vref, code, code)[slicer] == 0) == want_pass]
            found.append(codes[0] if codes else 16)
        return tuple(found)

    first = edges(0, 0)
    upper, lower = switch(first[1], False), switch(first[0], True)
    trims = tuple(min(15, (u + l) // 2) for u, l in zip(upper, lower))
    second = edges(*trims)
    return first, upper, lower, trims, second, (second[0] + second[1]) // 2


# ============================================================================
# Codes
# ============================================================================

def test_vref_pins_msb_first():
    assert trim.vref_pins(44) == [1, 0, 1, 1, 0, 0]


def test_midway_rounds_down_and_holds_15():
    assert trim.midway(3, -6) == -2
    assert trim.midway(-4, -5) == -5
    assert trim.midway(16, 15) == 15
    assert trim.midway(16, 16) == 15


@pytest.mark.parametrize("upper, lower", [(17, 0), (0, -16), (None, 0), (2.5, 1)])
def test_midway_garbled_fails(upper, lower):
    with pytest.raises(trim.TrimError):
        trim.midway(upper, lower)


def test_centre_rounds_down():
    assert trim.centre(11, 42) == 26
    with pytest.raises(trim.TrimError):
        trim.centre(42, 11)


# ============================================================================
# Searches
# ============================================================================

def run(search, test):
    reads = 0
    while not search.done:
        code = search.next_code()
        search.record(code, test(code))
        reads += 1
    return search.result(), reads


@pytest.mark.parametrize("guess", [None, -15, -3, 0, 9, 15])
def test_search_matches_a_linear_sweep(guess):
    generator = random.Random(7)
    for _ in range(200):
        edge = generator.randint(-16, 16)
        want = generator.random() < 0.5
        test = (lambda code, edge=edge, want=want: (code >= edge) == want)
        search = trim.Search(trim.TRIM_CODES, want=want, past=16, guess=guess)
        linear = next((code for code in trim.TRIM_CODES if test(code) == want), 16)
        assert run(search, test)[0] == linear


def test_search_bisects_in_five_reads():
    assert run(trim.Search(trim.TRIM_CODES, want=True, past=16), lambda code: code >= 6) == (6, 5)


def test_search_from_a_close_guess_is_short():
    search = trim.Search(range(33, 64), want=False, past=63, guess=42)
    assert run(search, lambda code: code < 42) == (42, 2)


def test_search_past_the_end():
    assert run(trim.Search(trim.TRIM_CODES, want=False, past=16), lambda code: True)[0] == 16


def test_search_refuses_another_code_or_result():
    search = trim.Search(trim.TRIM_CODES, want=True, past=16)
    with pytest.raises(trim.TrimError):
        search.record(5, True)
    with pytest.raises(trim.TrimError):
        search.record(search.next_code(), 1)
    with pytest.raises(trim.TrimError):
        search.result()
    with pytest.raises(trim.TrimError):
        trim.Search(trim.TRIM_CODES, want=True, past=16, guess=20)


# ============================================================================
# Procedure
# ============================================================================

def test_procedure_known_answer():
    result = trim.train(pin(3.5, -6.5))
    assert result.first == (11, 42)
    assert result.upper == (-4, 1)
    assert result.lower == (-4, 1)
    assert result.trims == (-4, 1)
    assert result.second == (10, 42)
    assert result.vref == 26
    assert result.limited == (False, False)


def test_procedure_slicers_in_the_other_order():
    result = trim.train(pin(-6.5, 3.5))
    assert result.first == (11, 42)
    assert result.upper == (1, -4)
    assert result.lower == (1, -4)
    assert result.trims == (1, -4)
    assert result.vref == 26


def test_procedure_trims_move_against_the_offsets():
    result = trim.train(pin(12.5, -17.5))
    assert result.trims[0] < 0 < result.trims[1]


def test_procedure_limited_slicer():
    result = trim.train(pin(45.5, 0.5))
    assert result.first == (10, 37)
    assert result.upper == (0, trim.NO_SWITCH)
    assert result.lower == (-15, 3)
    assert result.trims == (-8, 9)
    assert result.limited == (False, True)


def test_procedure_equals_the_full_sweep():
    generator = random.Random(11)
    for _ in range(100):
        read = pin(generator.uniform(-40, 40), generator.uniform(-40, 40),
                   step_mv=generator.uniform(1.0, 4.0))
        expected = reference(read)
        result = trim.train(read)
        assert (result.first, result.upper, result.lower, result.trims, result.second,
                result.vref) == expected


def test_procedure_reads_fewer_codes_than_the_sweep():
    log = []
    result = trim.train(pin(3.5, -6.5, log=log), guesses=(11, 42))
    assert result.reads == len(set(log)) == len(log)
    assert result.reads <= 30


def test_trim_searches_start_at_code_0():
    log = []
    scores = {code: (int(code >= 1), int(code >= -2)) for code in trim.TRIM_CODES}
    found = trim.switching_codes(lambda even, odd: log.append((even, odd)) or
                                 (scores[even][0], scores[odd][1]), want_pass=False, guess=0)
    assert found == (1, -2)
    assert log[0] == (0, 0)
    assert len(log) == 4


def test_procedure_reuses_the_park_reads_at_trim_0():
    log = []
    read = pin(3.5, 0.5, log=log)
    result = trim.train(read, guesses=(11, 42))
    assert (result.first, result.upper, result.lower, result.trims, result.second,
            result.vref) == reference(pin(3.5, 0.5))
    for park in result.first:
        at_park = [key for key in log if key[0] == park]
        assert at_park[0] == (park, 0, 0) and at_park.count((park, 0, 0)) == 1
    assert result.reads == len(log) == 18


@pytest.mark.parametrize("garbled", [None, (0,), (0, -1), (0.5, 0), (0, None), "00"])
def test_procedure_garbled_read_fails(garbled):
    with pytest.raises(trim.TrimError):
        trim.train(lambda vref, even, odd: garbled)


def test_procedure_failing_start_fails():
    with pytest.raises(trim.TrimError):
        trim.train(pin(3.5, -6.5), start=5)


# ============================================================================
# Residual offset
# ============================================================================

def decider(even_v, odd_v, log=None):
    def decide(even_level, odd_level):
        if log is not None:
            log.append((even_level, odd_level))
        return (even_level > even_v, even_level), (odd_level > odd_v, odd_level)
    return decide


def test_thresholds_known_answer():
    even, odd = trim.thresholds(decider(0.8123, 0.8571), 0.69, 0.99, 12)
    assert even == pytest.approx(0.8123, abs=0.3 / 4096)
    assert odd == pytest.approx(0.8571, abs=0.3 / 4096)


def test_thresholds_in_both_orders():
    even, odd = trim.thresholds(decider(0.8571, 0.8123), 0.69, 0.99, 12)
    assert even == pytest.approx(0.8571, abs=1e-4)
    assert odd == pytest.approx(0.8123, abs=1e-4)


def test_thresholds_take_the_measured_pad():
    def decide(even_level, odd_level):
        return (even_level > 0.84, even_level - 0.01), (odd_level > 0.84, odd_level + 0.02)
    even, odd = trim.thresholds(decide, 0.69, 0.99, 14)
    assert even == pytest.approx(0.83, abs=1e-4)
    assert odd == pytest.approx(0.86, abs=1e-4)


def test_undecided_read_is_the_threshold():
    def decide(even_level, odd_level):
        odd = None if abs(odd_level - 0.84) < 0.02 else odd_level > 0.84
        return (even_level > 0.8123, even_level), (odd, odd_level + 0.001)
    log = []
    even, odd = trim.thresholds(lambda e, o: log.append((e, o)) or decide(e, o), 0.69, 0.99, 12)
    assert even == pytest.approx(0.8123, abs=1e-4)
    assert odd == pytest.approx(0.841)
    assert {level for _, level in log} == {0.84}


def test_threshold_outside_the_window_fails():
    with pytest.raises(trim.TrimError):
        trim.thresholds(decider(1.05, 0.84), 0.69, 0.99, 10)


WINDOWS = [(0.83, 0.85, 6), (0.80, 0.88, 8), (0.69, 0.99, 10)]


def test_widening_thresholds_in_the_first_window():
    log = []
    even, odd = trim.widening_thresholds(decider(0.8412, 0.8377, log), WINDOWS)
    assert even == pytest.approx(0.8412, abs=0.02 / 64)
    assert odd == pytest.approx(0.8377, abs=0.02 / 64)
    assert len(log) == 6


@pytest.mark.parametrize("levels", [(0.8612, 0.8377), (0.8377, 0.8612)])
def test_widening_thresholds_in_both_orders(levels):
    log = []
    found = trim.widening_thresholds(decider(*levels, log), WINDOWS)
    assert found == pytest.approx(levels, abs=0.08 / 256)
    assert len(log) == 6 + 8


def test_widening_thresholds_whole_span():
    log = []
    found = trim.widening_thresholds(decider(0.72, 0.95, log), WINDOWS)
    assert found == pytest.approx((0.72, 0.95), abs=0.3 / 1024)
    assert len(log) == 6 + 8 + 10


def test_widening_thresholds_outside_every_window_fails():
    with pytest.raises(trim.OutsideWindow):
        trim.widening_thresholds(decider(1.05, 0.84), WINDOWS)


def test_widening_thresholds_garbled_read_fails_at_once():
    log = []
    with pytest.raises(trim.TrimError) as caught:
        trim.widening_thresholds(lambda even, odd: log.append(even) or (None, (True, 0.8)),
                                 WINDOWS)
    assert not isinstance(caught.value, trim.OutsideWindow)
    assert len(log) == 1
    with pytest.raises(trim.TrimError):
        trim.widening_thresholds(decider(0.84, 0.84), [])


@pytest.mark.parametrize("answer", [None, (True,), (1, 0.8), (True, math.nan), (True, "0.8")])
def test_thresholds_garbled_decision_fails(answer):
    with pytest.raises(trim.TrimError):
        trim.thresholds(lambda even, odd: (answer, (True, 0.8)), 0.69, 0.99, 4)


def test_residual_known_answer():
    assert trim.residual_mv(0.845, 0.99, 0.69) == pytest.approx(5.0)
    assert trim.residual_mv(0.8275, 0.99, 0.69) == pytest.approx(-12.5)


@pytest.mark.parametrize("levels", [(math.nan, 0.99, 0.69), (0.84, 0.69, 0.99), (0.84, None, 0.69)])
def test_residual_garbled_fails(levels):
    with pytest.raises(trim.TrimError):
        trim.residual_mv(*levels)


def test_worst_in_both_orders():
    assert trim.worst([1.5, -7.25, 3.0]) == (1, -7.25)
    assert trim.worst([-7.25, 3.0, 1.5]) == (0, -7.25)
    assert trim.worst([3.0, 1.5, -7.25]) == (2, -7.25)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None]])
def test_worst_garbled_fails(values):
    with pytest.raises(trim.TrimError):
        trim.worst(values)


# ============================================================================
# Guesses
# ============================================================================

def test_upper_guess_follows_the_lower_miss():
    # both failing codes sit one above their guesses, so the upper search
    # starts on its answer and takes two reads
    log = []
    fails = {code: code <= 13 or code >= 53 for code in range(64)}
    found = trim.failing_codes(lambda code: log.append(code) or (int(fails[code]),) * 2,
                               32, (12, 52))
    assert found == (13, 53)
    assert log[-2:] == [53, 52]


def test_upper_guess_kept_when_the_lower_is_unguessed():
    fails = {code: code <= 13 or code >= 53 for code in range(64)}
    assert trim.failing_codes(lambda code: (int(fails[code]),) * 2, 32, (None, 52)) == (13, 53)


def test_switching_codes_from_a_guess_pair():
    log = []
    scores = {code: (int(code >= 4), int(code >= -3)) for code in trim.TRIM_CODES}
    found = trim.switching_codes(lambda even, odd: log.append((even, odd)) or
                                 (scores[even][0], scores[odd][1]), want_pass=False,
                                 guess=(4, -3))
    assert found == (4, -3)
    assert log[0] == (4, -3) and len(log) == 2


@pytest.mark.parametrize("guess", [(1, 2, 3), (1,)])
def test_switching_codes_bad_guess_pair_fails(guess):
    with pytest.raises(trim.TrimError):
        trim.switching_codes(lambda even, odd: (0, 0), want_pass=False, guess=guess)


@pytest.mark.parametrize("rule", [lambda first, upper: (upper[0] + 3, upper[1] - 5),
                                  lambda first, upper: (-40, 40),
                                  lambda first, upper: (upper[1], upper[0])])
def test_lower_park_guess_never_changes_the_result(rule):
    generator = random.Random(13)
    for _ in range(60):
        read = pin(generator.uniform(-40, 40), generator.uniform(-40, 40),
                   step_mv=generator.uniform(1.0, 4.0))
        result = trim.train(read, guesses=(11, 42), lower_guess=rule)
        assert (result.first, result.upper, result.lower, result.trims, result.second,
                result.vref) == reference(read)


def test_close_lower_park_guess_saves_reads():
    plain = trim.train(pin(3.5, -6.5), guesses=(11, 42))
    guessed = trim.train(pin(3.5, -6.5), guesses=(11, 42),
                         lower_guess=lambda first, upper: plain.lower)
    assert guessed.lower == plain.lower
    assert guessed.reads < plain.reads


@pytest.mark.parametrize("garbled", [None, (0,), (0.5, 1), "00"])
def test_garbled_lower_park_guess_fails(garbled):
    with pytest.raises(trim.TrimError):
        trim.train(pin(3.5, -6.5), guesses=(11, 42), lower_guess=lambda first, upper: garbled)
