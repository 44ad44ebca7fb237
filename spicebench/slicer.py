# ----------------------------------------------------------------------------
# slicer.py : slicer clock-to-output delay from its waveforms
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from spicebench import measure, trim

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
# Threshold from a slow triangle
# ============================================================================

@dataclass(frozen=True)
class Threshold:
    threshold_mv:  float
    hysteresis_mv: float
    up_mv:         float
    down_mv:       float


def _leg_flip(levels, decisions, want):
    """Input midway between the last decision before the flip to want and the first after it."""
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if decisions[0] == want or changes.size == 0:
        raise ValueError(f"q never flipped to {int(want)} on this leg, so the threshold is outside the triangle")
    if changes.size > 1:
        raise ValueError(f"q flipped {changes.size} times on one leg of the triangle")
    index = int(changes[0])
    return (levels[index] + levels[index + 1]) / 2


def triangle_threshold(time, clk, vin, q, vdd):
    """Slicer threshold and hysteresis from a triangle input, one decision per rising clock edge.

    Each rising edge's decision is q just before the next rising edge, and its
    input is vin at the edge itself, so the clock-to-q delay does not bias
    the figure. The flip on each leg lies midway between the inputs of the
    last and first edges on either side of it. The threshold is the mean of
    the rising and falling flips, the hysteresis their difference. q must
    flip exactly once on each leg.
    """
    time, clk, vin, q, vdd = _slicer_waves(time, clk, vin, q, vdd)

    half = vdd / 2
    edges = measure.crossings(time, clk, half, "rise")
    if edges.size < 5:
        raise ValueError(f"need at least 5 rising clock edges, got {edges.size}")
    period = float(np.median(np.diff(edges)))
    looks = edges[:-1] + 0.95 * period
    levels = np.interp(edges[:-1], time, vin)
    decisions = np.interp(looks, time, q) > half

    peak = int(np.argmax(levels))
    if peak < 2 or peak > levels.size - 3:
        raise ValueError("the input's peak must leave clock edges on both legs of the triangle")
    up = _leg_flip(levels[:peak + 1], decisions[:peak + 1], True)
    down = _leg_flip(levels[peak:], decisions[peak:], False)
    up_mv, down_mv = 1e3 * up, 1e3 * down
    return Threshold(threshold_mv=(up_mv + down_mv) / 2, hysteresis_mv=up_mv - down_mv,
                     up_mv=up_mv, down_mv=down_mv)


def trim_step_mv(thresholds):
    """Mean threshold shift per trim code from the lowest code given to the highest.

    thresholds maps signed trim codes to thresholds in mV. The figure is
    positive when a positive trim raises the threshold.
    """
    if not isinstance(thresholds, dict) or len(thresholds) < 2:
        raise ValueError(f"need thresholds at two trim codes or more, got {thresholds!r}")
    for code in thresholds:
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"trim code {code!r} is not an integer")
    low, high = min(thresholds), max(thresholds)
    rise = measure._number(thresholds[high], f"threshold at code {high}") \
        - measure._number(thresholds[low], f"threshold at code {low}")
    return rise / (high - low)


def check_trim_pins(code, levels, vdd):
    """Raise unless the levels on t4..t0 are the rails that trim.trim_pins gives for code."""
    vdd = measure._number(vdd, "vdd")
    levels = measure._array(levels, "trim pin levels", least=5)
    if levels.size != 5:
        raise ValueError(f"need the levels of t4..t0, got {levels.size}")
    wanted = np.asarray(trim.trim_pins(code)) * vdd
    if np.any(np.abs(levels - wanted) > 0.05 * vdd):
        shown = ", ".join(f"{level:.3f}" for level in levels)
        raise ValueError(f"trim pins t4..t0 at {shown} V do not give code {code}")
