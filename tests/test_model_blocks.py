# ----------------------------------------------------------------------------
# test_model_blocks.py : arithmetic of the model's block runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import blocks, parameters
from model.decks import BenchError, Corner, pin_nodes, slicer_pins


# ============================================================================
# Printed figures and output files
# ============================================================================

def test_value_in_range():
    assert blocks.value({"gain": 2.5}, "gain", 0, 10) == 2.5


@pytest.mark.parametrize("values", [{}, {"gain": float("nan")}, {"gain": 50.0}])
def test_missing_garbled_or_implausible_value_fails(values):
    with pytest.raises(BenchError):
        blocks.value(values, "gain", 0, 10)


def test_columns_of_a_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep pad_v out_v\n0.0 0.5 -0.3\n0.1 0.6 0.1\n0.2 0.7 0.4\n")
    columns = blocks.read_columns(path, ["pad_v", "out_v"])
    assert list(columns["out_v"]) == [-0.3, 0.1, 0.4]


@pytest.mark.parametrize("text", ["v-sweep pad_v\n0.0 0.5\n", "v-sweep pad_v\n0 x\n1 2\n",
                                  "v-sweep other\n0 1\n1 2\n2 3\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        blocks.read_columns(path, ["pad_v"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError):
        blocks.read_columns(tmp_path / "none.txt", ["pad_v"])


# ============================================================================
# Units and ZQ
# ============================================================================

def test_pull_down_resistance_from_its_current():
    # 2.5 mA out of a 0.6 V pad source is 240 ohm
    assert blocks.unit_ohms(0.6, [-2.5e-3], "down", 1.2)[0] == pytest.approx(240.0)


def test_pull_up_resistance_from_its_current():
    # 1.5 mA into a 0.84 V pad source from 1.2 V is 240 ohm
    assert blocks.unit_ohms(0.84, [1.5e-3], "up", 1.2)[0] == pytest.approx(240.0)


def test_unit_current_the_wrong_way_fails():
    with pytest.raises(BenchError):
        blocks.unit_ohms(0.6, [2.5e-3], "down", 1.2)
    with pytest.raises(ValueError):
        blocks.unit_ohms(0.6, [2.5e-3], "sideways", 1.2)


def ramp_units(pd_first, odt_first):
    pd = list(np.linspace(pd_first, pd_first - 100, 32))
    odt = list(np.linspace(odt_first, odt_first - 100, 32))
    return {"pd_ohm_0v6": pd, "odt_ohm_0v6": odt}


@pytest.mark.parametrize("pd_first, odt_first", [(300.0, 320.0), (320.0, 300.0)])
def test_zq_codes_are_nearest_each_crossing(pd_first, odt_first):
    units = ramp_units(pd_first, odt_first)
    pd_code, odt_code = parameters.zq_codes(units, 1.2)
    pd = np.array(units["pd_ohm_0v6"])
    odt = np.array(units["odt_ohm_0v6"])
    assert pd_code == int(np.argmin(abs(pd - 240.0)))
    assert odt_code == int(np.argmin(abs(odt - pd[pd_code])))


# ============================================================================
# Strobe table and slicer table
# ============================================================================

def test_strobe_table_from_single_bit_codes():
    measured = {0: 1000.0, 1: 1020.0, 2: 1040.0, 4: 1080.0, 8: 1160.0, 16: 1320.0, 32: 1640.0,
                63: 2272.0}
    delays, error = blocks.code_table(measured)
    assert delays.size == 64
    assert error == pytest.approx(12.0)
    for code, delay in measured.items():
        assert delays[code] == pytest.approx(delay)

    # code 5 sums to 100 ps of 1260, so it takes 100/1260 of the 12 ps error
    assert delays[5] == pytest.approx(1100.0 + 12.0 * 100.0 / 1260.0)
    assert np.all(np.diff(delays) > 0)


def test_strobe_table_that_does_not_grow_fails():
    measured = {0: 1000.0, 1: 990.0, 2: 980.0, 4: 970.0, 8: 960.0, 16: 950.0, 32: 940.0,
                63: 900.0}
    with pytest.raises(ValueError):
        blocks.code_table(measured)


def test_strobe_table_needs_every_single_bit_code():
    with pytest.raises(ValueError):
        blocks.code_table({0: 1000.0, 1: 1020.0, 63: 2260.0})


def slicer_measured(scale):
    linear = {code: 6.0 * code for code in (-15, -8, -7, -4, -2, -1, 0, 1, 2, 4, 7, 8, 15)}
    linear.update({7: 6.0 * 7 * scale, -7: -6.0 * 7 * scale, 15: 90.0 * scale, -15: -90.0 * scale})
    return linear


def test_slicer_table_of_additive_trim_is_linear():
    table = blocks.slicer_table(slicer_measured(1.0))
    assert table == pytest.approx([6.0 * code for code in range(-15, 16)])


def test_slicer_table_keeps_a_compressed_carry():
    table = blocks.slicer_table(slicer_measured(0.8))
    code = {c: v for c, v in zip(range(-15, 16), table)}
    assert code[7] == pytest.approx(33.6)
    assert code[8] == pytest.approx(48.0)
    assert code[-7] == pytest.approx(-33.6)
    assert code[15] == pytest.approx(72.0)
    assert code[3] == pytest.approx(18.0)


def test_slicer_table_needs_its_codes():
    measured = slicer_measured(1.0)
    del measured[-8]
    with pytest.raises(ValueError):
        blocks.slicer_table(measured)


@pytest.mark.parametrize("code, nodes", [(0, "vdd 0 0 0 0"), (5, "vdd 0 vdd 0 vdd"),
                                         (-5, "0 0 vdd 0 vdd"), (-15, "0 vdd vdd vdd vdd")])
def test_signed_slicer_pin_nodes(code, nodes):
    assert pin_nodes(slicer_pins(code)) == nodes


def test_slicer_code_out_of_range_fails():
    with pytest.raises(ValueError):
        slicer_pins(16)


# ============================================================================
# Corner
# ============================================================================

def corner_environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 125\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in
                               ["mux2", "div2", "dff", "tx_predrv", "tx_pd_unit", "odt_unit",
                                "vref_ladder", "rx_bias", "rx_preamp", "rx_slicer", "dqs_conv",
                                "dqs_dly_stage", "dqs_gate", "sel4", "zq_comp", "pad_esd",
                                "rx_esd"]))
    environment = {"SIGNOFF_CORNER": "slow", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.14", "SIGNOFF_VDDQ": "1.14", "SIGNOFF_TEMP": "125"}
    environment.update(changes)
    return {key: value for key, value in environment.items() if value is not None}


def test_corner_and_its_other_temperature(tmp_path):
    corner = Corner(corner_environment(tmp_path))
    assert corner.other_temp == -40.0
    assert ".temp -40" in corner.header_at(-40.0).read_text()


@pytest.mark.parametrize("changes", [{"SIGNOFF_CORNER": "hot"}, {"SIGNOFF_HEADER": None},
                                     {"SIGNOFF_VDDQ": "volts"}, {"SIGNOFF_TEMP": "warm"}])
def test_bad_corner_fails(tmp_path, changes):
    with pytest.raises(BenchError):
        Corner(corner_environment(tmp_path, **changes))


def loop_values(level, movement, index=3):
    return {f"level_mv_{index}": level, f"movement_mv_{index}": movement}


def test_search_threshold_is_its_level_plus_the_guess():
    assert blocks.loop_threshold(loop_values(-4.5, 0.2), 3, 8, 41.0) == pytest.approx(36.5)
    assert blocks.loop_threshold(loop_values(4.5, 0.2), 3, -8, -41.0) == pytest.approx(-36.5)


def test_search_guess_is_compressed_and_odd():
    assert blocks.slicer_guess_mv(0, 5.5) == 0.0
    assert blocks.slicer_guess_mv(1, 5.5) == pytest.approx(5.5 * 0.987)
    assert blocks.slicer_guess_mv(15, 5.5) == pytest.approx(-blocks.slicer_guess_mv(-15, 5.5))
    assert blocks.slicer_guess_mv(15, 5.5) == pytest.approx(5.5 * 15 * 0.805)


def test_search_that_still_moves_fails():
    with pytest.raises(BenchError, match="did not settle"):
        blocks.loop_threshold(loop_values(2.0, 3.0), 3, 1, 5.4)


@pytest.mark.parametrize("level", [0.95, -0.95])
def test_search_at_the_edge_of_its_reach_fails(level):
    with pytest.raises(BenchError, match="reach"):
        blocks.loop_threshold(loop_values(level * blocks.loop_reach_mv(), 0.1), 3, 15, 66.0)


@pytest.mark.parametrize("values", [{}, {"level_mv_3": 1.0}, {"level_mv_3": float("nan"),
                                                              "movement_mv_3": 0.1}])
def test_search_with_a_missing_or_garbled_figure_fails(values):
    with pytest.raises(BenchError):
        blocks.loop_threshold(values, 3, 1, 5.4)


def decisions(levels, index=3):
    return {f"q_{index}_{clock}": level for clock, level in enumerate(levels)}


def test_loop_that_switches_has_found_its_threshold():
    assert blocks.loop_switched(decisions([1.2, 0.0, 1.2, 1.2]), 3, 4, 1.2)
    assert not blocks.loop_switched(decisions([0.0, 0.0, 0.0, 0.0]), 3, 4, 1.2)
    assert not blocks.loop_switched(decisions([1.19, 1.2, 1.18, 1.2]), 3, 4, 1.2)


@pytest.mark.parametrize("levels", [[1.2, 1.2, 1.2, 0.0], [0.0, 1.2, 1.2, 1.2]])
def test_loop_switched_at_either_end(levels):
    assert blocks.loop_switched(decisions(levels), 3, 4, 1.2)


def test_loop_switched_reads_only_its_count():
    assert not blocks.loop_switched(decisions([1.2, 1.2, 1.2, 0.0]), 3, 3, 1.2)


@pytest.mark.parametrize("values", [decisions([1.2, 0.0, 1.2]), decisions([1.2, 0.0, float("nan"), 0.0]),
                                    decisions([1.2, 0.0, 5.0, 0.0])])
def test_loop_switched_with_missing_or_garbled_decisions_fails(values):
    with pytest.raises(BenchError):
        blocks.loop_switched(values, 3, 4, 1.2)


def startup_drifts(**changes):
    drifts = {"nbias_drift": 2e-6, "out_drift": 1.5e-5, "vref_drift_mv": 0.0}
    drifts.update(changes)
    return drifts


def test_settled_start_up_passes():
    blocks.startup_settled(startup_drifts(), 1.2)
    blocks.startup_settled(startup_drifts(vref_drift_mv=0.37), 1.2)


@pytest.mark.parametrize("changes", [{"nbias_drift": 0.0011}, {"out_drift": 0.011},
                                     {"vref_drift_mv": 0.39}])
def test_start_up_still_settling_fails(changes):
    with pytest.raises(BenchError, match="still settling"):
        blocks.startup_settled(startup_drifts(**changes), 1.2)


@pytest.mark.parametrize("name", ["nbias_drift", "out_drift", "vref_drift_mv"])
def test_start_up_without_a_drift_figure_fails(name):
    drifts = startup_drifts()
    del drifts[name]
    with pytest.raises(BenchError):
        blocks.startup_settled(drifts, 1.2)
