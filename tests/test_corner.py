# ----------------------------------------------------------------------------
# test_corner.py : signoff's corner environment and deck templates
# ----------------------------------------------------------------------------

import pytest

from spicebench.corner import Corner, CornerError


def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text(".subckt odt_unit pad vddq\n.ends odt_unit\n")
    return {"SIGNOFF_CORNER": "typical", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDQ": "1.2"}


def test_deck_fields_filled(tmp_path):
    corner = Corner(["odt_unit"], environment(tmp_path))
    deck = corner.write_deck("ibis_iv.sp", "deck.sp", {"CODES": "* codes", "GROUND_START": "-1.28",
                                                          "GROUND_STOP": "1.28", "POWER_START": "-1.28",
                                                          "POWER_STOP": "1.28", "VREF": "0.84",
                                                          "PAD_CAP": "148f"})
    text = deck.read_text()
    assert deck.parent == tmp_path
    assert str(corner.header) in text and str(corner.netlist) in text
    assert "@@" not in text


def test_unfilled_field_fails(tmp_path):
    corner = Corner(["odt_unit"], environment(tmp_path))
    with pytest.raises(CornerError):
        corner.write_deck("ibis_iv.sp", "deck.sp", {})


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CornerError):
        Corner(["rx_slicer"], environment(tmp_path))
