# ----------------------------------------------------------------------------
# ngspice.py : run one ngspice deck and vet its log
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """An ngspice run whose results cannot be used."""


ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"could not find a valid modelname|unknown subckt|^Too (few|many) parameters for subcircuit|"
    r"measure .* failed",
    re.I | re.M)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck, folder, outputs=(), timeout_s=3600):
    """Run a deck in batch mode in its folder; return the log text and the printed values."""
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")

    # one thread a run, and the caller's start-up file
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=environment, timeout=timeout_s)
    text = log.read_text(errors="replace")

    errors = log_errors(text)
    if done.returncode != 0:
        errors.append(f"exit code {done.returncode}")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            errors.append(f"no output file {name}")
    if errors:
        raise SimulationError(f"{deck.name}: " + "; ".join(errors[:5]) + f" (log {log})")

    values = {}
    for match in VALUE_LINE.finditer(text):
        values[match[1]] = float(match[2])
    return text, values
