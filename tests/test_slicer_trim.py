# ----------------------------------------------------------------------------
# test_slicer_trim.py : known-answer tests of the slicer threshold and trim step
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spicebench import slicer, trim

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 1.25e-9
FIRST_EDGE = 0.5e-9
EDGE = 50e-12
STEP = 5e-12
SPAN = 0.05
CLOCKS = 40


def triangle_run(up_mv, down_mv, delay_ps=300.0, span=SPAN, clocks=CLOCKS):
    """Clock, triangle input and a q that flips at up_mv rising and down_mv falling."""
    t_stop = 2 * clocks * PERIOD
    time = np.arange(0.0, t_stop + STEP / 2, STEP)
    vin = np.interp(time, [0.0, t_stop / 2, t_stop], [-span, span, -span])

    edges = FIRST_EDGE + PERIOD * np.arange(2 * clocks)
    edges = edges[edges < t_stop - PERIOD]
    clk = np.zeros_like(time)
    for edge in edges:
        clk += VDD * (np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
                      - np.clip((time - edge - PERIOD / 2) / EDGE + 0.5, 0.0, 1.0))

    q = np.zeros_like(time)
    state = False
    for edge in edges:
        level = np.interp(edge, time, vin)
        decision = level > up_mv * 1e-3 if not state else level > down_mv * 1e-3
        if decision != state:
            share = np.clip((time - edge - delay_ps * 1e-12) / EDGE + 0.5, 0.0, 1.0)
            q = q + (VDD if decision else -VDD) * share
            state = decision
    return time, clk, vin, q


# ============================================================================
# Threshold from the triangle
# ============================================================================

def test_threshold_and_hysteresis():
    result = slicer.triangle_threshold(*triangle_run(10.3, 6.3), VDD)
    step_mv = 2 * SPAN * 1e3 / CLOCKS
    assert result.threshold_mv == pytest.approx(8.3, abs=step_mv / 2)
    assert result.hysteresis_mv == pytest.approx(4.0, abs=step_mv)
    assert result.up_mv > result.down_mv


def test_negative_threshold():
    result = slicer.triangle_threshold(*triangle_run(-17.9, -20.1), VDD)
    assert result.threshold_mv == pytest.approx(-19.0, abs=1.3)


def test_long_clock_to_q_does_not_move_the_threshold():
    short = slicer.triangle_threshold(*triangle_run(12.0, 12.0, delay_ps=100.0), VDD)
    long = slicer.triangle_threshold(*triangle_run(12.0, 12.0, delay_ps=1000.0), VDD)
    assert long.threshold_mv == pytest.approx(short.threshold_mv, abs=1e-6)
    assert long.threshold_mv == pytest.approx(12.0, abs=1.3)


def test_threshold_outside_the_triangle_fails():
    with pytest.raises(ValueError, match="outside the triangle"):
        slicer.triangle_threshold(*triangle_run(70.0, 70.0), VDD)


def test_second_flip_on_a_leg_fails():
    time, clk, vin, q = triangle_run(0.0, 0.0)
    glitch = (time > 10e-9) & (time < 11.2e-9)
    q = np.where(glitch, VDD - q, q)
    with pytest.raises(ValueError, match="flipped"):
        slicer.triangle_threshold(time, clk, vin, q, VDD)


def test_garbled_waves_fail():
    time, clk, vin, q = triangle_run(0.0, 0.0)
    with pytest.raises(ValueError):
        slicer.triangle_threshold(time, clk, vin[:-1], q, VDD)
    vin = vin.copy()
    vin[100] = np.nan
    with pytest.raises(ValueError):
        slicer.triangle_threshold(time, clk, vin, q, VDD)
    with pytest.raises(ValueError):
        slicer.triangle_threshold(time, np.zeros_like(time), vin, q, VDD)


# ============================================================================
# Trim step
# ============================================================================

def test_trim_step_known_answer():
    assert slicer.trim_step_mv({-15: -50.0, 0: 1.0, 15: 70.0}) == pytest.approx(4.0)


def test_trim_step_codes_in_either_order():
    assert slicer.trim_step_mv({15: 70.0, 0: 1.0, -15: -50.0}) == pytest.approx(4.0)
    assert slicer.trim_step_mv({0: 1.0, 15: 70.0}) == pytest.approx(69.0 / 15)


def test_trim_step_sign():
    assert slicer.trim_step_mv({-15: 70.0, 15: -50.0}) == pytest.approx(-4.0)


@pytest.mark.parametrize("thresholds", [
    {},
    {0: 1.0},
    {-15: -50.0, 15.0: 70.0},
    {-15: -50.0, True: 70.0},
    {-15: float("nan"), 15: 70.0},
    {-15: "low", 15: 70.0},
    [(-15, -50.0), (15, 70.0)],
])
def test_trim_step_bad_input_fails(thresholds):
    with pytest.raises(ValueError):
        slicer.trim_step_mv(thresholds)


# ============================================================================
# Trim pins against the training's mapping
# ============================================================================

@pytest.mark.parametrize("code", [-15, -8, -1, 0, 1, 15])
def test_trim_pins_match(code):
    slicer.check_trim_pins(code, np.asarray(trim.trim_pins(code)) * VDD, VDD)


def test_trim_pins_wrong_sign_bit_fails():
    levels = np.asarray(trim.trim_pins(15)) * VDD
    levels[0] = 0.0
    with pytest.raises(ValueError, match="code 15"):
        slicer.check_trim_pins(15, levels, VDD)


def test_trim_pins_missing_fails():
    with pytest.raises(ValueError):
        slicer.check_trim_pins(0, [VDD, 0.0, 0.0, 0.0], VDD)


# ============================================================================
# Post script on written waveform files
# ============================================================================

def write_run(folder, code, up_mv, down_mv):
    time, clk, vin, q = triangle_run(up_mv, down_mv, span=0.12, clocks=30)
    pins = np.asarray(trim.trim_pins(code)) * VDD
    names = ["time", "v(clk)", "vin", "v(q)", "v(vdd)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    rows = [" ".join(names)]
    for index in range(time.size):
        values = [time[index], clk[index], vin[index], q[index], VDD, *pins]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    (folder / f"slicer_trim_code{code}.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.slicer_trim_post"],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_post_script_figures(tmp_path):
    write_run(tmp_path, -15, -58.0, -62.0)
    write_run(tmp_path, 0, 2.0, -2.0)
    write_run(tmp_path, 15, 62.0, 58.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["threshold_m15_mv"] == pytest.approx(-60.0, abs=4.0)
    assert found["threshold_p15_mv"] == pytest.approx(60.0, abs=4.0)
    assert found["trim_step_mv"] == pytest.approx(4.0, abs=0.3)


def test_post_script_backwards_trim(tmp_path):
    write_run(tmp_path, -15, 62.0, 58.0)
    write_run(tmp_path, 0, 2.0, -2.0)
    write_run(tmp_path, 15, -58.0, -62.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["trim_step_mv"] == pytest.approx(-4.0, abs=0.3)


def test_post_script_missing_run_fails(tmp_path):
    write_run(tmp_path, -15, -58.0, -62.0)
    write_run(tmp_path, 15, 62.0, 58.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "trim_step_mv" not in result.stdout


def test_post_script_garbled_run_fails(tmp_path):
    write_run(tmp_path, -15, -58.0, -62.0)
    write_run(tmp_path, 0, 2.0, -2.0)
    write_run(tmp_path, 15, 62.0, 58.0)
    path = tmp_path / "slicer_trim_code0.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "trim_step_mv" not in result.stdout


def test_post_script_wrong_trim_bits_fail(tmp_path):
    write_run(tmp_path, -15, -58.0, -62.0)
    write_run(tmp_path, 0, 2.0, -2.0)
    write_run(tmp_path, 15, 62.0, 58.0)
    (tmp_path / "slicer_trim_code15.txt").rename(tmp_path / "swap")
    (tmp_path / "slicer_trim_code-15.txt").rename(tmp_path / "slicer_trim_code15.txt")
    (tmp_path / "swap").rename(tmp_path / "slicer_trim_code-15.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "do not give code" in result.stderr
