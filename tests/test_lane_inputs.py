# ----------------------------------------------------------------------------
# test_lane_inputs.py : the lane bench refuses bad input
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["mux2", "div2", "dff", "tx_predrv", "tx_pd_unit", "odt_unit", "vref_ladder",
         "rx_bias", "rx_preamp", "rx_slicer", "dqs_conv", "dqs_dly_stage", "dqs_gate",
         "sel4"]


def bench(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.temp 25\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in CELLS))
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.2", SIGNOFF_VDDQ="1.2")
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    if "drop_cell" in changes:
        environment.pop("drop_cell")
        text = netlist.read_text().replace(f".subckt {changes['drop_cell']} a b\n", "")
        netlist.write_text(text)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "benches.lane"], env=environment,
                          capture_output=True, text=True, timeout=60, cwd=tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": "hot"}, "unknown corner"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "SIGNOFF_NETLIST"),
    ({"SIGNOFF_VDDQ": "volts"}, "SIGNOFF_VDDQ"),
    ({"drop_cell": "rx_slicer"}, "no subcircuit for rx_slicer"),
])
def test_bad_input_fails_clearly(tmp_path, changes, message):
    done = bench(tmp_path, **changes)
    assert done.returncode != 0
    assert message in done.stderr


def test_deck_error_fails(tmp_path):
    # empty stand-in subcircuits cannot carry the unit deck, so ngspice must fail the bench
    done = bench(tmp_path)
    assert done.returncode != 0
    assert "lane bench failed" in done.stderr
