# ----------------------------------------------------------------------------
# test_zq.py : known-answer tests of the ZQ bench arithmetic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from spicebench import zq

VDD = 1.2


def bits(code, width=5):
    """Bridged waveforms of a code, settled at the end, names MSB first."""
    waves = {}
    for bit in range(width):
        level = VDD * ((code >> bit) & 1)
        waves[f"b{bit}"] = np.array([VDD - level, level, level])
    return waves, [f"b{bit}" for bit in range(width - 1, -1, -1)]


# ============================================================================
# levels and codes
# ============================================================================

def test_level_reads_last_sample():
    assert zq.level_at_end([0.0, 0.0, 1.19], VDD) == 1
    assert zq.level_at_end([1.2, 1.2, 0.02], VDD) == 0


@pytest.mark.parametrize("last", [0.6, 0.3, 0.9, 1.4, -0.2])
def test_level_between_rails_fails(last):
    with pytest.raises(zq.ZqError):
        zq.level_at_end([0.0, last], VDD)


@pytest.mark.parametrize("samples", [[], [0.0, math.nan], [0.0, math.inf]])
def test_level_garbled_fails(samples):
    with pytest.raises(zq.ZqError):
        zq.level_at_end(samples, VDD)


def test_code_msb_first():
    waves, names = bits(22)                                 # 10110
    assert zq.code_at_end(waves, names, VDD) == 22
    assert zq.code_at_end(waves, list(reversed(names)), VDD) == 13


@pytest.mark.parametrize("code", [0, 1, 15, 16, 31])
def test_code_round_trip(code):
    waves, names = bits(code)
    assert zq.code_at_end(waves, names, VDD) == code


def test_code_missing_bit_fails():
    waves, names = bits(7)
    del waves["b2"]
    with pytest.raises(zq.ZqError):
        zq.code_at_end(waves, names, VDD)


def test_code_undefined_bit_fails():
    waves, names = bits(7)
    waves["b4"][-1] = VDD / 2
    with pytest.raises(zq.ZqError):
        zq.code_at_end(waves, names, VDD)


# ============================================================================
# resistance
# ============================================================================

def test_resistance_known_answer():
    assert zq.resistance_ohm(0.6, 0.015) == pytest.approx(40.0)
    assert zq.resistance_ohm(0.36, 0.006) == pytest.approx(60.0)


@pytest.mark.parametrize("volts, amps", [(0.6, -0.015), (-0.6, 0.015), (0.6, 0.0),
                                          (0.0, 0.01), (0.6, math.nan), ("x", 0.01),
                                          (None, 0.01), (True, 0.01)])
def test_resistance_bad_input_fails(volts, amps):
    with pytest.raises(zq.ZqError):
        zq.resistance_ohm(volts, amps)


def test_unit_groups_from_source_currents():
    # six 240 ohm units at a 0.6 V pad, four at 0.84 V with VDDQ at 1.2 V
    driver, odt = zq.unit_group_ohms(-0.6 / 40, 0.36 / 60, 1.2, 0.6, 0.84)
    assert driver == pytest.approx(40.0)
    assert odt == pytest.approx(60.0)

    # VDDQ enters the termination, not the driver
    driver, odt = zq.unit_group_ohms(-0.6 / 40, 0.30 / 60, 1.14, 0.6, 0.84)
    assert driver == pytest.approx(40.0)
    assert odt == pytest.approx(60.0)


@pytest.mark.parametrize("pd_amps, odt_amps", [(0.015, 0.006), (-0.015, -0.006)])
def test_unit_groups_swapped_sign_fails(pd_amps, odt_amps):
    with pytest.raises(zq.ZqError):
        zq.unit_group_ohms(pd_amps, odt_amps, 1.2, 0.6, 0.84)


def test_unit_groups_pad_above_vddq_fails():
    with pytest.raises(zq.ZqError):
        zq.unit_group_ohms(-0.015, 0.006, 0.8, 0.6, 0.84)


# ============================================================================
# bench without its corner
# ============================================================================

def test_bench_without_corner_fails(tmp_path):
    import os
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(root)
    done = subprocess.run([sys.executable, "-m", "benches.zq"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "zq bench failed" in done.stderr
    assert " = " not in done.stdout


# ============================================================================
# agreement with the model
# ============================================================================

def test_code_error_takes_the_worse_code():
    assert zq.code_error((15, 15), (15, 15)) == 0
    assert zq.code_error((15, 12), (14, 15)) == 3
    assert zq.code_error((14, 15), (15, 12)) == 3
    assert zq.code_error((10, 15), (14, 14)) == 4
    assert zq.code_error((14, 14), (10, 15)) == 4


@pytest.mark.parametrize("found, model", [((15,), (15, 15)), ((15, 32), (15, 15)),
                                          ((15, -1), (15, 15)), ((15, 1.5), (15, 15)),
                                          ((15, True), (15, 15)), ((15, "7"), (15, 15))])
def test_code_error_bad_codes_fail(found, model):
    with pytest.raises(zq.ZqError):
        zq.code_error(found, model)


# ============================================================================
# comparator offset on a stand-in comparator
# ============================================================================


STAND_IN = Path(__file__).resolve().parent / "cases" / "zq_comp_ideal.sp"


def zq_bench():
    from benches import zq
    return zq


def stand_in_corner(tmp_path, offset_v):
    from types import SimpleNamespace

    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN.read_text().replace("1.234m", f"{offset_v:.6g}"))
    return SimpleNamespace(header=header, netlist=netlist, folder=tmp_path, vdd=1.2, vddq=1.2)


@pytest.mark.parametrize("offset_mv", [1.234, -2.5])
def test_comparator_offset_known_answer(tmp_path, offset_mv):
    bench = zq_bench()
    found = bench.comparator_offset_mv(stand_in_corner(tmp_path, 1e-3 * offset_mv))
    step_mv = 2e3 * bench.OFFSET_SPAN_V / 2 ** bench.OFFSET_STEPS
    assert found == pytest.approx(offset_mv, abs=step_mv)


def test_comparator_outside_the_span_fails(tmp_path):
    bench = zq_bench()
    with pytest.raises(bench.BenchError):
        bench.comparator_offset_mv(stand_in_corner(tmp_path, 1e-3 * 8.0))


def test_comparator_decision_read_after_the_edge():
    bench = zq_bench()
    # the clock rises at OFFSET_CLOCK_NS, and the last sample is the decision
    assert bench.OFFSET_CLOCK_NS >= 0.5
    assert bench.OFFSET_DECIDE_NS >= 2.9
    assert bench.OFFSET_STEP_PS <= 20
