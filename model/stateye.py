# ----------------------------------------------------------------------------
# stateye.py : statistical eye at the slicer input, BER estimate
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr


NEAR_BITS = (-2, -1, 0, 1, 2)          # enumerated exactly through the preamp
FAR_CURSORS = 160                       # earlier bits whose pad ISI is taken as a distribution
ISI_STEP_MV = 2.0
PHASES_PER_UI = 48
WINDOW_PS = 300.0                       # memory of the preamp's poles
BER_FLOOR = 1e-300


@dataclass(frozen=True)
class StatEye:
    phase_ui:        np.ndarray         # sampling phase from the data crossing
    ber:             np.ndarray         # BER at the slicer's zero threshold, per phase
    height_mv:       float              # inner opening at the BER target, best phase
    width_ui:        float              # phases whose BER stays under the target
    centre_ui:       float
    ber_centre:      float
    target:          float


# ============================================================================
# ISI distribution at the pad
# ============================================================================

def delta(grid, value):
    """Unit mass at the grid point nearest value."""
    pdf = np.zeros(grid.size)
    pdf[int(np.clip(np.rint((value - grid[0]) / (grid[1] - grid[0])), 0, grid.size - 1))] = 1.0
    return pdf


def convolve(pdf, kernel):
    """Distribution of a sum, kept on the same zero-centred grid."""
    full = np.convolve(pdf, kernel)
    middle = (full.size - pdf.size) // 2
    return full[middle:middle + pdf.size]


def cursor_pdf(cursors, grid):
    """Distribution of ISI at one sampling phase, for random POD data.

    A zero bit turns the driver on and adds its cursor; a one adds nothing.
    """
    pdf = delta(grid, 0.0)

    # one convolution per cursor
    for h in cursors:
        pdf = convolve(pdf, 0.5 * (delta(grid, 0.0) + delta(grid, h)))

    return pdf


def pulse_response(fall_mv, rise_mv, samples_per_ui):
    """Pad response to one zero bit among ones: a fall, then a rise one UI later."""
    rise_late = np.concatenate((np.zeros(samples_per_ui), rise_mv[:-samples_per_ui]))
    return fall_mv + rise_late


# ============================================================================
# Statistical eye
# ============================================================================

def slicer_samples(pulse, crosstalk, high_mv, vref_mv, preamp, sample_ps, ui_ps, t_data_ps,
                   phases_ui):
    """Slicer-input values and their probabilities at each phase, for main bits 1 and 0.

    preamp maps a pad waveform (mV, last axis time) to the slicer input. Bits
    in NEAR_BITS are enumerated and run through it exactly; earlier bits and
    both neighbours enter as a distribution of pad ISI, held constant over the
    preamp's memory.
    """
    per_ui = int(round(ui_ps / sample_ps))
    window = int(round(WINDOW_PS / sample_ps))
    patterns = np.array([[(index >> bit) & 1 for bit in range(len(NEAR_BITS))]
                         for index in range(2 ** len(NEAR_BITS))], dtype=np.uint8)
    main = NEAR_BITS.index(0)

    def at(response, time_ps):
        position = np.asarray(time_ps) / sample_ps
        return np.where(position < 0, 0.0,
                        np.interp(position, np.arange(response.size), response, right=0.0))

    results = []
    for phase in phases_ui:
        t_sample = t_data_ps + phase * ui_ps

        # far ISI and crosstalk as one distribution
        far = [at(pulse, t_sample - k * ui_ps) for k in range(-FAR_CURSORS, NEAR_BITS[0])]
        for xtalk in crosstalk:
            far += [at(xtalk, t_sample - k * ui_ps) for k in range(-FAR_CURSORS, 3)]
        far = np.array(far, dtype=float)
        reach = max(abs(far[far < 0].sum()), far[far > 0].sum(), ISI_STEP_MV)
        grid = np.arange(-reach - ISI_STEP_MV, reach + 2 * ISI_STEP_MV, ISI_STEP_MV)
        grid -= grid[np.argmin(abs(grid))]
        pdf = cursor_pdf(far, grid)
        keep = pdf > 1e-18
        offsets, weights = grid[keep], pdf[keep] / pdf[keep].sum()

        # near bits through the preamp
        times = t_sample + sample_ps * np.arange(-window, 1)
        shapes = np.array([at(pulse, times - k * ui_ps) for k in NEAR_BITS])
        pad = high_mv + (1 - patterns).astype(float) @ shapes
        waves = pad[:, None, :] + offsets[None, :, None]
        values = preamp(waves.reshape(-1, times.size))[:, -1].reshape(len(patterns), -1)
        probability = weights[None, :] / len(patterns) * np.ones((len(patterns), 1))
        ones = patterns[:, main] == 1
        results.append(((values[ones].ravel(), 2 * probability[ones].ravel()),
                        (values[~ones].ravel(), 2 * probability[~ones].ravel())))
    return results


def error_rate(samples, threshold_mv, noise_mv):
    """BER at one phase and threshold: ones read below it, zeros above, equally likely."""
    (ones, p_ones), (zeros, p_zeros) = samples
    low = np.sum(p_ones * ndtr((threshold_mv - ones) / noise_mv))
    high = np.sum(p_zeros * ndtr((zeros - threshold_mv) / noise_mv))
    return 0.5 * (low + high)


def jitter_weights(jitter_ps, step_ps):
    """Gaussian weights over neighbouring phases for random jitter."""
    if jitter_ps <= 0:
        return np.array([1.0])
    reach = int(np.ceil(5 * jitter_ps / step_ps))
    offsets = np.arange(-reach, reach + 1) * step_ps
    weights = np.exp(-0.5 * (offsets / jitter_ps) ** 2)
    return weights / weights.sum()


def statistical_eye(samples, phases_ui, ui_ps, noise_mv, jitter_ps, target=1e-12,
                    threshold_mv=0.0):
    """BER per phase, and the eye's height and width at the BER target."""
    phases_ui = np.asarray(phases_ui, dtype=float)
    step_ps = (phases_ui[1] - phases_ui[0]) * ui_ps
    kernel = jitter_weights(jitter_ps, step_ps)
    reach = kernel.size // 2

    # BER at the threshold, jitter mixed over phase
    raw = np.array([error_rate(s, threshold_mv, noise_mv) for s in samples])
    padded = np.concatenate((np.full(reach, 0.5), raw, np.full(reach, 0.5)))
    ber = np.maximum(np.convolve(padded, kernel, mode="valid"), BER_FLOOR)

    # width: the open run of phases around the lowest BER
    best = int(np.argmin(ber))
    inside = ber < target
    if not inside[best]:
        width, centre = 0.0, float(phases_ui[best])
    else:
        first = best
        while first > 0 and inside[first - 1]:
            first -= 1
        last = best
        while last < ber.size - 1 and inside[last + 1]:
            last += 1
        width = float(phases_ui[last] - phases_ui[first] + phases_ui[1] - phases_ui[0])
        centre = float(0.5 * (phases_ui[first] + phases_ui[last]))
    centre_index = int(np.argmin(abs(phases_ui - centre)))

    # height at the centre phase, jitter mixed in
    mixed = []
    for index in range(centre_index - reach, centre_index + reach + 1):
        clipped = min(max(index, 0), len(samples) - 1)
        mixed.append(samples[clipped])
    levels = np.arange(-1000.0, 1000.0, 1.0)
    below = np.zeros(levels.size)
    above = np.zeros(levels.size)
    for weight, ((ones, p_ones), (zeros, p_zeros)) in zip(kernel, mixed):
        below += weight * np.sum(p_ones[None, :] * ndtr((levels[:, None] - ones[None, :]) / noise_mv), axis=1)
        above += weight * np.sum(p_zeros[None, :] * ndtr((zeros[None, :] - levels[:, None]) / noise_mv), axis=1)
    open_levels = levels[(below < target) & (above < target)]
    height = float(open_levels[-1] - open_levels[0]) if open_levels.size else 0.0

    return StatEye(phase_ui=phases_ui, ber=ber, height_mv=height, width_ui=width,
                   centre_ui=centre, ber_centre=float(ber[centre_index]), target=target)
