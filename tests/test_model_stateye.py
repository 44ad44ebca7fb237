# ----------------------------------------------------------------------------
# test_model_stateye.py : statistical eye and BER arithmetic
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import stateye

UI = 625.0
DT = 5.0


def test_cursor_pdf_of_two_cursors():
    grid = np.arange(-50.0, 51.0, 1.0)
    pdf = stateye.cursor_pdf([10.0, 20.0], grid)
    for value in (0.0, 10.0, 20.0, 30.0):
        assert pdf[np.argmin(abs(grid - value))] == pytest.approx(0.25)
    assert pdf.sum() == pytest.approx(1.0)


def test_negative_cursor_lands_below_zero():
    grid = np.arange(-50.0, 51.0, 1.0)
    pdf = stateye.cursor_pdf([-12.0], grid)
    assert pdf[np.argmin(abs(grid + 12.0))] == pytest.approx(0.5)
    assert pdf[np.argmin(abs(grid - 12.0))] == 0.0


def test_pulse_is_a_fall_then_a_rise():
    fall = -np.minimum(np.arange(300), 100).astype(float)
    pulse = stateye.pulse_response(fall, -fall, 125)
    assert pulse[124] == -100.0
    assert pulse[299] == 0.0


def clean_pulse():
    """A pad pulse that falls 400 mV within one UI and is back one UI later, no ISI."""
    samples = int(8 * UI / DT)
    time = DT * np.arange(samples)
    fall = -400.0 * np.clip((time - 100.0) / 50.0, 0, 1)
    return stateye.pulse_response(fall, -fall, int(UI / DT))


def test_known_pulse_gives_a_known_eye():
    pulse = clean_pulse()
    phases = np.arange(-0.5, 1.5, 1.0 / 32)
    samples = stateye.slicer_samples(pulse, [], 1200.0, 1000.0, lambda pad: pad - 1000.0, DT, UI,
                                     125.0, phases)
    eye = stateye.statistical_eye(samples, phases, UI, noise_mv=0.5, jitter_ps=0.0)

    # ones at +200 mV, zeros at -200 mV: 400 mV less about 7 sigma each side at 1e-12
    assert 385.0 < eye.height_mv < 400.0
    assert 0.8 < eye.width_ui <= 1.0
    assert eye.ber_centre < 1e-30


def test_crosstalk_closes_the_eye():
    pulse = clean_pulse()
    aggressor = 0.25 * pulse
    phases = np.arange(-0.5, 1.5, 1.0 / 32)
    samples = stateye.slicer_samples(pulse, [aggressor], 1200.0, 1000.0, lambda pad: pad - 1000.0,
                                     DT, UI, 125.0, phases)
    eye = stateye.statistical_eye(samples, phases, UI, noise_mv=0.5, jitter_ps=0.0)
    assert 280.0 < eye.height_mv < 300.0


def test_jitter_weights():
    weights = stateye.jitter_weights(5.0, 10.0)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[weights.size // 2] == weights.max()
    assert list(stateye.jitter_weights(0.0, 10.0)) == [1.0]


@pytest.mark.parametrize("ones, zeros", [((300.0, 100.0), (-100.0, -300.0)),
                                         ((100.0, 300.0), (-300.0, -100.0))])
def test_error_rate_takes_the_worse_level_in_either_order(ones, zeros):
    samples = ((np.array(ones), np.array([0.5, 0.5])), (np.array(zeros), np.array([0.5, 0.5])))
    # the 100 mV levels are 10 sigma from the threshold and set the rate
    rate = stateye.error_rate(samples, 0.0, 10.0)
    assert rate == pytest.approx(0.5 * 7.62e-24, rel=0.01)
