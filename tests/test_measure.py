# ----------------------------------------------------------------------------
# test_measure.py : known-answer tests of the lane figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from spicebench import measure
from spicebench.prbs import prbs7

UI = 625e-12
STEP = 1e-12


def trapezoid(bits, amplitude, edge, t_first, t_stop, offset=0.0, step=STEP):
    """NRZ of +-amplitude with linear edges of duration edge centred on the bit boundaries."""
    time = np.arange(0.0, t_stop, step)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude) + offset
    index = np.clip(np.floor((time - t_first) / UI).astype(int), 0, len(bits) - 1)
    v = levels[index].astype(float)
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        boundary = t_first + n * UI
        ramp = np.abs(time - boundary) < edge / 2
        share = (time[ramp] - boundary + edge / 2) / edge
        v[ramp] = levels[n - 1] + (levels[n] - levels[n - 1]) * share
    return time, v


def rc_wave(bits, amplitude, tau, t_first, t_stop, step=STEP):
    """NRZ through a first-order low-pass, so the eye peaks late in the bit."""
    time = np.arange(0.0, t_stop, step)
    index = np.clip(np.floor((time - t_first) / UI).astype(int), 0, len(bits) - 1)
    drive = np.where(np.asarray(bits)[index] == 1, amplitude, -amplitude)
    v = np.empty_like(time)
    v[0] = drive[0]
    alpha = step / tau
    for k in range(1, time.size):
        v[k] = v[k - 1] + alpha * (drive[k] - v[k - 1])
    return time, v


BITS = prbs7(40)
T_FIRST = 1.0e-9
T_STOP = T_FIRST + 41 * UI


# ============================================================================
# crossings
# ============================================================================

def triangle():
    # 0 to 1 V and back every 1 ns, sampled off the corners
    time = np.arange(0.0, 3e-9, 7e-12)
    phase = (time / 1e-9) % 1.0
    return time, np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def test_rise_and_fall_times():
    time, v = triangle()
    rises = measure.crossings(time, v, 0.25, "rise")
    falls = measure.crossings(time, v, 0.25, "fall")
    assert np.allclose(rises, [0.125e-9, 1.125e-9, 2.125e-9], atol=1e-15)
    assert np.allclose(falls, [0.875e-9, 1.875e-9, 2.875e-9], atol=1e-15)
    both = measure.crossings(time, v, 0.25, "both")
    assert np.allclose(both, np.sort(np.concatenate((rises, falls))), atol=1e-15)


def test_level_moves_crossing():
    time, v = triangle()
    assert measure.crossings(time, v, 0.75, "rise")[0] == pytest.approx(0.375e-9, abs=1e-15)
    assert measure.crossings(time, v, 0.75, "fall")[0] == pytest.approx(0.625e-9, abs=1e-15)


def test_sample_on_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(time, [0.0, 0.5, 1.0, 1.0], 0.5, "rise").tolist() == [1.0]
    assert measure.crossings(time, [1.0, 0.5, 0.0, 0.0], 0.5, "fall").tolist() == [1.0]
    assert measure.crossings(time, [0.0, 0.5, 0.0, 0.0], 0.5, "both").size == 0


@pytest.mark.parametrize("time, v, level, direction", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan, "rise"),
])
def test_crossings_rejects_garbage(time, v, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(time, v, level, direction)


# ============================================================================
# sample_at
# ============================================================================

def test_sample_pattern():
    time, v = trapezoid(BITS, 0.2, 0.3 * UI, T_FIRST, T_STOP, offset=0.84)
    instants = T_FIRST + (np.arange(BITS.size) + 0.5) * UI
    assert np.array_equal(measure.sample_at(time, v, instants, 0.84), BITS)
    assert np.array_equal(measure.sample_at(time, -v, instants, -0.84), 1 - BITS)


def test_sample_threshold_side():
    time = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.sample_at(time, v, [0.4, 1.0, 1.6], 0.5).tolist() == [0, 1, 0]


@pytest.mark.parametrize("instants", [[], [-0.1], [2.5], [np.nan], [[0.5]]])
def test_sample_rejects_bad_instants(instants):
    with pytest.raises(ValueError):
        measure.sample_at([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], instants, 0.5)


def test_sample_rejects_bad_wave():
    with pytest.raises(ValueError):
        measure.sample_at([0.0, 1.0, 2.0], [0.0, 1.0], [0.5], 0.5)
    with pytest.raises(ValueError):
        measure.sample_at([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], [0.5], 0.5)


# ============================================================================
# compare_bits
# ============================================================================

SENT = prbs7(152)


def test_identical_streams():
    result = measure.compare_bits(SENT, SENT, 7)
    assert (result.errors, result.compared, result.offset) == (0, 152, 0)


@pytest.mark.parametrize("preamble", [1, 3, 6])
def test_preamble_sets_offset(preamble):
    received = np.concatenate((np.ones(preamble, dtype=np.uint8), SENT))
    result = measure.compare_bits(SENT, received, 7)
    assert (result.errors, result.compared, result.offset) == (0, 152, preamble)


@pytest.mark.parametrize("preamble, flipped", [(1, [5]), (6, [100]), (2, [0, 151])])
def test_flipped_bits_counted(preamble, flipped):
    received = np.concatenate((np.zeros(preamble, dtype=np.uint8), SENT))
    received[np.array(flipped) + preamble] ^= 1
    result = measure.compare_bits(SENT, received, 7)
    assert (result.errors, result.compared, result.offset) == (len(flipped), 152, preamble)


def test_lost_first_bits_never_pass():
    result = measure.compare_bits(SENT, SENT[2:], 7)
    assert result.errors > 0 or result.compared < SENT.size


def test_lost_last_bits_not_compared():
    received = np.concatenate(([1, 0, 1], SENT[:-8]))
    result = measure.compare_bits(SENT, received, 7)
    assert (result.errors, result.compared, result.offset) == (0, 144, 3)


def test_offset_beyond_window_shows_errors():
    received = np.concatenate((np.zeros(9, dtype=np.uint8), SENT))
    assert measure.compare_bits(SENT, received, 7).errors > 10


def test_tie_takes_smallest_offset():
    sent = np.tile([0, 1], 10)
    assert measure.compare_bits(sent, np.tile([0, 1], 12), 7).offset == 0
    assert measure.compare_bits(sent, np.concatenate(([1], np.tile([0, 1], 12))), 7).offset == 1


def test_fewer_errors_wins_in_both_orders():
    sent = np.array([1, 1, 0, 0, 1, 0, 1, 1])
    early = np.array([1, 1, 0, 0, 1, 0, 1, 0, 0, 0])          # offset 0 has 1 error
    late = np.array([0, 0, 1, 1, 0, 0, 1, 0, 1, 1])           # offset 2 has 0 errors
    result = measure.compare_bits(sent, late, 2)
    assert (result.errors, result.offset) == (0, 2)
    assert measure.compare_bits(sent, early, 2).errors == 1
    assert measure.compare_bits(sent, early, 2).offset == 0
    best_early = np.array([1, 1, 0, 0, 1, 0, 1, 1, 0, 1])      # offset 0 exact, offset 2 not
    result = measure.compare_bits(sent, best_early, 2)
    assert (result.errors, result.offset) == (0, 0)


@pytest.mark.parametrize("preamble, offset, errors", [(3, 3, 0), (3, 2, None), (3, 4, None)])
def test_compare_at_one_offset(preamble, offset, errors):
    received = np.concatenate((np.ones(preamble, dtype=np.uint8), SENT))
    result = measure.compare_bits_at(SENT, received, offset)
    assert result.offset == offset
    if errors is None:
        assert result.errors > 20                          # a slip of one bit shows
    else:
        assert (result.errors, result.compared) == (errors, 152)


def test_compare_at_one_offset_counts_flips_and_short_streams():
    received = np.concatenate(([0, 0], SENT[:-10]))
    received[2 + np.array([0, 50])] ^= 1
    result = measure.compare_bits_at(SENT, received, 2)
    assert (result.errors, result.compared) == (2, 142)


@pytest.mark.parametrize("received, offset", [([0, 1], 2), ([0, 1], -1), ([0, 1], 0.5),
                                               ([], 0), ([0, 3], 0)])
def test_compare_at_rejects_garbage(received, offset):
    with pytest.raises(ValueError):
        measure.compare_bits_at([0, 1], received, offset)


@pytest.mark.parametrize("sent, received, max_offset", [
    ([], [0, 1], 1),
    ([0, 1], [], 1),
    ([0, 2], [0, 1], 1),
    ([0, 1], [0, np.nan], 1),
    ([[0, 1]], [0, 1], 1),
    ([0, 1], [0, 1], -1),
    ([0, 1], [0, 1], 1.5),
    (["a", "b"], [0, 1], 1),
])
def test_compare_rejects_garbage(sent, received, max_offset):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, max_offset)


# ============================================================================
# eye
# ============================================================================

def test_eye_height_and_width_at_mid_level():
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP)
    result = measure.eye(time, v, UI, T_FIRST, BITS)
    assert result.height_mv == pytest.approx(400.0, rel=0.01)
    assert result.width_ui == pytest.approx(1.0, rel=0.03)
    assert result.centre_ui == pytest.approx(0.5, abs=0.02)
    assert result.best_phase_ui == pytest.approx(0.5, abs=0.02)


def test_eye_width_follows_edge_time():
    # at +A/2 the ones open 0.25*edge late and close 0.25*edge early
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP)
    result = measure.eye(time, v, UI, T_FIRST, BITS, threshold=0.1)
    assert result.width_ui == pytest.approx(0.8, rel=0.03)
    assert result.centre_ui == pytest.approx(0.5, abs=0.02)
    time, v = trapezoid(BITS, 0.2, 0.8 * UI, T_FIRST, T_STOP)
    assert measure.eye(time, v, UI, T_FIRST, BITS, threshold=0.1).width_ui == pytest.approx(0.6, rel=0.03)


def test_eye_half_amplitude_halves_height():
    time, v = trapezoid(BITS, 0.1, 0.4 * UI, T_FIRST, T_STOP)
    result = measure.eye(time, v, UI, T_FIRST, BITS)
    assert result.height_mv == pytest.approx(200.0, rel=0.01)
    assert result.width_ui == pytest.approx(1.0, rel=0.03)


def test_eye_threshold_follows_offset():
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP, offset=0.84)
    assert measure.eye(time, v, UI, T_FIRST, BITS, threshold=0.84).width_ui == pytest.approx(1.0, rel=0.03)
    assert measure.eye(time, v, UI, T_FIRST, BITS, threshold=0.0).width_ui == 0.0


def test_inverted_eye_is_closed():
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP)
    result = measure.eye(time, -v, UI, T_FIRST, BITS)
    assert result.width_ui == 0.0
    assert result.height_mv < 0


@pytest.mark.parametrize("shift_ui", [0.2, -0.2, 0.35])
def test_eye_centre_moves_with_t_first(shift_ui):
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP + UI)
    result = measure.eye(time, v, UI, T_FIRST - shift_ui * UI, BITS)
    assert result.centre_ui == pytest.approx(0.5 + shift_ui, abs=0.02)
    assert result.width_ui == pytest.approx(1.0, rel=0.03)
    assert result.height_mv == pytest.approx(400.0, rel=0.01)


@pytest.mark.parametrize("early, late", [(0.12, 0.16), (0.16, 0.12)])
def test_eye_takes_worst_one_in_both_orders(early, late):
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP)
    ones = np.nonzero(BITS == 1)[0]
    for bit, level in ((ones[2], early), (ones[-3], late)):
        slot = (time >= T_FIRST + bit * UI) & (time < T_FIRST + (bit + 1) * UI)
        v[slot] = np.minimum(v[slot], level)
    result = measure.eye(time, v, UI, T_FIRST, BITS)
    assert result.height_mv == pytest.approx(1e3 * (min(early, late) + 0.2), rel=0.01)


@pytest.mark.parametrize("early, late", [(-0.05, -0.1), (-0.1, -0.05)])
def test_eye_takes_worst_zero_in_both_orders(early, late):
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP)
    zeros = np.nonzero(BITS == 0)[0]
    for bit, level in ((zeros[2], early), (zeros[-3], late)):
        slot = (time >= T_FIRST + bit * UI) & (time < T_FIRST + (bit + 1) * UI)
        v[slot] = np.maximum(v[slot], level)
    result = measure.eye(time, v, UI, T_FIRST, BITS)
    assert result.height_mv == pytest.approx(1e3 * (0.2 - max(early, late)), rel=0.01)


def test_eye_best_phase_in_both_orders():
    # a low-pass eye peaks late in the bit, its time mirror peaks early
    time, v = rc_wave(BITS, 0.2, 150e-12, T_FIRST, T_STOP + UI)
    late = measure.eye(time, v, UI, T_FIRST, BITS)
    mirrored_time = time[-1] - time[::-1]
    mirrored_first = time[-1] - (T_FIRST + BITS.size * UI)
    early = measure.eye(mirrored_time, v[::-1], UI, mirrored_first, BITS[::-1])
    assert late.best_phase_ui > 0.7
    assert early.best_phase_ui < 0.3
    assert late.best_phase_ui + early.best_phase_ui == pytest.approx(1.0, abs=2 / 64)
    assert late.height_mv == pytest.approx(early.height_mv, rel=0.02)


def test_eye_needs_the_whole_pattern():
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_FIRST + 30 * UI)
    with pytest.raises(ValueError):
        measure.eye(time, v, UI, T_FIRST, BITS)


@pytest.mark.parametrize("change", ["ui", "bits_value", "bits_short", "one_level", "nan", "length", "t_first"])
def test_eye_rejects_garbage(change):
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, T_FIRST, T_STOP)
    args = dict(time=time, v=v, ui=UI, t_first=T_FIRST, bits=BITS)
    if change == "ui":
        args["ui"] = -UI
    elif change == "bits_value":
        args["bits"] = np.where(BITS == 1, 2, 0)
    elif change == "bits_short":
        args["bits"] = BITS[:2]
    elif change == "one_level":
        args["bits"] = np.ones_like(BITS)
    elif change == "nan":
        args["v"] = v.copy()
        args["v"][100] = np.nan
    elif change == "length":
        args["v"] = v[:-1]
    elif change == "t_first":
        args["t_first"] = np.nan
    with pytest.raises(ValueError):
        measure.eye(**args)


# ============================================================================
# find_t_first
# ============================================================================

@pytest.mark.parametrize("latency", [0.61e-9, 1.234e-9, 2.37e-9])
def test_find_t_first_in_both_ends_of_window(latency):
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, latency, 5e-9 + BITS.size * UI)
    found = measure.find_t_first(time, v, BITS, UI, 0.0, (0.5e-9, 2.5e-9))
    assert found == pytest.approx(latency, abs=UI / 32)
    assert measure.eye(time, v, UI, found, BITS).centre_ui == pytest.approx(0.5, abs=0.03)


def test_find_t_first_on_offset_wave():
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, 1.5e-9, 5e-9 + BITS.size * UI, offset=0.84)
    found = measure.find_t_first(time, v, BITS, UI, 0.84, (0.5e-9, 2.5e-9))
    assert found == pytest.approx(1.5e-9, abs=UI / 32)


@pytest.mark.parametrize("search", [(2e-9, 1e-9), (1e-9,), (0.5e-9, 40e-9), (np.nan, 1e-9), None])
def test_find_t_first_rejects_bad_window(search):
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, 1.0e-9, 5e-9 + BITS.size * UI)
    with pytest.raises(ValueError):
        measure.find_t_first(time, v, BITS, UI, 0.0, search)


def test_find_t_first_rejects_bad_inputs():
    time, v = trapezoid(BITS, 0.2, 0.4 * UI, 1.0e-9, 5e-9 + BITS.size * UI)
    with pytest.raises(ValueError):
        measure.find_t_first(time, v, [], UI, 0.0, (0.5e-9, 2e-9))
    with pytest.raises(ValueError):
        measure.find_t_first(time, v[:-1], BITS, UI, 0.0, (0.5e-9, 2e-9))
    with pytest.raises(ValueError):
        measure.find_t_first(time, v, BITS, 0.0, 0.0, (0.5e-9, 2e-9))


# ============================================================================
# energy
# ============================================================================

def test_energy_of_constant_current():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(time.size, 1e-3)
    assert measure.energy_pj(time, current, 1.2, 0.0, 10e-9) == pytest.approx(12.0, rel=1e-9)
    assert measure.energy_pj(time, current, 1.2, 2e-9, 7e-9) == pytest.approx(6.0, rel=1e-9)


def test_energy_of_ramp_off_grid():
    # 0 to 2 mA over 10 ns at 1.2 V
    time = np.linspace(0.0, 10e-9, 5)
    current = time / 10e-9 * 2e-3
    assert measure.energy_pj(time, current, 1.2, 0.0, 10e-9) == pytest.approx(12.0, rel=1e-9)
    assert measure.energy_pj(time, current, 1.2, 0.0, 5e-9) == pytest.approx(3.0, rel=1e-9)
    assert measure.energy_pj(time, current, 1.2, 5e-9, 10e-9) == pytest.approx(9.0, rel=1e-9)
    assert measure.energy_pj(time, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(6.0, rel=1e-9)


def test_energy_with_supply_waveform():
    time = np.linspace(0.0, 10e-9, 3)
    volts = np.array([1.0, 1.2, 1.4])
    assert measure.energy_pj(time, np.full(3, 1e-3), volts, 0.0, 10e-9) == pytest.approx(12.0, rel=1e-9)


def test_energy_sign_follows_current():
    time = np.linspace(0.0, 10e-9, 11)
    assert measure.energy_pj(time, np.full(11, -1e-3), 1.2, 0.0, 10e-9) == pytest.approx(-12.0, rel=1e-9)


@pytest.mark.parametrize("window", [(5e-9, 2e-9), (5e-9, 5e-9), (-1e-9, 5e-9), (0.0, 11e-9), (np.nan, 5e-9)])
def test_energy_rejects_bad_window(window):
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj(time, np.full(11, 1e-3), 1.2, *window)


def test_energy_rejects_garbled_waves():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(11, 1e-3)
    with pytest.raises(ValueError):
        measure.energy_pj(time, current[:-1], 1.2, 0.0, 5e-9)
    bad = current.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        measure.energy_pj(time, bad, 1.2, 0.0, 5e-9)
    with pytest.raises(ValueError):
        measure.energy_pj(time, current, np.full(10, 1.2), 0.0, 5e-9)
    with pytest.raises(ValueError):
        measure.energy_pj([], [], 1.2, 0.0, 5e-9)


def test_byte_read_energy():
    assert measure.byte_read_energy_pj_per_bit(10.0, 4.0, 152) == pytest.approx(84.0 / 1216.0)
    assert measure.byte_read_energy_pj_per_bit(4.0, 10.0, 152) == pytest.approx(42.0 / 1216.0)


@pytest.mark.parametrize("args", [(10.0, 4.0, 0), (np.nan, 4.0, 152), (10.0, -1.0, 152), (10.0, 4.0, 1.5)])
def test_byte_read_energy_rejects_garbage(args):
    with pytest.raises(ValueError):
        measure.byte_read_energy_pj_per_bit(*args)


# ============================================================================
# Strobe burst edges
# ============================================================================

UI_S = 625e-12
BURST = 9e-9 + UI_S * np.arange(152)


def test_clean_burst_has_no_false_edge():
    assert measure.strobe_burst_edges(BURST, UI_S, 152) == (152, 0)


@pytest.mark.parametrize("extra", [9e-9 - 3 * UI_S, BURST[-1] + 2.2 * UI_S])
def test_edge_apart_from_the_burst_is_false(extra):
    instants = np.sort(np.append(BURST, extra))
    assert measure.strobe_burst_edges(instants, UI_S, 152) == (152, 1)


def test_runt_pair_at_closing_counts_two():
    runt = BURST[-1] + 1.6 * UI_S + np.array([0.0, 40e-12])
    assert measure.strobe_burst_edges(np.append(BURST, runt), UI_S, 152) == (152, 2)


def test_edge_one_ui_early_joins_the_run_and_counts():
    instants = np.append(9e-9 - UI_S, BURST)
    assert measure.strobe_burst_edges(instants, UI_S, 152) == (153, 1)


def test_missing_preamble_edges_are_not_false():
    assert measure.strobe_burst_edges(BURST[5:], UI_S, 152) == (147, 0)


def test_half_rate_spacing_breaks_the_run():
    # edges two UI apart, as from one strobe phase only, never form a burst
    assert measure.strobe_burst_edges(9e-9 + 2 * UI_S * np.arange(76), UI_S, 152) == (1, 75)


@pytest.mark.parametrize("instants, ui, expected", [
    ([], UI_S, 152),
    ([1e-9, np.nan, 2e-9], UI_S, 152),
    ([2e-9, 1e-9], UI_S, 152),
    (BURST, 0.0, 152),
    (BURST, UI_S, 0),
    ("edges", UI_S, 152),
])
def test_strobe_edges_reject_garbage(instants, ui, expected):
    with pytest.raises(ValueError):
        measure.strobe_burst_edges(instants, ui, expected)


@pytest.mark.parametrize("flags, run", [
    ([0, 1, 1, 0, 1, 1, 1, 0], (4, 3)),
    ([1, 1, 1, 0, 1, 1, 0, 0], (0, 3)),
    ([1, 1, 0, 1, 1], (0, 2)),
    ([0, 0, 0], (0, 0)),
])
def test_longest_run_takes_the_first_longest(flags, run):
    assert measure.longest_run(flags) == run
