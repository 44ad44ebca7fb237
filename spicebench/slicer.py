# ----------------------------------------------------------------------------
# slicer.py : slicer clock-to-output delay from its waveforms
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from spicebench import measure

# Smallest input at a clock edge that counts as a decision to make.
LEAST_INPUT_V = 1e-4


@dataclass(frozen=True)
class Resolve:
    rise_ps:  tuple
    fall_ps:  tuple
    worst_ps: float


# ============================================================================
# Clock to output
# ============================================================================

def _slicer_waves(time, clk, vin, q, vdd):
    """The slicer's clock, input and output on one time base, and a positive supply."""
    time, clk = measure._wave(time, clk, "clk")
    _, vin = measure._wave(time, vin, "vin")
    _, q = measure._wave(time, q, "q")
    vdd = measure._number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    return time, clk, vin, q, vdd

def clock_to_output(time, clk, vin, q, vdd, skip=1):
    """Delay from each rising clock edge to q's mid-rail crossing toward the input's sign.

    vin is the differential input applied to the slicer; its sign at the clock
    edge gives the decision, and it must alternate so that q changes at every
    evaluation. The first skip clock edges are left out, and the last edge is
    not measured because no clock edge follows it. q must cross in the
    decided direction before the next clock edge and still be on that side
    there, or the slicer missed the decision.
    """
    time, clk, vin, q, vdd = _slicer_waves(time, clk, vin, q, vdd)
    skip = measure._count(skip, "skip", 0)

    half = vdd / 2
    edges = measure.crossings(time, clk, half, "rise")[skip:]
    if edges.size < 3:
        raise ValueError(f"need at least 3 rising clock edges after the first {skip}, got {edges.size}")

    rises, falls = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        drive = float(np.interp(start, time, vin))
        if abs(drive) < LEAST_INPUT_V:
            raise ValueError(f"input is {drive * 1e3:.3f} mV at the clock edge at {start * 1e9:.4f} ns")
        direction = "rise" if drive > 0 else "fall"
        before = float(np.interp(start, time, q)) > half
        if before == (drive > 0):
            raise ValueError(f"q already holds the decision at the clock edge at {start * 1e9:.4f} ns; "
                             "the input must alternate")
        found = measure.crossings(time, q, half, direction)
        found = found[(found > start) & (found < stop)]
        if found.size == 0:
            raise ValueError(f"q did not {direction} between the clock edges at {start * 1e9:.4f} ns "
                             f"and {stop * 1e9:.4f} ns")
        after = float(np.interp(stop, time, q)) > half
        if after != (drive > 0):
            raise ValueError(f"q left the decision of the clock edge at {start * 1e9:.4f} ns")
        delay_ps = (found[0] - start) * 1e12
        (rises if direction == "rise" else falls).append(delay_ps)

    if not rises or not falls:
        raise ValueError("the input must give both decisions")
    return Resolve(rise_ps=tuple(rises), fall_ps=tuple(falls), worst_ps=max(max(rises), max(falls)))


# ============================================================================
# Threshold against trim code
# ============================================================================

def _thresholds(thresholds):
    """Thresholds by integer code, each a number, two codes or more."""
    if not isinstance(thresholds, dict) or len(thresholds) < 2:
        raise ValueError(f"need thresholds at two trim codes or more, got {thresholds!r}")
    for code in thresholds:
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"trim code {code!r} is not an integer")
    return {code: measure._number(thresholds[code], f"threshold at code {code}")
            for code in sorted(thresholds)}


def trim_step_mv(thresholds):
    """Mean threshold shift per trim code from the lowest code given to the highest.

    thresholds maps signed trim codes to thresholds in mV. The figure is
    positive when a positive trim raises the threshold.
    """
    thresholds = _thresholds(thresholds)
    low, high = min(thresholds), max(thresholds)
    return (thresholds[high] - thresholds[low]) / (high - low)


def least_step_mv(thresholds):
    """Smallest threshold rise from one code to the next, and the lower code of that pair.

    Every code from the lowest to the highest must be given. A fall counts as
    a negative rise, and the first pair wins a tie.
    """
    thresholds = _thresholds(thresholds)
    codes = list(thresholds)
    if codes != list(range(codes[0], codes[-1] + 1)):
        missing = sorted(set(range(codes[0], codes[-1] + 1)) - set(codes))
        raise ValueError(f"trim codes {missing} are missing between {codes[0]} and {codes[-1]}")
    steps = [(thresholds[code + 1] - thresholds[code], code) for code in codes[:-1]]
    return min(steps, key=lambda step: step[0])
