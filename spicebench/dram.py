# ----------------------------------------------------------------------------
# dram.py : bench DRAM end, strobe edges and write capture
# ----------------------------------------------------------------------------

import numpy as np


def strobe_edges(time, diff, hysteresis):
    """Zero crossings of a differential strobe that swing through +-hysteresis.

    A pair of released pads sits near zero differential, so a plain zero
    crossing would count noise as strobe edges. An edge is taken only where
    the strobe goes from below -hysteresis to above +hysteresis or back, and
    is placed at the zero crossing between the two.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 2:
        raise ValueError("strobe_edges needs two 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))):
        raise ValueError("strobe_edges: waveform holds NaN or infinity")
    if hysteresis <= 0:
        raise ValueError("strobe_edges: hysteresis must be positive")

    edges = []
    state = 0
    last_index = None
    for index, value in enumerate(diff):
        level = 1 if value > hysteresis else -1 if value < -hysteresis else 0
        if level == 0:
            continue
        if state != 0 and level != state:
            # zero crossing between the last decided sample and this one
            span = slice(last_index, index + 1)
            segment = diff[span]
            times = time[span]
            crossing = np.nonzero(np.diff(np.sign(segment)) != 0)[0]
            k = crossing[0] if crossing.size else 0
            v0, v1 = segment[k], segment[k + 1]
            t0, t1 = times[k], times[k + 1]
            edges.append(t0 + (t1 - t0) * (0.0 - v0) / (v1 - v0) if v1 != v0 else t0)
        state = level
        last_index = index
    return np.array(edges)


def capture(time, data, strobe_diff, threshold, hysteresis=0.1):
    """Bits that the DRAM latches at each crossing of the received write strobe."""
    edges = strobe_edges(time, strobe_diff, hysteresis)
    values = np.interp(edges, time, data)
    return (values > threshold).astype(np.uint8), edges


def first_edge_bit(edges, t_first, ui):
    """Bit on which the first strobe edge falls, bit 0 spanning t_first to t_first + ui.

    A strobe centred on bit 0 gives 0, one that starts a tCK late gives 2, and
    an edge ahead of bit 0 gives a negative bit.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("first_edge_bit needs at least one strobe edge")
    if not (np.all(np.isfinite(edges)) and np.isfinite(t_first) and np.isfinite(ui)):
        raise ValueError("first_edge_bit: NaN or infinity in its input")
    if ui <= 0:
        raise ValueError("first_edge_bit: ui must be positive")
    return int(np.floor((edges[0] - t_first) / ui))
