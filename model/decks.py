# ----------------------------------------------------------------------------
# decks.py : corner environment and deck writing for block runs
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from spicebench import corner

ROOT = Path(__file__).resolve().parent.parent

CELLS = [
    "mux2", "div2", "dff",
    "tx_predrv", "tx_pd_unit", "odt_unit",
    "vref_ladder", "rx_bias", "rx_preamp", "rx_slicer",
    "dqs_conv", "dqs_dly_stage", "dqs_gate", "sel4", "zq_comp",
    "pad_esd", "rx_esd",
]

TEMPERATURE_RANGE = (-40.0, 125.0)


class BenchError(RuntimeError):
    """Bad input to a block run, or a run whose figures cannot be used."""


# ============================================================================
# Corner
# ============================================================================

class Corner(corner.Corner):
    """The corner of a block run: signoff's corner with its process and temperature."""

    def __init__(self, environment=None, cells=CELLS):
        environment = os.environ if environment is None else environment
        try:
            super().__init__(cells, environment, names=corner.locked_corners())
        except corner.CornerError as error:
            raise BenchError(str(error)) from None
        self.process = environment.get("SIGNOFF_PROCESS", "")
        try:
            self.temp = float(environment.get("SIGNOFF_TEMP", ""))
        except ValueError:
            raise BenchError("SIGNOFF_TEMP is not set to a number") from None
        if not re.search(r"^\s*\.temp\s+\S+", self.header.read_text(), re.I | re.M):
            raise BenchError(f"{self.header}: no .temp line")

    @property
    def other_temp(self):
        """The end of the temperature range farther from the corner's own."""
        low, high = TEMPERATURE_RANGE
        return low if abs(self.temp - low) > abs(self.temp - high) else high

    def header_at(self, temp):
        """A copy of the corner's header at another temperature."""
        text = re.sub(r"^\s*\.temp\s+\S+", f".temp {temp:g}", self.header.read_text(),
                      flags=re.I | re.M)
        path = self.folder / f"header_{temp:g}C.spice"
        path.write_text(text)
        return path

    def describe(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd,
                "vddq": self.vddq, "temp": self.temp}


# ============================================================================
# Deck text
# ============================================================================

def bits_of(code, width):
    """Bits of a code, MSB first."""
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def code_sources(prefix, code, width, high):
    """Static code sources named PREFIXn on nodes PREFIXn, MSB first."""
    return [f"v{prefix}{width - 1 - index} {prefix}{width - 1 - index} 0 {high * bit:g}"
            for index, bit in enumerate(bits_of(code, width))]


def slicer_pins(signed):
    """t4..t0 of a signed code as rx_slicer decodes its pins: t4 is the side, t3..t0 the size.

    t4 high puts the selected capacitors on the inp side's integrating node,
    which raises the threshold.
    """
    if isinstance(signed, bool) or not isinstance(signed, int) or not -15 <= signed <= 15:
        raise ValueError(f"slicer code {signed!r} is outside -15..15")
    return [1 if signed >= 0 else 0] + [(abs(signed) >> bit) & 1 for bit in (3, 2, 1, 0)]


def slicer_code(pins):
    """Signed code that rx_slicer makes of its pins t4..t0; a size of 0 is code 0 on either side."""
    pins = list(pins)
    if len(pins) != 5 or any(isinstance(bit, bool) or bit not in (0, 1) for bit in pins):
        raise ValueError(f"slicer pins {pins!r} are not five bits t4..t0")
    magnitude = 8 * pins[1] + 4 * pins[2] + 2 * pins[3] + pins[4]
    return magnitude if pins[0] else -magnitude


def pin_nodes(pins, high_node="vdd"):
    """Deck nodes of t4..t0: the high node for a 1, ground for a 0."""
    return " ".join(high_node if bit else "0" for bit in pins)


def pwl(points):
    """PWL source text from (time s, value V) points."""
    body = " ".join(f"{t * 1e12:.3f}p {v:.5g}" for t, v in points)
    return f"pwl({body})"


def plain_deck(corner, name, title, body, control, header=None, levels=()):
    """A deck with the corner's header and cells, one thread, and a control block."""
    header = corner.header if header is None else header
    includes = "".join(f".include spice/{level}.sp\n" for level in levels)
    path = corner.folder / name
    path.write_text(f"{title}\n.include {header}\n.include {corner.netlist}\n{includes}"
                    f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return path
