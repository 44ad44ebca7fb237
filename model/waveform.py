# ----------------------------------------------------------------------------
# waveform.py : pad waveforms from edge responses, preamp model
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.signal import fftconvolve, lfilter

TAIL_FIT_PS = 1000.0                    # end of the measured step used to fit its tail
TAIL_TAU_PS = (200.0, 100000.0)


# ============================================================================
# Step tails
# ============================================================================

def extended_step(step_mv, settled_mv, sample_ps, length):
    """A measured step response carried on to length samples.

    Beyond the measured window the step approaches its settled level as one
    exponential, whose time constant is fitted to the last TAIL_FIT_PS of the
    window. A step already at its settled level is held there.
    """
    step = np.asarray(step_mv, dtype=float)
    if step.ndim != 1 or step.size < 4 or not np.all(np.isfinite(step)):
        raise ValueError("a step response needs at least four finite samples")
    if not math.isfinite(settled_mv) or sample_ps <= 0:
        raise ValueError("bad settled level or sample time")
    if length <= step.size:
        return step[:length].copy()

    fit = max(2, int(round(TAIL_FIT_PS / sample_ps)))
    fit = min(fit, step.size - 1)
    residual_end = step[-1] - settled_mv
    residual_start = step[-1 - fit] - settled_mv
    extra = np.arange(1, length - step.size + 1) * sample_ps
    if residual_end == 0.0:
        tail = np.full(extra.size, settled_mv)
    else:
        ratio = residual_end / residual_start if residual_start != 0 else 0.0
        if 0.0 < ratio < 1.0:
            tau = -fit * sample_ps / math.log(ratio)
        else:
            tau = TAIL_TAU_PS[0]
        tau = min(max(tau, TAIL_TAU_PS[0]), TAIL_TAU_PS[1])
        tail = settled_mv + residual_end * np.exp(-extra / tau)
    return np.concatenate((step, tail))


# ============================================================================
# Preamp
# ============================================================================

def transfer(input_mv, curve_in_mv, curve_out_mv):
    """The preamp's DC transfer, held flat beyond the swept range."""
    return np.interp(input_mv, curve_in_mv, curve_out_mv)


def output_pole(signal, pole_ghz, sample_ps):
    """One real pole, starting settled at the signal's first value."""
    tau_ps = 1e3 / (2 * math.pi * pole_ghz)
    alpha = 1.0 - math.exp(-sample_ps / tau_ps)
    signal = np.asarray(signal, dtype=float)
    output, _ = lfilter([alpha], [1.0, alpha - 1.0], signal, axis=-1,
                        zi=signal[..., :1] * (1.0 - alpha))
    return output


def preamp(pad_mv, vref_mv, curve_in_mv, curve_out_mv, bandwidth_ghz, sample_ps):
    """Slicer input: the DC transfer of pad less Vref, then two equal poles.

    The poles sit at bandwidth / sqrt(sqrt(2) - 1), so that together they give
    the measured -3 dB bandwidth. One pole alone leaves the model's crossings
    about 15 ps early against the transistors.
    """
    pole_ghz = bandwidth_ghz / math.sqrt(math.sqrt(2.0) - 1.0)
    limited = transfer(np.asarray(pad_mv) - vref_mv, curve_in_mv, curve_out_mv)
    return output_pole(output_pole(limited, pole_ghz, sample_ps), pole_ghz, sample_ps)


def crossing(time, signal, level=0.0, direction="both"):
    """First crossing of a level in a direction ('rise', 'fall' or 'both'), interpolated.

    Returns None when there is none.
    """
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[direction]
    index = np.nonzero(chosen)[0]
    if index.size == 0:
        return None
    k = index[0]
    v0, v1 = signal[k], signal[k + 1]
    return float(time[k] + (level - v0) / (v1 - v0) * (time[k + 1] - time[k]))


# ============================================================================
# Channel driven by the DRAM's switched pull-down
# ============================================================================

def driver_control(bits, ui_ps, edge_ps, grid_ps, delay_ps=0.0):
    """Drive of the DRAM's pull-down (0 off, 1 on) for a pattern; zero bits turn it on."""
    bits = np.asarray(bits, dtype=float)
    position = (grid_ps - delay_ps) / ui_ps
    index = np.floor(position).astype(int)
    inside = (index >= 0) & (index < bits.size)
    level = np.zeros(grid_ps.size)
    level[inside] = 1.0 - bits[index[inside]]
    previous = np.zeros(grid_ps.size)
    earlier = inside & (index >= 1)
    previous[earlier] = 1.0 - bits[index[earlier] - 1]
    previous[index == bits.size] = 1.0 - bits[-1]
    level[index == bits.size] = 0.0
    ramp = np.clip((position - index) * ui_ps / edge_ps, 0.0, 1.0)
    return previous + (level - previous) * ramp


def driver_current(control, driver_ohm, self_ohm, self_settled_ohm, idle_v, sample_ps):
    """Current of the DRAM pull-down, solved sample by sample against the line it drives.

    The pull-down is a conductance control/driver_ohm at the DRAM end, whose
    voltage is the idle level plus the line's response to the current so far.
    The line's response is taken one sample early, so that the newest current
    step enters its own sample and the update is implicit (stable for any
    conductance). The measured window is convolved directly and its tail as
    one exponential, carried recursively.
    """
    control = np.asarray(control, dtype=float)
    kernel = np.asarray(self_ohm, dtype=float)[1:]
    window = kernel.size
    final = float(self_settled_ohm)
    tail = extended_step(kernel, final, sample_ps, window + 2)
    end = kernel[-1]
    ratio = (tail[-1] - final) / (tail[-2] - final) if tail[-2] != final else 0.0
    reversed_kernel = kernel[:0:-1]             # s'[window-1] .. s'[1]
    newest = kernel[0]

    steps = np.zeros(control.size)
    current = np.zeros(control.size)
    total = 0.0
    recursive = 0.0
    previous = 0.0
    for n in range(control.size):
        if n - window >= 0:
            total += steps[n - window]
            recursive = ratio * (recursive + steps[n - window])
        if control[n] == 0.0:
            steps[n] = -previous
            previous = 0.0
            continue
        start = max(0, n - window + 1)
        past = np.dot(steps[start:n], reversed_kernel[window - 1 - (n - start):]) if n else 0.0
        volts = idle_v + past + final * total + (end - final) * recursive
        conductance = control[n] / driver_ohm
        current[n] = conductance * (volts - newest * previous) / (1.0 - conductance * newest)
        steps[n] = current[n] - previous
        previous = current[n]
    return current


def line_response(current, ohm, settled_ohm, sample_ps):
    """Voltage change at a node for a current drawn at a DRAM end (V)."""
    current = np.asarray(current, dtype=float)
    kernel = extended_step(ohm, settled_ohm, sample_ps, current.size)
    steps = np.diff(current, prepend=0.0)
    return fftconvolve(steps, kernel)[:current.size]
