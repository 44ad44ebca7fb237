# ----------------------------------------------------------------------------
# test_model_figures.py : drift, margin and comparison figures of the model
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import compare, figures

ROOT = Path(__file__).resolve().parent.parent


def lane_with_drift(even_here, even_there, odd_here, odd_there):
    strobe = {"measured_even_ps": {"0": even_here[0], "63": even_here[1]},
              "measured_odd_ps": {"0": odd_here[0], "63": odd_here[1]},
              "drift": {"temp": 125.0,
                        "even_ps": {"0": even_there[0], "63": even_there[1]},
                        "odd_ps": {"0": odd_there[0], "63": odd_there[1]}}}
    return SimpleNamespace(parameters={"strobe": strobe})


def test_drift_interpolates_between_its_codes():
    lane = lane_with_drift((1000, 2000), (1100, 2300), (1000, 2000), (1100, 2300))
    assert figures.drift_ps(lane, 0) == pytest.approx(100.0)
    assert figures.drift_ps(lane, 63) == pytest.approx(300.0)
    assert figures.drift_ps(lane, 21) == pytest.approx(100.0 + 200.0 / 3)


@pytest.mark.parametrize("even, odd, worst", [((1100, 2300), (1050, 2150), 300.0),
                                              ((1050, 2150), (1100, 2300), 300.0),
                                              ((900, 1700), (950, 1850), -300.0)])
def test_drift_takes_the_larger_parity_in_either_order(even, odd, worst):
    lane = lane_with_drift((1000, 2000), even, (1000, 2000), odd)
    assert figures.drift_ps(lane, 63) == pytest.approx(worst)


@pytest.mark.parametrize("early, late, drift, left", [(200.0, 120.0, 100.0, 20.0),
                                                      (120.0, 200.0, 100.0, 100.0),
                                                      (200.0, 120.0, -100.0, 100.0),
                                                      (120.0, 200.0, -100.0, 20.0)])
def test_margin_left_on_the_side_the_drift_moves_to(early, late, drift, left):
    assert figures.margin_after_drift_ps(early, late, drift) == pytest.approx(left)


def test_recentre_interval():
    # 100 ps over 100 C at 1 C/ms is 1 ps/ms, so 50 ps of margin lasts 50 ms
    assert figures.recentre_interval_us(80.0, 50.0, 100.0, 100.0) == pytest.approx(50000.0)


@pytest.mark.parametrize("model, transistor, error", [(880.0, 800.0, 10.0), (720.0, 800.0, 10.0)])
def test_error_pct_in_both_directions(model, transistor, error):
    assert compare.error_pct(model, transistor) == pytest.approx(error)


def test_error_pct_of_zero_fails():
    with pytest.raises(ValueError):
        compare.error_pct(1.0, 0.0)


def test_model_bench_refuses_a_bad_corner(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="hot", SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "benches.model_bench"], env=environment,
                          capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode != 0
    assert "unknown corner" in done.stderr


def test_model_eye_on_the_lane_pattern():
    values = json.loads((ROOT / "model/parameters/typical.json").read_text())
    bits, neighbours = figures.burst_patterns()
    codes = {"vref": [32] * 8, "odt": values["zq"]["odt_code"]}
    height, width = compare.model_eye(values, bits, neighbours, codes)
    assert (height, width) == compare.model_eye(values, bits, neighbours, codes)

    # the preamp limits near +-600 mV, so the eye is well open but under 1.2 V
    assert 600.0 < height < 1200.0
    assert 0.6 < width < 0.9

    # a pattern without zeros has no eye
    with pytest.raises(ValueError):
        compare.model_eye(values, np.ones(144, dtype=np.uint8), neighbours, codes)


def test_comparison_names_the_lane_figures():
    values = json.loads((ROOT / "model/parameters/typical.json").read_text())
    bits, neighbours = figures.burst_patterns()
    codes = {"vref": 32, "odt": values["zq"]["odt_code"]}
    height, width = compare.model_eye(values, bits, neighbours, codes)
    result = compare.comparison(values, bits, neighbours, codes, 1.25 * height, 0.8 * width)
    assert result["model_height_error_pct"] == pytest.approx(20.0)
    assert result["model_width_error_pct"] == pytest.approx(25.0)
    assert result["model_eye_height_mv"] == height


# ============================================================================
# Byte between bursts, from the logic's training run
# ============================================================================

@pytest.mark.parametrize("seen, byte", [([255], 255), ([0], 0), ([0x5A], 0x5A)])
def test_idle_byte_of_one_value(seen, byte):
    from model.bench import idle_byte
    assert idle_byte({"write_idle": seen}) == byte


@pytest.mark.parametrize("trained", [{}, {"write_idle": []}, {"write_idle": [0, 255]},
                                     {"write_idle": [255, 0]}, {"write_idle": [256]},
                                     {"write_idle": ["ff"]}, {"write_idle": 255}])
def test_idle_byte_refuses_none_several_or_garbled(trained):
    from model.bench import idle_byte
    from model.decks import BenchError
    with pytest.raises(BenchError):
        idle_byte(trained)
