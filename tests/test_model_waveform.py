# ----------------------------------------------------------------------------
# test_model_waveform.py : channel, driver and preamp arithmetic of the model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import waveform

DT = 5.0


# ============================================================================
# Step tails
# ============================================================================

def test_tail_follows_a_known_exponential():
    tau = 2000.0
    time = DT * np.arange(4000)
    exact = -700.0 * (1 - np.exp(-time / tau))
    extended = waveform.extended_step(exact[:800], -700.0, DT, 4000)
    assert np.max(abs(extended - exact)) < 1.0
    assert extended[-1] == pytest.approx(exact[-1], abs=0.5)


def test_settled_step_is_held():
    step = np.concatenate((np.linspace(0, 500, 20), np.full(80, 500.0)))
    assert np.all(waveform.extended_step(step, 500.0, DT, 300)[100:] == 500.0)


@pytest.mark.parametrize("step", [[0.0, 1.0], [0.0, np.nan, 1.0, 2.0, 3.0]])
def test_garbled_step_fails(step):
    with pytest.raises(ValueError):
        waveform.extended_step(step, 1.0, DT, 100)


# ============================================================================
# Driver and line
# ============================================================================

def test_control_turns_the_driver_on_for_zero_bits():
    grid = DT * np.arange(int(4 * 625 / DT))
    control = waveform.driver_control([1, 0, 1], 625.0, 80.0, grid)
    assert control[int(600 / DT)] == 0.0
    assert control[int((625 + 40) / DT)] == pytest.approx(0.5)
    assert control[int(1200 / DT)] == 1.0
    assert control[int(1900 / DT)] == 0.0


def test_driver_current_on_a_resistive_line():
    # a line that is a plain 60 ohm to the idle level: i = 1.2 V / (40 + 60 ohm)
    self_ohm = np.full(200, -60.0)
    self_ohm[0] = 0.0
    control = np.ones(2000)
    current = waveform.driver_current(control, 40.0, self_ohm, -60.0, 1.2, DT)
    assert current[-1] == pytest.approx(0.012, rel=1e-3)


def test_line_response_scales_with_current():
    kernel = np.linspace(0.0, -30.0, 50)
    current = np.concatenate((np.zeros(10), np.full(90, 0.01)))
    volts = waveform.line_response(current, kernel, -30.0, DT)
    assert volts[10 + 49] == pytest.approx(-0.3)
    assert volts[5] == pytest.approx(0.0, abs=1e-12)


# ============================================================================
# Preamp
# ============================================================================

def test_preamp_limits_and_keeps_sign():
    curve_in = [-400.0, -100.0, 100.0, 400.0]
    curve_out = [-600.0, -300.0, 300.0, 600.0]
    out = waveform.preamp(np.full(200, 1300.0), 844.0, curve_in, curve_out, 3.0, DT)
    assert out[-1] == pytest.approx(600.0)
    out = waveform.preamp(np.full(200, 1044.0), 844.0, curve_in, curve_out, 3.0, DT)
    assert out[-1] == pytest.approx(400.0)
    out = waveform.preamp(np.full(200, 744.0), 844.0, curve_in, curve_out, 3.0, DT)
    assert out[-1] == pytest.approx(-300.0)


def test_two_poles_give_the_bandwidth():
    bandwidth = 2.0
    pole = bandwidth / math.sqrt(math.sqrt(2) - 1)
    tau = 1e3 / (2 * math.pi * pole)
    step = np.concatenate((np.zeros(10), np.ones(2000)))
    out = waveform.preamp(step, 0.0, [-1.0, 1.0], [-1.0, 1.0], bandwidth, 0.1)
    time = 0.1 * np.arange(step.size - 10)
    exact = 1 - np.exp(-time / tau) * (1 + time / tau)
    assert np.max(abs(out[10:] - exact)) < 0.01


def test_crossing_direction():
    time = np.arange(5.0)
    signal = np.array([1.0, -1.0, -1.0, 1.0, 1.0])
    assert waveform.crossing(time, signal, 0.0, "fall") == pytest.approx(0.5)
    assert waveform.crossing(time, signal, 0.0, "rise") == pytest.approx(2.5)
    assert waveform.crossing(time, np.ones(5), 0.0) is None
