# ----------------------------------------------------------------------------
# trim.py : Vref and slicer trim procedure of the read training
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

VREF_CODES = 64
TRIM_CODES = tuple(range(-15, 16))
NO_SWITCH = 16


class TrimError(ValueError):
    """A search, score or level that the procedure cannot use."""


class OutsideWindow(TrimError):
    """A slicer that read the same way at every level of a threshold window."""


# ============================================================================
# Codes
# ============================================================================

def _integer(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise TrimError(f"{what} {value!r} is not an integer from {low} to {high}")
    return value


def vref_pins(code):
    """Ladder pins c5..c0 of a Vref code."""
    _integer(code, 0, VREF_CODES - 1, "Vref code")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def midway(upper, lower):
    """Trim between the switching codes of the upper and lower parks, rounded down, +15 at most."""
    _integer(upper, TRIM_CODES[0], NO_SWITCH, "upper switching code")
    _integer(lower, TRIM_CODES[0], NO_SWITCH, "lower switching code")
    return min(TRIM_CODES[-1], (upper + lower) // 2)


def centre(low, high):
    """Vref code between the failing codes, rounded down."""
    _integer(low, 0, VREF_CODES - 1, "lower failing code")
    _integer(high, 0, VREF_CODES - 1, "upper failing code")
    if low > high:
        raise TrimError(f"lower failing code {low} is above the upper {high}")
    return (low + high) // 2


def passes(errors):
    """True when a slicer's error count from one read is zero."""
    return _integer(errors, 0, 1 << 30, "error count") == 0


# ============================================================================
# Searches
# ============================================================================

class Search:
    """First code of an ordered list at which a test gives the wanted result.

    The test must change once along the list, as a slicer's errors do when
    its threshold moves past a level. Codes are taken by bisection or, with a
    guess, from the guess outwards in doubling steps and then by bisection.
    Either way the answer is the first wanted code in list order, or past
    when no code is wanted.
    """

    def __init__(self, codes, want, past, guess=None):
        self.codes = list(codes)
        self.want = bool(want)
        self.past = past
        self.low = -1
        self.high = len(self.codes)
        self.results = {}
        self._probe = None
        self._step = 1
        if guess is not None:
            if guess not in self.codes:
                raise TrimError(f"guess {guess!r} is not among the codes searched")
            self._probe = self.codes.index(guess)

    @property
    def done(self):
        return self.high - self.low <= 1

    def next_code(self):
        if self.done:
            return None
        if self._probe is not None:
            return self.codes[self._probe]
        return self.codes[(self.low + self.high) // 2]

    def record(self, code, result):
        if self.done or code != self.next_code():
            raise TrimError(f"code {code!r} was not the one asked for ({self.next_code()!r})")
        if not isinstance(result, bool):
            raise TrimError(f"result {result!r} of code {code} is not true or false")
        index = self.codes.index(code)
        self.results[code] = result
        if result == self.want:
            self.high = index
            probe = index - self._step
        else:
            self.low = index
            probe = index + self._step
        self._step *= 2

        # leave the doubling steps once the next would fall outside the bracket
        if self._probe is not None:
            self._probe = probe if self.low < probe < self.high else None

    def result(self):
        if not self.done:
            raise TrimError("the search has not finished")
        return self.codes[self.high] if self.high < len(self.codes) else self.past


def failing_codes(score, start, guesses=(None, None)):
    """Failing Vref codes either side of the passing run that holds start.

    score(code) gives the even and odd slicers' errors at that Vref code. The
    run passes where both slicers read without error. A run that reaches code 0
    or 63 ends on that code, as in the logic. The lower code is searched first,
    and the upper guess moves by as many codes as the lower one missed, because
    an offset common to both slicers shifts both failing codes alike.
    """
    if not all(passes(errors) for errors in _pair(score(start), f"Vref code {start}")):
        raise TrimError(f"Vref code {start} fails, so no passing run is found from it")
    lower = Search(range(start - 1, -1, -1), want=False, past=0, guess=guesses[0])
    _run(lower, lambda code: all(passes(count) for count in
                                 _pair(score(code), f"Vref code {code}")))

    upper_guess = guesses[1]
    if upper_guess is not None and guesses[0] is not None:
        upper_guess += lower.result() - guesses[0]
        if not start < upper_guess < VREF_CODES:
            upper_guess = guesses[1]
    upper = Search(range(start + 1, VREF_CODES), want=False, past=VREF_CODES - 1,
                   guess=upper_guess)
    _run(upper, lambda code: all(passes(count) for count in
                                 _pair(score(code), f"Vref code {code}")))
    return lower.result(), upper.result()


def _run(search, test):
    while not search.done:
        code = search.next_code()
        search.record(code, test(code))


def switching_codes(score, want_pass, guess=None):
    """Switching codes of the even and odd slicers at one Vref park.

    Both trims are searched in signed order in the same reads, each on its
    own slicer's errors. At the upper park the switching code is the first
    that fails, at the lower park the first that passes. A slicer that does
    not switch takes 16, and holds +15 while the other is still searched.
    guess is one code for both slicers or an (even, odd) pair.
    """
    guesses = tuple(guess) if isinstance(guess, (tuple, list)) else (guess, guess)
    if len(guesses) != 2:
        raise TrimError(f"trim guesses {guess!r} are not one code or an (even, odd) pair")
    searches = [Search(TRIM_CODES, want=want_pass, past=NO_SWITCH, guess=each)
                for each in guesses]
    while not all(search.done for search in searches):
        codes = [min(search.result(), TRIM_CODES[-1]) if search.done else search.next_code()
                 for search in searches]
        errors = _pair(score(*codes), f"trims {codes}")
        for search, code, count in zip(searches, codes, errors):
            if not search.done:
                search.record(code, passes(count))
    return tuple(search.result() for search in searches)


def _pair(errors, where):
    if not isinstance(errors, (tuple, list)) or len(errors) != 2:
        raise TrimError(f"{where}: the read gave {errors!r}, not even and odd error counts")
    return errors


# ============================================================================
# Procedure
# ============================================================================

@dataclass
class Training:
    first: tuple        # failing Vref codes (lower, upper), trims at 0
    upper: tuple        # switching codes (even, odd) at the upper failing code
    lower: tuple        # switching codes (even, odd) at the lower failing code
    trims: tuple        # (even, odd)
    second: tuple       # failing Vref codes with the trims set
    vref: int
    limited: tuple      # (even, odd) slicers that did not switch at a park
    reads: int


def train(read, start=32, guesses=(None, None), lower_guess=None):
    """Vref and trim procedure of one pin through read(vref, even, odd) -> (even, odd) errors.

    Vref is swept with both trims at 0, parked on the upper and then the lower
    failing code while both trims are searched, the trims are set midway, and
    Vref is swept again and centred. guesses are the expected failing codes of
    the first sweep. lower_guess(first, upper), when given, names the trims
    (even, odd) at which the searches of the lower park start, from the failing
    codes and the upper park's switching codes; otherwise they start at 0.
    Guesses change only which reads are made, never the result. A read already
    made is not made again.
    """
    made = {}

    def cached(vref, even, odd):
        vref_pins(vref)
        _integer(even, TRIM_CODES[0], TRIM_CODES[-1], "even trim code")
        _integer(odd, TRIM_CODES[0], TRIM_CODES[-1], "odd trim code")
        key = (vref, even, odd)
        if key not in made:
            made[key] = _pair(read(*key), f"read at Vref {vref}, trims {even} and {odd}")
        return made[key]

    # The trim searches start from code 0, whose reads at the parks the first sweep made.
    first = failing_codes(lambda code: cached(code, 0, 0), start, guesses)
    upper = switching_codes(lambda even, odd: cached(first[1], even, odd), False, guess=0)
    park_guess = (0, 0) if lower_guess is None else tuple(
        max(TRIM_CODES[0], min(TRIM_CODES[-1], _integer(code, -64, 64, "lower park guess")))
        for code in _pair(lower_guess(first, upper), "lower park guess"))
    lower = switching_codes(lambda even, odd: cached(first[0], even, odd), True, guess=park_guess)
    trims = (midway(upper[0], lower[0]), midway(upper[1], lower[1]))
    second = failing_codes(lambda code: cached(code, *trims), centre(*first), first)
    limited = tuple(NO_SWITCH in (high, low) for high, low in zip(upper, lower))
    return Training(first, upper, lower, trims, second, centre(*second), limited, len(made))


# ============================================================================
# Residual offset
# ============================================================================

def thresholds(decide, low, high, steps):
    """Pad threshold of the even and odd slicers, both bisected in the same reads.

    decide(even_level, odd_level) gives, for each slicer, whether it read high
    (None when it had not decided) and the pad voltage at its sampling
    instant. Each threshold is the mean of the pad voltages of the closest low
    and high reads, and both must have been seen inside low..high. A slicer
    still undecided at the read sits on its threshold, so that read's pad
    voltage is taken and its bisection ends.
    """
    _integer(steps, 1, 40, "bisection steps")
    if not (_finite(low) and _finite(high) and low < high):
        raise TrimError(f"level window {low!r} to {high!r} is not increasing")
    brackets = [[low, high] for _ in range(2)]
    seen = [{}, {}]
    settled = [None, None]
    for _ in range(steps):
        levels = [(bracket[0] + bracket[1]) / 2 for bracket in brackets]
        answers = _pair(decide(*levels), f"levels {levels}")
        for slicer, (bracket, level, answer) in enumerate(zip(brackets, levels, answers)):
            if settled[slicer] is not None:
                continue
            high_read, pad = _reading(answer)
            if high_read is None:
                settled[slicer] = pad
                continue
            bracket[1 if high_read else 0] = level
            seen[slicer][high_read] = pad
    result = []
    for slicer, found, final in zip(("even", "odd"), seen, settled):
        if final is not None:
            result.append(final)
        elif len(found) != 2:
            raise OutsideWindow(f"the {slicer} slicer read {'high' if True in found else 'low'} "
                                f"at every level from {low:.4f} to {high:.4f} V")
        else:
            result.append((found[False] + found[True]) / 2)
    return tuple(result)


def widening_thresholds(decide, windows):
    """Thresholds from the first of the windows (low, high, steps) that holds both.

    A window that one slicer reads the same way throughout is left for the
    next. Any other fault of a read fails at once.
    """
    windows = list(windows)
    if not windows:
        raise TrimError("no threshold window is given")
    for number, (low, high, steps) in enumerate(windows, start=1):
        try:
            return thresholds(decide, low, high, steps)
        except OutsideWindow:
            if number == len(windows):
                raise


def _reading(answer):
    if not isinstance(answer, (tuple, list)) or len(answer) != 2 or \
            not (answer[0] is None or isinstance(answer[0], bool)) or not _finite(answer[1]):
        raise TrimError(f"a decision reads {answer!r}, not (read high, pad voltage)")
    return answer[0], float(answer[1])


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def residual_mv(threshold, high_level, low_level):
    """Threshold less the middle of the two pad levels, in mV."""
    for value in (threshold, high_level, low_level):
        if not _finite(value):
            raise TrimError(f"level {value!r} is not a number")
    if high_level <= low_level:
        raise TrimError(f"high level {high_level} V is not above the low level {low_level} V")
    return 1e3 * (threshold - (high_level + low_level) / 2)


def worst(values):
    """Largest magnitude among signed residuals, with its index."""
    values = list(values)
    if not values or not all(_finite(value) for value in values):
        raise TrimError(f"residuals {values!r} are missing or not numbers")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]
