# ----------------------------------------------------------------------------
# test_strobe.py : known-answer tests of the strobe delay-line figures
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spicebench import strobe

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
STEP = 1e-12
EDGE = 40e-12


def linear_line(start=1000.0, step=20.0):
    return start + step * np.arange(strobe.CODES)


def pulses(rises, falls, t_stop, vdd=1.2, step=STEP):
    """0 to vdd pulses with linear edges centred on the given crossing times."""
    time = np.arange(0.0, t_stop, step)
    v = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / EDGE + 0.5, 0.0, 1.0)
        v += vdd * (up - down)
    return time, v


# ============================================================================
# Figures from 64 delays
# ============================================================================

def test_linear_line():
    figures = strobe.line_figures(linear_line())
    assert figures.reversals == 0
    assert figures.max_step_ps == pytest.approx(20.0)
    assert figures.min_step_ps == pytest.approx(20.0)
    assert figures.range_ps == pytest.approx(63 * 20.0)
    assert figures.delay0_ps == pytest.approx(1000.0)


@pytest.mark.parametrize("first, last", [(45.0, 30.0), (30.0, 45.0)])
def test_largest_step_at_either_end(first, last):
    delays = linear_line()
    delays[1:] += first - 20.0
    delays[63] += last - 20.0
    figures = strobe.line_figures(delays)
    assert figures.max_step_ps == pytest.approx(45.0)
    assert figures.min_step_ps == pytest.approx(20.0)
    assert figures.range_ps == pytest.approx(61 * 20.0 + first + last)


@pytest.mark.parametrize("first, last", [(5.0, 12.0), (12.0, 5.0)])
def test_smallest_step_at_either_end(first, last):
    delays = linear_line()
    delays[1:] += first - 20.0
    delays[63] += last - 20.0
    assert strobe.line_figures(delays).min_step_ps == pytest.approx(5.0)


@pytest.mark.parametrize("code", [1, 63])
def test_reversal_at_first_and_last_code(code):
    delays = linear_line()
    delays[code] = delays[code - 1] - 3.0
    figures = strobe.line_figures(delays)
    assert figures.reversals == 1
    assert figures.min_step_ps == pytest.approx(-3.0)


@pytest.mark.parametrize("code", [1, 63])
def test_equal_delay_is_a_reversal(code):
    delays = linear_line()
    delays[code] = delays[code - 1]
    assert strobe.line_figures(delays).reversals == 1


def test_falling_line_has_negative_range():
    figures = strobe.line_figures(linear_line()[::-1])
    assert figures.reversals == 63
    assert figures.range_ps == pytest.approx(-63 * 20.0)


@pytest.mark.parametrize("delays", [
    linear_line()[:63],
    np.append(linear_line(), 3000.0),
    np.where(np.arange(64) == 10, np.nan, linear_line()),
    np.where(np.arange(64) == 0, -5.0, linear_line()),
    linear_line().reshape(8, 8),
    ["fast"] * 64,
    "1000",
    None,
])
def test_bad_delays_fail(delays):
    with pytest.raises(ValueError):
        strobe.line_figures(delays)


# ============================================================================
# Edges in windows
# ============================================================================

def test_window_edges_counts():
    time, v = pulses([1e-9, 2e-9, 5e-9], [1.5e-9, 2.5e-9, 5.5e-9], 8e-9)
    rises = strobe.window_edges(time, v, 0.6, "rise", [(0.5e-9, 3e-9)], 2)
    assert np.allclose(rises, [[1e-9, 2e-9]], atol=1e-15)
    falls = strobe.window_edges(time, v, 0.6, "fall", [(1.2e-9, 1.8e-9), (4e-9, 7e-9)], 1)
    assert np.allclose(falls, [[1.5e-9], [5.5e-9]], atol=1e-15)
    with pytest.raises(ValueError, match="holds 2 rise crossings, expected 1"):
        strobe.window_edges(time, v, 0.6, "rise", [(0.5e-9, 3e-9)], 1)
    with pytest.raises(ValueError, match="holds 0"):
        strobe.window_edges(time, v, 0.6, "rise", [(3e-9, 4e-9)], 1)


@pytest.mark.parametrize("windows", [
    [(3e-9, 1e-9)],
    [(0.5e-9, 3e-9), (2e-9, 7e-9)],
    [(0.5e-9, 9e-9)],
    [],
    [(1e-9,)],
])
def test_bad_windows_fail(windows):
    time, v = pulses([1e-9, 5e-9], [1.5e-9, 5.5e-9], 8e-9)
    with pytest.raises(ValueError):
        strobe.window_edges(time, v, 0.6, "rise", windows, 1)


# ============================================================================
# Delays of chosen edges
# ============================================================================

def two_code_waves(delays, t_stop=12e-9):
    """Two windows of two strobe cycles each; the line delays window k by delays[k].

    Falls come out 40 ps later than rises, so a fall taken for a rise shows.
    """
    starts = (0.0, 6e-9)
    rises = [s + 0.2e-9 + n * 2 * UI for s in starts for n in range(2)]
    falls = [r + UI for r in rises]
    time, v_in = pulses(rises, falls, t_stop)
    late = [d for d in delays for _ in range(2)]
    _, v_out = pulses([r + d for r, d in zip(rises, late)], [f + d + 40e-12 for f, d in zip(falls, late)],
                      t_stop)
    return time, v_in, v_out, [(0.0, 6e-9), (6e-9, time[-1])]


@pytest.mark.parametrize("delays", [(1.5e-9, 3.5e-9), (3.5e-9, 1.5e-9)])
def test_edge_delays_known_answer(delays):
    time, v_in, v_out, windows = two_code_waves(delays)
    found = strobe.edge_delays_ps(time, v_in, v_out, 0.6, 0.6, windows, 2, 1)
    assert np.allclose(found, np.array(delays) * 1e12, atol=0.01)


def test_swapped_edges_fail():
    time, v_in, v_out, windows = two_code_waves((1.5e-9, 3.5e-9))
    with pytest.raises(ValueError, match="before its input"):
        strobe.edge_delays_ps(time, v_out, v_in, 0.6, 0.6, windows, 2, 1)


def test_edge_leaving_late_fails():
    # the second rise of window 0 leaves after the window closes
    time, v_in, v_out, windows = two_code_waves((5.0e-9, 1.5e-9))
    with pytest.raises(ValueError, match="expected 2"):
        strobe.edge_delays_ps(time, v_in, v_out, 0.6, 0.6, windows, 2, 1)


@pytest.mark.parametrize("edge", [2, -1, 1.0, True])
def test_bad_edge_index_fails(edge):
    time, v_in, v_out, windows = two_code_waves((1.5e-9, 3.5e-9))
    with pytest.raises(ValueError):
        strobe.edge_delays_ps(time, v_in, v_out, 0.6, 0.6, windows, 2, edge)


def test_garbled_wave_fails():
    time, v_in, v_out, windows = two_code_waves((1.5e-9, 3.5e-9))
    v_out[100] = np.nan
    with pytest.raises(ValueError):
        strobe.edge_delays_ps(time, v_in, v_out, 0.6, 0.6, windows, 2, 1)
    with pytest.raises(ValueError):
        strobe.edge_delays_ps(time[:-5], v_in, v_out, 0.6, 0.6, windows, 2, 1)


# ============================================================================
# Duty-cycle error and steady cycles
# ============================================================================

@pytest.mark.parametrize("late, error", [(630e-12, 5.0), (620e-12, -5.0)])
def test_duty_error_sign(late, error):
    assert strobe.duty_error_ps(0.0, UI, 1e-9, 1e-9 + late) == pytest.approx(error, abs=1e-6)


def test_duty_error_uses_input_high_time():
    # an input high for 600 ps reproduced exactly has no error
    assert strobe.duty_error_ps(1e-9, 1.6e-9, 3e-9, 3.6e-9) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("values", [(1e-9, 0.5e-9, 2e-9, 3e-9), (0.0, UI, 2e-9, 1e-9),
                                    (0.0, None, 1e-9, 2e-9), (0.0, UI, np.inf, 2e-9)])
def test_bad_duty_input_fails(values):
    with pytest.raises(ValueError):
        strobe.duty_error_ps(*values)


def test_steady_cycles_known_answer():
    # three cycles; the first comes out 17 ps late, the complement 8 ps after the fall
    rises = [0.2e-9 + n * 2 * UI for n in range(3)]
    falls = [r + UI for r in rises]
    time, v_ref = pulses(rises, falls, 8e-9)
    delay = 2.0e-9
    out_rises = [r + delay + (17e-12 if n == 0 else 0.0) for n, r in enumerate(rises)]
    _, clock = pulses(out_rises, [f + delay for f in falls], 8e-9)
    _, clock_b = pulses([f + delay + 8e-12 for f in falls], [r + delay + 2 * UI for r in rises],
                        8e-9)
    found = strobe.steady_cycles(time, v_ref, clock, clock_b, 0.6, 0.6, [(0.0, 8e-9)], 3)
    assert found["delay"][0] == pytest.approx(2000.0, abs=0.01)
    assert found["first_delay"][0] == pytest.approx(2017.0, abs=0.01)
    assert found["duty"][0] == pytest.approx(8.0, abs=0.01)


# ============================================================================
# Bench inputs
# ============================================================================

CELLS = ["rx_bias", "rx_preamp", "dqs_conv", "dqs_gate", "dqs_dly_stage"]


def bench(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 25\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in CELLS))
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.2", SIGNOFF_VDDQ="1.2")
    drop = changes.pop("drop_cell", None)
    if drop:
        netlist.write_text(netlist.read_text().replace(f".subckt {drop} a b\n", ""))
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "benches.strobe"], env=environment,
                          capture_output=True, text=True, timeout=60, cwd=tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER"),
    ({"SIGNOFF_DIR": "/nonexistent"}, "SIGNOFF_DIR"),
    ({"SIGNOFF_VDD": "volts"}, "SIGNOFF_VDD"),
    ({"drop_cell": "dqs_dly_stage"}, "no subcircuit for dqs_dly_stage"),
])
def test_bad_bench_input_fails(tmp_path, changes, message):
    done = bench(tmp_path, **changes)
    assert done.returncode != 0
    assert message in done.stderr


def test_failed_simulation_fails(tmp_path):
    # empty stand-in subcircuits cannot carry the path deck, so ngspice must fail the bench
    done = bench(tmp_path)
    assert done.returncode != 0
    assert "strobe bench failed" in done.stderr
