# ----------------------------------------------------------------------------
# test_dram.py : bench DRAM strobe edges and write capture
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from spicebench import dram

UI = 625e-12


def square(time, period, start, amplitude):
    """Differential strobe that is low before start, then toggles."""
    phase = np.floor((time - start) / (period / 2)).astype(int)
    wave = np.where(phase % 2 == 0, amplitude, -amplitude)
    return np.where(time < start, -amplitude, wave).astype(float)


def test_edges_of_a_square_strobe():
    time = np.arange(0, 10e-9, 1e-12)
    strobe = square(time, 2 * UI, 1e-9, 0.3)
    edges = dram.strobe_edges(time, strobe, 0.1)
    expected = np.arange(1e-9, 10e-9 - 1e-12, UI)
    assert edges.size == expected.size == 15
    assert np.allclose(edges, expected, atol=1.5e-12)


def test_released_strobe_gives_no_edges():
    time = np.arange(0, 5e-9, 1e-12)
    ripple = 0.02 * np.sin(2 * np.pi * 3e9 * time)
    assert dram.strobe_edges(time, ripple, 0.1).size == 0


def test_capture_reads_data_at_strobe_edges():
    time = np.arange(0, 12e-9, 1e-12)
    bits = np.array([1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1])
    start = 2e-9
    index = np.clip(((time - start) // UI).astype(int), 0, bits.size - 1)
    data = np.where(bits[index] == 1, 1.2, 0.48)
    strobe = square(time, 2 * UI, start + UI / 2, 0.3)
    strobe = np.where(time > start + UI / 2 + bits.size * UI, 0.0, strobe)
    captured, edges = dram.capture(time, data, strobe, 0.84)
    assert list(captured[:bits.size]) == list(bits)

    # swapped strobe polarity still samples at the same instants
    swapped, _ = dram.capture(time, data, -strobe, 0.84)
    assert list(swapped[1:bits.size]) == list(bits[1:])


def test_capture_threshold_sign():
    time = np.arange(0, 4e-9, 1e-12)
    data = np.full(time.size, 0.9)
    strobe = square(time, 2 * UI, 1e-9, 0.3)
    high, _ = dram.capture(time, data, strobe, 0.84)
    low, _ = dram.capture(time, data, strobe, 0.95)
    assert high.all() and not low.any()


@pytest.mark.parametrize("time, diff", [
    (np.array([]), np.array([])),
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0), np.where(np.arange(10) == 5, np.nan, 0.0)),
])
def test_garbled_input_fails(time, diff):
    with pytest.raises(ValueError):
        dram.strobe_edges(time, diff, 0.1)


# ============================================================================
# Bit under the first strobe edge
# ============================================================================

def test_first_edge_on_a_strobe_two_bits_late():
    time = np.arange(0, 12e-9, 1e-12)
    start = 2e-9
    strobe = square(time, 2 * UI, start + 2.5 * UI, 0.3)
    edges = dram.strobe_edges(time, strobe, 0.1)
    assert dram.first_edge_bit(edges, start, UI) == 2
    assert dram.first_edge_bit(edges, start + 2 * UI, UI) == 0


@pytest.mark.parametrize("edge, bit", [(0.5, 0), (0.95, 0), (1.5, 1), (8.5, 8), (-0.5, -1),
                                       (-1.5, -2)])
def test_first_edge_bit_either_side_of_bit0(edge, bit):
    t_first = 3e-9
    edges = t_first + np.array([edge, edge + 1, edge + 2]) * UI
    assert dram.first_edge_bit(edges, t_first, UI) == bit


@pytest.mark.parametrize("edges, t_first, ui", [
    (np.array([]), 0.0, UI),
    (np.array([1e-9, np.nan]), 0.0, UI),
    (np.array([1e-9]), float("nan"), UI),
    (np.array([1e-9]), 0.0, 0.0),
    (np.array([[1e-9]]), 0.0, UI),
])
def test_first_edge_bit_refuses_garbled_input(edges, t_first, ui):
    with pytest.raises(ValueError):
        dram.first_edge_bit(edges, t_first, ui)
