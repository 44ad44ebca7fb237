# ----------------------------------------------------------------------------
# test_datasheet_figures.py : figures table of the datasheet
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from doc import datasheet_figures as figures

HEADER = "row,where,value,unit,netlist\n"
EYE = {"name": "eye_height", "figure": "lane.eye_height_mv", "min": 100, "unit": "mV"}
OFFSET = {"name": "offset_even", "figure": "offset.even_mv", "max": 15, "unit": "mV", "samples": 20}
OHM = {"name": "driver_ohm", "figure": "zq.driver_ohm", "min": 36, "max": 44, "unit": "ohm"}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return figures.read_values(path)


def test_corners_and_samples(tmp_path):
    found = values(tmp_path, "eye_height,slow,711.5,mV,extracted\n"
                             "offset_even,typical sample 1,0.5,mV,schematic\n"
                             "offset_even,typical sample 2,4.7,mV,schematic\n"
                             'zq_comp_offset,"typical, 3sigma of 20 samples",-2.4,mV,schematic\n')
    assert found["eye_height"] == {"slow": [(711.5, "extracted")]}
    assert [value for value, _ in found["offset_even"]["typical"]] == [0.5, 4.7]
    assert found["zq_comp_offset"]["typical"][0][0] == -2.4


@pytest.mark.parametrize("order", [(0.5, 4.7), (4.7, 0.5)])
def test_worst_sample_in_both_orders(order):
    entries = [(value, "schematic") for value in order]
    assert figures.worst(OFFSET, entries)[0] == 4.7


@pytest.mark.parametrize("order", [(37.0, 43.5), (43.5, 37.0)])
def test_worst_of_a_window_is_the_nearer_limit(order):
    entries = [(value, "schematic") for value in order]
    assert figures.worst(OHM, entries)[0] == 43.5


def test_table_marks_a_broken_limit_and_the_netlist():
    text = figures.table([EYE], {"eye_height": {"slow": [(80.0, "extracted")]}}, "run-a")
    assert "run-a" in text
    assert "80 (unmet)" in text
    assert "lane, transistors, extracted" in text


def test_unmeasured_row_says_so():
    assert "not measured" in figures.table([EYE], {}, "run-a")


@pytest.mark.parametrize("text", ["eye_height,slow,many,mV,schematic\n",
                                  "eye_height,corner9,1.0,mV,schematic\n"])
def test_garbled_value_or_corner_fails(tmp_path, text):
    with pytest.raises(figures.FigureError):
        values(tmp_path, text)


def test_missing_or_headerless_file_fails(tmp_path):
    with pytest.raises(OSError):
        figures.read_values(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(figures.FigureError):
        figures.read_values(path)


def test_extracted_cell_named_for_its_benches():
    configuration = {"cell": [{"name": "rx_slicer", "layout": "build/layout/rx_slicer.gds"}],
                     "bench": [{"name": "lane", "cell": ["rx_preamp", "rx_slicer"]},
                               {"name": "zq", "cell": "zq_comp"}]}
    extracted = figures.drawn_cells(configuration)
    assert extracted == {"lane": ["rx_slicer"], "zq": []}
    text = figures.table([EYE], {"eye_height": {"slow": [(679.1, "schematic")]}}, "run-a", extracted)
    assert "rx_slicer extracted, other cells schematic" in text
