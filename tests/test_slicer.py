# ----------------------------------------------------------------------------
# test_slicer.py : known-answer tests of the slicer clock-to-output figure
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spicebench import slicer

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 1.25e-9
FIRST_EDGE = 1.0e-9
EDGES = 8
STEP = 1e-12
EDGE = 50e-12
T_STOP = FIRST_EDGE + EDGES * PERIOD


def ramp_steps(instants, levels, start, time):
    """Steps from start to each level at each instant, with linear edges of EDGE."""
    v = np.full_like(time, start)
    for instant, level in zip(instants, levels):
        share = np.clip((time - instant) / EDGE + 0.5, 0.0, 1.0)
        v = v + share * (level - np.interp(instant, time, v))
    return v


def waves(rise_ps=300.0, fall_ps=400.0, amplitude=0.005, first_sign=-1, delays_ps=None):
    """Clock, alternating input and a q that follows each decision after its delay.

    delays_ps, where given, holds each evaluation's own delay in place of the
    rise and fall delays.
    """
    time = np.arange(0.0, T_STOP, STEP)
    edges = FIRST_EDGE + PERIOD * np.arange(EDGES)
    clk = np.zeros_like(time)
    for edge in edges:
        high = np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0) - np.clip((time - edge - PERIOD / 2) / EDGE + 0.5, 0.0, 1.0)
        clk += VDD * high
    signs = first_sign * (-1.0) ** np.arange(EDGES)
    changes = edges - PERIOD / 2
    vin = ramp_steps(changes, amplitude * signs, amplitude * -signs[0], time)
    if delays_ps is None:
        delays_ps = [rise_ps if sign > 0 else fall_ps for sign in signs]
    outputs = edges + np.asarray(delays_ps) * 1e-12
    q = ramp_steps(outputs, np.where(signs > 0, VDD, 0.0), VDD if signs[0] < 0 else 0.0, time)
    return time, clk, vin, q


# ============================================================================
# Known answers
# ============================================================================

def test_rise_and_fall_delays():
    result = slicer.clock_to_output(*waves(300.0, 400.0), VDD)
    assert len(result.rise_ps) + len(result.fall_ps) == EDGES - 2
    assert np.allclose(result.rise_ps, 300.0, atol=1.0)
    assert np.allclose(result.fall_ps, 400.0, atol=1.0)
    assert result.worst_ps == pytest.approx(400.0, abs=1.0)


def test_worst_in_both_orders():
    result = slicer.clock_to_output(*waves(450.0, 250.0), VDD)
    assert max(result.rise_ps) == pytest.approx(450.0, abs=1.0)
    assert max(result.fall_ps) == pytest.approx(250.0, abs=1.0)
    assert result.worst_ps == pytest.approx(450.0, abs=1.0)


def test_first_decision_either_sign():
    result = slicer.clock_to_output(*waves(300.0, 400.0, first_sign=1), VDD)
    assert result.worst_ps == pytest.approx(400.0, abs=1.0)


@pytest.mark.parametrize("late", [2, 5])
def test_slowest_evaluation_is_the_worst(late):
    delays = [300.0] * EDGES
    delays[late] = 520.0
    result = slicer.clock_to_output(*waves(delays_ps=delays), VDD)
    assert result.worst_ps == pytest.approx(520.0, abs=1.0)
    slow = result.rise_ps if late % 2 == 1 else result.fall_ps
    assert sorted(slow)[-1] == pytest.approx(520.0, abs=1.0)
    assert sorted(slow)[0] == pytest.approx(300.0, abs=1.0)


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missed_decision_fails():
    time, clk, vin, q = waves()
    stuck = np.full_like(q, 0.0)
    with pytest.raises(ValueError, match="did not rise"):
        slicer.clock_to_output(time, clk, vin, stuck, VDD)


def test_output_too_slow_fails():
    with pytest.raises(ValueError):
        slicer.clock_to_output(*waves(300.0, 1300.0), VDD)


def test_input_that_does_not_alternate_fails():
    time, clk, _, q = waves()
    with pytest.raises(ValueError, match="already holds"):
        slicer.clock_to_output(time, clk, np.full_like(time, 0.005), q, VDD)


def test_zero_input_fails():
    time, clk, vin, q = waves()
    with pytest.raises(ValueError, match="mV at the clock edge"):
        slicer.clock_to_output(time, clk, np.zeros_like(vin), q, VDD)


def test_garbled_inputs_fail():
    time, clk, vin, q = waves()
    broken = q.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        slicer.clock_to_output(time, clk, vin, broken, VDD)
    with pytest.raises(ValueError):
        slicer.clock_to_output(time, clk, vin[:-5], q, VDD)
    with pytest.raises(ValueError):
        slicer.clock_to_output(time, clk, vin, q, 0.0)
    with pytest.raises(ValueError, match="clock edges"):
        slicer.clock_to_output(time, np.zeros_like(clk), vin, q, VDD)


# ============================================================================
# Post script on a written waveform file
# ============================================================================

def write_waves(folder, rows):
    lines = [" time v(clk) vin v(q) v(vdd)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "slicer_resolve.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.slicer_post"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_post_script_prints_figures(tmp_path):
    time, clk, vin, q = waves(320.0, 410.0)
    stop = np.arange(T_STOP, 11e-9 + STEP / 2, 10 * STEP)
    time = np.concatenate([time, stop[1:]])
    clk = np.concatenate([clk, np.zeros(stop.size - 1)])
    vin = np.concatenate([vin, np.full(stop.size - 1, vin[-1])])
    q = np.concatenate([q, np.full(stop.size - 1, q[-1])])
    write_waves(tmp_path, np.column_stack([time, clk, vin, q, np.full_like(time, VDD)])[::5])
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(figures["clk_to_q_rise_ps"]) == pytest.approx(320.0, abs=3.0)
    assert float(figures["clk_to_q_fall_ps"]) == pytest.approx(410.0, abs=3.0)
    assert float(figures["clk_to_q_ps"]) == pytest.approx(410.0, abs=3.0)


def test_post_script_fails_without_waves(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "no such waveform file" in run.stderr


def test_post_script_fails_on_truncated_run(tmp_path):
    time, clk, vin, q = waves()
    kept = time < 9e-9
    write_waves(tmp_path, np.column_stack([time, clk, vin, q, np.full_like(time, VDD)])[kept][::5])
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "truncated" in run.stderr


# ============================================================================
# The deck on a stand-in slicer
# ============================================================================

@pytest.mark.parametrize("delay_ps", [300, 600])
def test_deck_measures_a_known_clock_to_output(tmp_path, delay_ps):
    from deck_stand_in import run_with_cells

    cells = (ROOT / "tests" / "cases" / "slicer_delayed.sp").read_text()
    done = run_with_cells(tmp_path, ROOT / "benches" / "slicer_resolve.sp",
                          cells.replace("td=300p", f"td={delay_ps}p"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    post = subprocess.run([sys.executable, "-m", "benches.slicer_post"],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    for name in ("clk_to_q_rise_ps", "clk_to_q_fall_ps", "clk_to_q_ps"):
        assert float(figures[name]) == pytest.approx(delay_ps, abs=5), name
