# ----------------------------------------------------------------------------
# slicer.py : slicer clock-to-output delay from its waveforms
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from dqlane import measure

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

def clock_to_output(time, clk, vin, q, vdd, skip=1):
    """Delay from each rising clock edge to q's mid-rail crossing toward the input's sign.

    vin is the differential input applied to the slicer; its sign at the clock
    edge gives the decision, and it must alternate so that q changes at every
    evaluation. The first skip clock edges are left out, and the last edge is
    not measured because no clock edge follows it. q must cross in the
    decided direction before the next clock edge and still be on that side
    there, or the slicer missed the decision.
    """
    time, clk = measure._wave(time, clk, "clk")
    _, vin = measure._wave(time, vin, "vin")
    _, q = measure._wave(time, q, "q")
    vdd = measure._number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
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
