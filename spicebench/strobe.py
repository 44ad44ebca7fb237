# ----------------------------------------------------------------------------
# strobe.py : delay-line figures from measured strobe edges
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from spicebench import measure

CODES = 64


@dataclass(frozen=True)
class LineFigures:
    reversals:   int
    max_step_ps: float
    min_step_ps: float
    range_ps:    float
    delay0_ps:   float


# ============================================================================
# Delay per code to figures
# ============================================================================

def line_figures(delays_ps):
    """Reversals, largest and smallest step and range of a 64-code delay line.

    delays_ps[code] is the delay at that code. A step is the delay at a code
    less the delay at the code below it, and a code whose step is zero or
    negative is a reversal.
    """
    try:
        delays = np.asarray(delays_ps, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("delays must be numbers") from None
    if delays.ndim != 1 or delays.size != CODES:
        raise ValueError(f"need exactly {CODES} delays, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN or infinity")
    if np.any(delays <= 0):
        raise ValueError("every delay must be positive")

    steps = np.diff(delays)
    return LineFigures(reversals=int(np.count_nonzero(steps <= 0)),
                       max_step_ps=float(steps.max()),
                       min_step_ps=float(steps.min()),
                       range_ps=float(delays[-1] - delays[0]),
                       delay0_ps=float(delays[0]))


# ============================================================================
# Edges in time windows
# ============================================================================

def window_edges(time, v, level, direction, windows, count):
    """Crossing times of v through level, exactly count of them in each window.

    windows is a sequence of (start, stop) pairs that run forward and do not
    overlap. Returns an array of shape (len(windows), count). A window holding
    more or fewer crossings is an error, so a lost, extra or late edge can't
    be paired with the wrong one.
    """
    time, v = measure._wave(time, v)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    bounds = np.asarray(windows, dtype=float)
    if bounds.ndim != 2 or bounds.shape[1] != 2 or bounds.shape[0] == 0:
        raise ValueError("windows must be a non-empty list of (start, stop) pairs")
    if not np.all(np.isfinite(bounds)) or np.any(bounds[:, 1] <= bounds[:, 0]):
        raise ValueError("every window must run forward")
    if np.any(bounds[1:, 0] < bounds[:-1, 1]):
        raise ValueError("windows must be in order and must not overlap")
    if bounds[0, 0] < time[0] or bounds[-1, 1] > time[-1]:
        raise ValueError("windows run outside the waveform")

    edges = measure.crossings(time, v, level, direction)
    found = np.empty((bounds.shape[0], count))
    for index, (start, stop) in enumerate(bounds):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != count:
            raise ValueError(f"window {index} ({start * 1e9:.3f} to {stop * 1e9:.3f} ns) holds "
                             f"{inside.size} {direction} crossings, expected {count}")
        found[index] = inside
    return found


def edge_delays_ps(time, v_in, v_out, level_in, level_out, windows, count, edge):
    """Delay of the rising edge number edge (from 0) of each window, in ps.

    The edges pass through in order, so the n-th rising crossing of v_out in a
    window belongs to the n-th of v_in.
    """
    if isinstance(edge, bool) or not isinstance(edge, (int, np.integer)) or not 0 <= edge < count:
        raise ValueError(f"edge must be an index below count {count}, got {edge!r}")
    rises_in = window_edges(time, v_in, level_in, "rise", windows, count)
    rises_out = window_edges(time, v_out, level_out, "rise", windows, count)
    delays = (rises_out[:, edge] - rises_in[:, edge]) * 1e12
    if np.any(delays <= 0):
        raise ValueError("an output edge comes before its input edge")
    return delays


def duty_error_ps(rise_in, fall_in, rise_out, rise_out_b):
    """Error of the odd sampling instant, in ps.

    The even slicer samples on the rise of the true clock and the odd slicer
    on the rise of its complement. The interval between the two, less the
    input's high time, is the duty-cycle error that the path adds.
    """
    values = [measure._number(value, name) for value, name in
              ((rise_in, "rise_in"), (fall_in, "fall_in"),
               (rise_out, "rise_out"), (rise_out_b, "rise_out_b"))]
    rise_in, fall_in, rise_out, rise_out_b = values
    if fall_in <= rise_in or rise_out_b <= rise_out:
        raise ValueError("each fall or complement rise must follow its rise")
    return ((rise_out_b - rise_out) - (fall_in - rise_in)) * 1e12




def steady_cycles(time, v_ref, v_clock, v_clock_b, level_ref, level_clock, windows, cycles):
    """Rise delay and duty error of the first and last strobe cycle in each window.

    Each window holds cycles rising and falling edges of v_ref, and their
    rising edges on v_clock and v_clock_b. Returns a dict of arrays in ps:
    delay (last cycle), duty (last cycle) and first_delay (first cycle).
    """
    ref_rise = window_edges(time, v_ref, level_ref, "rise", windows, cycles)
    ref_fall = window_edges(time, v_ref, level_ref, "fall", windows, cycles)
    clock = window_edges(time, v_clock, level_clock, "rise", windows, cycles)
    clock_b = window_edges(time, v_clock_b, level_clock, "rise", windows, cycles)

    delay = (clock[:, -1] - ref_rise[:, -1]) * 1e12
    first = (clock[:, 0] - ref_rise[:, 0]) * 1e12
    if np.any(delay <= 0) or np.any(first <= 0):
        raise ValueError("a clock edge comes before its strobe edge")
    duty = np.array([duty_error_ps(ref_rise[k, -1], ref_fall[k, -1], clock[k, -1], clock_b[k, -1])
                     for k in range(ref_rise.shape[0])])
    return {"delay": delay, "duty": duty, "first_delay": first}
