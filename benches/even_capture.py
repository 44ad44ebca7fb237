#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# even_capture.py : even slicer and its retiming flop, short deck
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

from spicebench import capture, ngspice
from spicebench.corner import Corner, CornerError

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["rx_slicer", "dff", "dqs_gate"]
NEAREST = {"ss": "slow", "ff": "fast"}          # any other process takes the typical input


def inputs(pairs):
    """Corner to input (mV) from CORNER=MV arguments, slow and typical at least."""
    table = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            table[name] = float(value)
        except ValueError:
            raise CornerError(f"argument {pair!r} is not CORNER=MV") from None
        if table[name] <= 0:
            raise CornerError(f"argument {pair!r} needs a positive input")
    for name in ("slow", "typical"):
        if name not in table:
            raise CornerError(f"no input for the {name} corner")
    return table


def nearest(table, corner, process):
    """Input of the locked corner nearest a corner, by process.

    Without a fast lane figure the smallest input given stands in, because the
    fast corner's eye is the widest of the three.
    """
    if corner in table:
        return corner, table[corner]
    name = NEAREST.get(process, "typical")
    if name in table:
        return name, table[name]
    name = min(table, key=table.get)
    return name, table[name]


def main():
    parser = argparse.ArgumentParser(description="even capture of one slicer and its flop")
    parser.add_argument("inputs", nargs="+", help="smallest even slicer input in the lane at a locked corner, "
                        "as slow=MV typical=MV, fast=MV optional")
    arguments = parser.parse_args()
    table = inputs(arguments.inputs)
    corner = Corner(CELLS)
    process = os.environ.get("SIGNOFF_PROCESS", "")
    source, input_mv = nearest(table, corner.name, process)

    setup = capture.flop_setup(corner)
    result = capture.capture_short(corner, input_mv, setup)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"input_mv": input_mv, "flop_setup_ps": setup,
               "even_capture_margin_ps": result.margin_ps,
               "even_capture_clock_to_q_ps": result.clock_to_q_ps,
               "even_transitions": result.transitions,
               "cpu_s": usage.ru_utime + usage.ru_stime}
    print(f"even capture at {corner.name}, input of the {source} corner's lane")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (CornerError, ngspice.SimulationError, ValueError) as error:
        print(f"even capture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
