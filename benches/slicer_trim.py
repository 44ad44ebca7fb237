# ----------------------------------------------------------------------------
# slicer_trim.py : slicer threshold at every trim code the logic drives
# ----------------------------------------------------------------------------

import json
import resource
import sys
from pathlib import Path

import numpy as np

from model import blocks
from model.decks import BenchError, Corner, slicer_code
from model.parameters import SLICER_GUESS_MV_PER_CODE
from spicebench import logic_pins, ngspice, slicer

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rx_slicer"]
CODES = tuple(range(-15, 16))

SEARCHES = 6
DECISIONS = 4                           # last decisions of a loop that must not all be alike
FURTHER = 1.5                           # next start beyond a loop that ran out of reach


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def output_cm(corner_name):
    """The preamp's output common mode at the corner, from the model's parameter file."""
    path = ROOT / "model/parameters" / f"{corner_name}.json"
    if not path.is_file():
        raise BenchError(f"no model parameter file for corner {corner_name} ({path})")
    volts = json.loads(path.read_text())["preamp"]["output_cm_v"]
    if not isinstance(volts, float) or not 0.5 < volts < 1.2:
        raise BenchError(f"{path}: preamp output common mode {volts!r} V is implausible")
    return volts


def next_start(code, start, level, found):
    """Start of the next search of a code whose loop stopped at level from start (mV).

    The threshold rises nearly in line with the code, so the line through the
    thresholds found so far is taken where it lies beyond the stop, in the
    loop's direction. Otherwise the search starts FURTHER times the level
    from the last start, which lands within reach of a threshold just past
    the stop and passes a far one in fewer searches.
    """
    if len(found) >= 2:
        slope, offset = np.polyfit(list(found), list(found.values()), 1)
        predicted = float(slope * code + offset)
        if (predicted - start - level) * level > 0:
            return predicted
    return start + FURTHER * level


def thresholds(corner, table, output_cm_v):
    """Threshold at each code (mV), the slicer driven with the logic's pins for that code.

    Each search starts from the design's estimate at the code that the cell
    makes of those pins, so pins that the cell reads as another code are
    measured where that code puts the threshold. A loop whose last decisions
    were all alike has not settled, most often because the threshold lies
    beyond its reach, and the code is searched again.
    """
    pins = {code: logic_pins.pins_of(table, code) for code in CODES}
    guesses = {code: blocks.slicer_guess_mv(slicer_code(pins[code]), SLICER_GUESS_MV_PER_CODE)
               for code in CODES}
    found = {}
    left = list(CODES)
    for search in range(1, SEARCHES + 1):
        values = blocks.slicer_loops(corner, output_cm_v, [pins[code] for code in left],
                                     [guesses[code] for code in left],
                                     name=f"slicer_trim_{search}.sp",
                                     title=f"slicer threshold at the logic's trim pins, search {search}",
                                     decisions=DECISIONS, clock_each=True)
        levels = {code: blocks.loop_level(values, index, code) for index, code in enumerate(left)}
        beyond = [code for index, code in enumerate(left)
                  if not blocks.loop_switched(values, index, DECISIONS, corner.vdd)]
        found.update({code: guesses[code] + levels[code] for code in left if code not in beyond})
        for code in beyond:
            guesses[code] = next_start(code, guesses[code], levels[code], found)
        left = beyond
        if not left:
            return found, pins, search
    raise BenchError(f"codes {left}: no threshold within {SEARCHES} searches from the estimate")


def main():
    corner = Corner(cells=CELLS)
    table = logic_pins.trim_table(corner.folder)
    measured, pins, searches = thresholds(corner, table, output_cm(corner.name))

    least, least_code = slicer.least_step_mv(measured)
    (corner.folder / "slicer_trim.json").write_text(json.dumps(
        {str(code): {"pins": "".join(map(str, pins[code])), "cell_code": slicer_code(pins[code]),
                     "threshold_mv": measured[code]} for code in CODES}, indent=1) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for code in CODES:
        print(f"threshold_{label(code)}_mv = {measured[code]:.3f}")
    print(f"trim_step_mv = {slicer.trim_step_mv(measured):.3f}")
    print(f"least_step_mv = {least:.3f}")
    print(f"least_step_code = {least_code}")
    print(f"searches = {searches}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic_pins.LogicPinsError, ngspice.SimulationError, ValueError) as error:
        print(f"slicer_trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
