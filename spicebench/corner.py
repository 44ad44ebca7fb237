# ----------------------------------------------------------------------------
# corner.py : the corner that signoff hands a command bench
# ----------------------------------------------------------------------------

import os
import re
import tomllib
from pathlib import Path

from spicebench import fingers

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/dqbyte.limits.toml"


class CornerError(ValueError):
    """A corner environment that a bench cannot use."""


def locked_corners():
    """Names of the corners in the locked limits."""
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


class Corner:
    """Corner name, model header, cells, run folder and supplies, from signoff's environment.

    names, when given, lists the corners that the bench accepts. Every cell in
    cells must have a subcircuit in the netlist.
    """

    def __init__(self, cells, environment=None, names=None):
        environment = os.environ if environment is None else environment
        self.name = environment.get("SIGNOFF_CORNER", "")
        if not self.name:
            raise CornerError("SIGNOFF_CORNER is not set")
        if names is not None and self.name not in names:
            raise CornerError(f"unknown corner {self.name!r} in SIGNOFF_CORNER "
                              f"(known: {', '.join(names)})")

        self.header = _file(environment, "SIGNOFF_HEADER")
        self.netlist = _file(environment, "SIGNOFF_NETLIST")
        folder = environment.get("SIGNOFF_DIR", "")
        if not folder or not Path(folder).is_dir():
            raise CornerError(f"SIGNOFF_DIR {folder!r} is not a folder")
        self.folder = Path(folder)
        self.vdd = _volts(environment, "SIGNOFF_VDD")
        self.vddq = _volts(environment, "SIGNOFF_VDDQ")

        text = self.netlist.read_text()
        missing = [cell for cell in cells
                   if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M)]
        if missing:
            raise CornerError(f"{self.netlist}: no subcircuit for {', '.join(missing)}")

        # An extracted cell comes with every finger as its own device. Without mismatch
        # the fingers are identical, so they are simulated as one instance each.
        self.mismatch = mismatch_header(self.header.read_text())
        if not self.mismatch:
            merged = self.folder / "cells_merged.spice"
            try:
                merged.write_text(fingers.merge(text))
            except fingers.FingerError as error:
                raise CornerError(f"{self.netlist}: {error}") from None
            self.netlist = merged

    def write_deck(self, template, name, replacements):
        """A deck from benches/TEMPLATE with its @@KEY@@ fields filled, written to the run folder."""
        text = (ROOT / "benches" / template).read_text()
        replacements = {"HEADER": str(self.header), "NETLIST": str(self.netlist), **replacements}
        for key, value in replacements.items():
            text = text.replace(f"@@{key}@@", value)
        if "@@" in text:
            raise CornerError(f"{template}: unfilled placeholder")
        path = self.folder / name
        path.write_text(text)
        return path


def mismatch_header(text):
    """True when a model header loads any of the kit's mismatch or statistical sections."""
    return any(re.match(r"\s*\.lib\s+\S+\s+\w+_(mismatch|stat)\b", line, re.I)
               for line in text.splitlines())


def _file(environment, name):
    value = environment.get(name, "")
    if not value or not Path(value).is_file():
        raise CornerError(f"{name} {value!r} is not a file")
    return Path(value)


def _volts(environment, name):
    try:
        value = float(environment[name])
    except (KeyError, ValueError):
        raise CornerError(f"{name} is not set to a number") from None
    if not 0.9 < value < 1.5:
        raise CornerError(f"{name} = {value} V is outside 0.9 to 1.5 V")
    return value
