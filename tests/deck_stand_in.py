# ----------------------------------------------------------------------------
# deck_stand_in.py : a bench deck run on stand-in cells, for the tests
# ----------------------------------------------------------------------------

import subprocess
import types


def run_with_cells(tmp_path, deck, cells):
    """Run a signoff deck bench with its header replaced by supplies and stand-in cells."""
    title, body = deck.read_text().split("\n", 1)
    path = tmp_path / "deck.sp"
    path.write_text(f"{title}\n.param vdd=1.2 vddq=1.2\n{cells}\n{body}")
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          timeout=60, cwd=tmp_path)


def stand_in_corner(folder, cells, vdd=1.2):
    """A block-run corner in folder whose netlist is the stand-in cells."""
    header = folder / "header.spice"
    header.write_text(".temp 25\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return types.SimpleNamespace(folder=folder, header=header, netlist=netlist, vdd=vdd)
