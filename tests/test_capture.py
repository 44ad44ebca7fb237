# ----------------------------------------------------------------------------
# test_capture.py : known-answer tests of the even capture margin
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from spicebench import capture

VDD = 1.2
STEP = 1e-12
PERIOD = 1250e-12
FIRST = 1.0e-9
EDGE = 20e-12


def ramp_wave(time, changes, initial):
    """Levels that move linearly over EDGE, centred on each (time, level) change."""
    v = np.full(time.size, float(initial))
    level = float(initial)
    for instant, value in changes:
        share = np.clip((time - instant + EDGE / 2) / EDGE, 0.0, 1.0)
        v = np.where(time >= instant - EDGE / 2, level + (value - level) * share, v)
        level = value
    return v


def clock(time, first_rise, cycles):
    changes = []
    for cycle in range(cycles):
        rise = first_rise + cycle * PERIOD
        changes += [(rise, VDD), (rise + PERIOD / 2, 0.0)]
    return ramp_wave(time, changes, 0.0)


def burst(delays_ps, inputs_mv):
    """Sample clock, retiming clock half a period later, q and slicer input.

    q changes delays_ps[k] after sample k when that entry is not None, and the
    slicer input holds inputs_mv[k] around sample k.
    """
    cycles = len(delays_ps) + 2
    time = np.arange(0.0, FIRST + (cycles + 1) * PERIOD, STEP)
    sample = clock(time, FIRST, cycles)
    retime = clock(time, FIRST + PERIOD / 2, cycles)
    level, changes = 0.0, []
    for k, delay in enumerate(delays_ps):
        if delay is not None:
            level = VDD - level
            changes.append((FIRST + k * PERIOD + delay * 1e-12, level))
    q = ramp_wave(time, changes, 0.0)
    steps = [(FIRST + (k - 0.5) * PERIOD, value * 1e-3) for k, value in enumerate(inputs_mv)]
    slicer_input = np.zeros(time.size)
    for start, value in steps:
        slicer_input[time >= start] = value
    window = (FIRST - 0.25 * PERIOD, FIRST + (len(delays_ps) - 0.75) * PERIOD)
    return time, sample, retime, q, slicer_input, window


# ============================================================================
# even_capture
# ============================================================================

DELAYS = [None, 300.0, 450.0, None, 350.0, 250.0]
INPUTS = [400.0, -300.0, 20.0, -250.0, 180.0, -500.0]


def test_margin_is_retime_less_q_less_setup():
    time, sample, retime, q, slicer_input, window = burst(DELAYS, INPUTS)
    result = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 80.0)
    assert result.margin_ps == pytest.approx(625 - 450 - 80, abs=1.0)
    assert result.clock_to_q_ps == pytest.approx(450, abs=1.0)
    assert result.worst_input_mv == pytest.approx(20.0, abs=1e-6)
    assert result.least_input_mv == pytest.approx(20.0, abs=1e-6)
    assert result.samples == 6
    assert result.transitions == 4


def test_setup_moves_the_margin_one_for_one():
    time, sample, retime, q, slicer_input, window = burst(DELAYS, INPUTS)
    low = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 40.0)
    high = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 120.0)
    assert low.margin_ps - high.margin_ps == pytest.approx(80.0, abs=0.5)


def test_late_q_gives_a_negative_margin():
    time, sample, retime, q, slicer_input, window = burst([None, 300.0, 700.0, 200.0],
                                                          [300, -300, 300, -300])
    result = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 80.0)
    assert result.margin_ps == pytest.approx(625 - 700 - 80, abs=1.0)


@pytest.mark.parametrize("delays", [[500.0, 200.0, 250.0, 300.0], [200.0, 250.0, 300.0, 500.0]])
def test_worst_in_either_order(delays):
    time, sample, retime, q, slicer_input, window = burst(delays, [100, -100, 100, -100])
    result = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 80.0)
    assert result.margin_ps == pytest.approx(625 - 500 - 80, abs=1.0)


@pytest.mark.parametrize("inputs, least", [([-15, 300, -40, 200], 15), ([300, -40, 200, -15], 15)])
def test_least_input_in_either_order(inputs, least):
    time, sample, retime, q, slicer_input, window = burst([300.0] * 4, inputs)
    result = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 80.0)
    assert result.least_input_mv == pytest.approx(least, abs=1e-6)


def test_threshold_is_taken_from_the_input():
    time, sample, retime, q, slicer_input, window = burst(DELAYS, INPUTS)
    result = capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 80.0,
                                  threshold_mv=30.0)
    assert result.worst_input_mv == pytest.approx(-10.0, abs=1e-6)
    assert result.least_input_mv == pytest.approx(10.0, abs=1e-6)


def test_retiming_edge_is_the_rising_one():
    # the inverted clock rises with the next sample, so no retiming edge lies between
    time, sample, retime, q, slicer_input, window = burst(DELAYS, INPUTS)
    inverted = VDD - retime
    with pytest.raises(ValueError):
        capture.even_capture(time, sample, inverted, q, slicer_input, VDD, window, 80.0)


def test_quiet_output_fails():
    time, sample, retime, q, slicer_input, window = burst([None] * 4, [100] * 4)
    with pytest.raises(ValueError, match="never changed"):
        capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, 80.0)


def test_missing_retiming_clock_fails():
    time, sample, retime, q, slicer_input, window = burst(DELAYS, INPUTS)
    with pytest.raises(ValueError, match="retiming edge"):
        capture.even_capture(time, sample, np.zeros(time.size), q, slicer_input, VDD, window, 80.0)


@pytest.mark.parametrize("change", ["short", "nan", "window", "setup"])
def test_garbled_input_fails(change):
    time, sample, retime, q, slicer_input, window = burst(DELAYS, INPUTS)
    setup = 80.0
    if change == "short":
        q = q[:-10]
    elif change == "nan":
        slicer_input = slicer_input.copy()
        slicer_input[500] = math.nan
    elif change == "window":
        window = (time[-1] + 1e-9, time[-1] + 2e-9)
    else:
        setup = "eighty"
    with pytest.raises(ValueError):
        capture.even_capture(time, sample, retime, q, slicer_input, VDD, window, setup)


# ============================================================================
# Flip-flop setup
# ============================================================================

def test_setup_is_shortest_within_push_out():
    setups = [300, 150, 100, 80, 60, 40]
    rise = [100, 100, 102, 108, 115, 200]
    fall = [110, 110, 111, 118, 125, 300]
    assert capture.setup_time(setups, rise, fall) == 80


def test_setup_in_either_order():
    setups = [40, 60, 80, 100, 150, 300]
    rise = [200, 115, 108, 102, 100, 100]
    fall = [300, 125, 118, 111, 110, 110]
    assert capture.setup_time(setups, rise, fall) == 80


def test_either_sense_ends_the_walk():
    setups = [300, 100, 80, 60]
    assert capture.setup_time(setups, [100, 101, 101, 101], [100, 101, 130, 101]) == 100
    assert capture.setup_time(setups, [100, 101, 130, 101], [100, 101, 101, 101]) == 100


def test_missed_capture_ends_the_walk():
    setups = [300, 100, 80, 60]
    assert capture.setup_time(setups, [100, 101, math.nan, 101], [100, 101, 101, 101]) == 100


def test_missing_reference_fails():
    with pytest.raises(ValueError, match="longest setup"):
        capture.setup_time([300, 100], [math.nan, 100], [100, 100])


@pytest.mark.parametrize("setups, rise, fall", [([300, 100], [100], [100, 100]),
                                               ([300], [100], [100]),
                                               ([300, 300], [100, 100], [100, 100]),
                                               ([300, 100], [100, math.inf], [100, 100])])
def test_garbled_setup_input_fails(setups, rise, fall):
    with pytest.raises(ValueError):
        capture.setup_time(setups, rise, fall)


def flop_wave(rise_delay_ps, fall_delay_ps):
    time = np.arange(0.0, 5.5e-9, STEP)
    edges = (0.52e-9, 2.52e-9, 4.52e-9)
    ck = ramp_wave(time, [change for edge in edges for change in ((edge, VDD), (edge + 1e-9, 0.0))],
                   0.0)
    changes = []
    if rise_delay_ps is not None:
        changes.append((2.52e-9 + rise_delay_ps * 1e-12, VDD))
        if fall_delay_ps is not None:
            changes.append((4.52e-9 + fall_delay_ps * 1e-12, 0.0))
    return time, ck, ramp_wave(time, changes, 0.0)


def test_clock_to_q_of_both_senses():
    time, ck, q = flop_wave(100.0, 130.0)
    delays = capture.flop_clock_to_q(time, ck, q, VDD, (2.52e-9, 4.52e-9), 1.5e-9)
    assert delays == pytest.approx([100.0, 130.0], abs=0.5)


def test_clock_to_q_missed_capture_is_nan():
    time, ck, q = flop_wave(None, None)
    delays = capture.flop_clock_to_q(time, ck, q, VDD, (2.52e-9, 4.52e-9), 1.5e-9)
    assert np.all(np.isnan(delays))


def test_clock_to_q_needs_its_clock_edge():
    time, ck, q = flop_wave(100.0, 130.0)
    with pytest.raises(ValueError, match="clock rises"):
        capture.flop_clock_to_q(time, ck, q, VDD, (3.4e-9,), 1.5e-9)


# ============================================================================
# Input of the short deck at a crossed corner
# ============================================================================

def short_bench():
    from benches import even_capture
    return even_capture


@pytest.mark.parametrize("corner, process, source", [("slow_cold", "ss", "slow"),
                                                     ("sf", "sf", "typical"),
                                                     ("typical_wcs", "tt", "typical"),
                                                     ("slow", "ss", "slow")])
def test_nearest_locked_corner(corner, process, source):
    bench = short_bench()
    table = bench.inputs(["slow=120", "typical=180"])
    assert bench.nearest(table, corner, process) == (source, table[source])


@pytest.mark.parametrize("arguments", [["slow=120", "typical=180"], ["typical=180", "slow=120"]])
def test_fast_without_its_figure_takes_the_smallest(arguments):
    bench = short_bench()
    assert bench.nearest(bench.inputs(arguments), "fast_hot_low", "ff") == ("slow", 120.0)
    with_fast = bench.inputs(arguments + ["fast=300"])
    assert bench.nearest(with_fast, "fast_hot_low", "ff") == ("fast", 300.0)


@pytest.mark.parametrize("arguments", [["slow=120"], ["slow=120", "typical=abc"],
                                       ["slow=-5", "typical=180"], ["slow120", "typical=180"]])
def test_short_bench_refuses_bad_inputs(arguments):
    bench = short_bench()
    with pytest.raises(bench.CornerError):
        bench.inputs(arguments)
