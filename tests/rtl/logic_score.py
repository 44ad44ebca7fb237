# ----------------------------------------------------------------------------
# logic_score.py : bench-side scoring of reads, as the logic scores them
# ----------------------------------------------------------------------------

import numpy as np

PINS = 8


def stream(words, pin, slip):
    """Samples of one pin from bit 0 at a slip, the preamble word's last slip samples kept."""
    first = list(words[pin, 0, 8 - slip:]) if slip else []
    rest = words[pin, 1:, :].reshape(-1)
    return np.array(first + list(rest), dtype=np.uint8)


def slip_matches(record, pin):
    """Slips 0..7 at which a pin's samples after the first word equal the burst."""
    words, bits = record["words"], record["bits"]
    count = bits.shape[1]
    if words.ndim != 3 or words.shape[1] < count // 8 + 1 or words.shape[2] != 8:
        return []
    samples = words[pin, 1:count // 8 + 1, :].reshape(-1)
    found = []
    for slip in range(8):
        length = count - slip
        if np.array_equal(samples[:length], bits[pin, slip:slip + length]):
            found.append(slip)
    return found


def aligned_errors(record, pin, slip):
    """Errors of the even and the odd slicer of a pin read at its stored slip.

    At slip k, bit n of the burst is deserialiser sample n + 8 - k, so the even
    slicer takes the bits of k's parity. A short burst fails every bit.
    """
    words, bits = record["words"], record["bits"]
    count = bits.shape[1]
    if words.ndim != 3 or words.shape[1] < count // 8 + 1 or words.shape[2] != 8:
        return (count + 1) // 2, count // 2
    samples = stream(words, pin, slip)[:count]
    wrong = samples != bits[pin]
    even = (np.arange(count) + slip) % 2 == 0
    return int(wrong[even].sum()), int(wrong[~even].sum())


def sweep_map(reads):
    """Pass map of the strobe sweep: a pin passes where one slip fits all three patterns."""
    by_code = {}
    for record in reads:
        if record["address"] in (0, 1, 2) and not record["short"]:
            by_code.setdefault(record["codes"]["strobe"], {})[record["address"]] = record
    passes = np.zeros((64, PINS), dtype=bool)
    slips = np.full((64, PINS), -1)
    for code, records in by_code.items():
        if len(records) != 3:
            continue
        for pin in range(PINS):
            common = set(range(8))
            for record in records.values():
                common &= set(slip_matches(record, pin))
            if common:
                passes[code, pin] = True
                slips[code, pin] = min(common)
    return passes, slips, sorted(by_code)


def common_window(passes):
    """First whole window in code order where every pin passes, else the widest cut one."""
    every = np.asarray(passes, dtype=bool).all(axis=1)
    runs = []
    start = None
    for code in range(len(every)):
        if every[code] and start is None:
            start = code
        if start is not None and (not every[code] or code == len(every) - 1):
            end = code if every[code] else code - 1
            runs.append((start, end))
            start = None
    for low, high in runs:
        if low > 0 and high < len(every) - 1:
            return low, high, False
    if not runs:
        return None
    low, high = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
    return low, high, True


def pin_runs(passes, low, high):
    """Each pin's run of passing codes that holds the window low..high, or None."""
    passes = np.asarray(passes, dtype=bool)
    if not passes[low:high + 1].all():
        return None
    runs = []
    for pin in range(passes.shape[1]):
        start, end = low, high
        while start > 0 and passes[start - 1, pin]:
            start -= 1
        while end < len(passes) - 1 and passes[end + 1, pin]:
            end += 1
        runs.append([start, end])
    return runs


# ============================================================================
# Vref and trim procedure, run by the bench on the reads the logic issued
# ============================================================================

VREF_READS = 64
TRIM_READS = 31


def _widest_run(passing):
    """First of the widest runs of passing codes, or None."""
    best, start = None, None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        if not ok and start is not None:
            if best is None or code - 1 - start > best[1] - best[0]:
                best = (start, code - 1)
            start = None
    return best


def vref_trim_procedure(records, slips):
    """Expected Vref failing codes, trims and Vref from the Vref and trim reads.

    records are the 190 PRBS reads of the step in order: a Vref sweep, the trims
    at each pin's upper failing code, the trims at its lower failing code, and the
    Vref sweep again. Returns None when the reads do not follow that order.
    """
    if len(records) != 2 * VREF_READS + 2 * TRIM_READS:
        return None
    scores = [[aligned_errors(record, pin, slips[pin]) for pin in range(PINS)]
              for record in records]
    sweep1 = range(0, VREF_READS)
    upper = range(VREF_READS, VREF_READS + TRIM_READS)
    lower = range(VREF_READS + TRIM_READS, VREF_READS + 2 * TRIM_READS)
    sweep2 = range(VREF_READS + 2 * TRIM_READS, 2 * VREF_READS + 2 * TRIM_READS)

    def failing(indices):
        edges = []
        for pin in range(PINS):
            run = _widest_run([sum(scores[i][pin]) == 0 for i in indices])
            if run is None:
                return None
            edges.append((max(run[0] - 1, 0), min(run[1] + 1, 63)))
        return edges

    for index, code in zip(sweep1, range(64)):
        if records[index]["codes"]["vref"] != [code] * PINS:
            return None
    first = failing(sweep1)
    if first is None:
        return None

    # at the upper park the switching code is the first that fails, at the lower the first that passes
    switch = {}
    limited = [False] * 2 * PINS
    for park, indices, wanted in (("upper", upper, False), ("lower", lower, True)):
        side = 1 if park == "upper" else 0
        for index, trim in zip(indices, range(-15, 16)):
            codes = records[index]["codes"]
            if codes["vref"] != [edges[side] for edges in first] or \
                    codes["trim_even"] != [trim] * PINS or codes["trim_odd"] != [trim] * PINS:
                return None
        for pin in range(PINS):
            for slicer in (0, 1):
                found = [trim for index, trim in zip(indices, range(-15, 16))
                         if (scores[index][pin][slicer] == 0) == wanted]
                switch[park, pin, slicer] = found[0] if found else 16
                limited[pin + 8 * slicer] |= not found
    trims = [[min(15, (switch["upper", pin, slicer] + switch["lower", pin, slicer]) // 2)
              for pin in range(PINS)] for slicer in (0, 1)]

    second = failing(sweep2)
    if second is None:
        return None
    return {"first_failing": first, "failing": second, "trim_even": trims[0],
            "trim_odd": trims[1], "vref": [(low + high) // 2 for low, high in second],
            "limited": limited}
