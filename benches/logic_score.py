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
    """Even and odd bit errors of a pin read at its stored slip; a short burst fails every bit."""
    words, bits = record["words"], record["bits"]
    count = bits.shape[1]
    if words.ndim != 3 or words.shape[1] < count // 8 + 1 or words.shape[2] != 8:
        return (count + 1) // 2, count // 2
    samples = stream(words, pin, slip)[:count]
    wrong = samples != bits[pin]
    return int(wrong[0::2].sum()), int(wrong[1::2].sum())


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
