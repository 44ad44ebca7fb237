# ----------------------------------------------------------------------------
# logic_pins.py : slicer trim pins that phy_byte drives, from Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests/rtl/trim_pins_tb.sv"

CODES = tuple(range(-16, 16))
SLICERS = [(slicer, pin) for slicer in ("even", "odd") for pin in range(8)]
LINE = re.compile(r"^slicer = (even|odd) pin = ([0-7]) code = (-?\d+) pins = ([01]{5})$")
COUNT = re.compile(r"^slicers_reported = (\d+)$", re.M)
RUN_SECONDS = 120


class LogicPinsError(RuntimeError):
    """A pin table that the logic's run did not give in full."""


def read_table(text):
    """Pins t4..t0 of every code from the testbench's report.

    Every slicer of the byte must report every code once, and all 16 must
    drive the same pins for a code.
    """
    seen = {}
    for line in text.splitlines():
        if not line.startswith("slicer ="):
            continue
        found = LINE.match(line.strip())
        if not found:
            raise LogicPinsError(f"unreadable line in the pin report: {line!r}")
        slicer, pin, code, bits = found[1], int(found[2]), int(found[3]), found[4]
        key = (slicer, pin, code)
        if key in seen:
            raise LogicPinsError(f"{slicer} slicer of pin {pin} reported code {code} twice")
        seen[key] = tuple(int(bit) for bit in bits)

    count = COUNT.search(text)
    if not count or int(count[1]) != len(seen):
        raise LogicPinsError(f"the pin report ended without its count of {len(seen)} slicer codes")

    table = {}
    for code in CODES:
        pins = {seen.get((slicer, pin, code)) for slicer, pin in SLICERS}
        if None in pins:
            missing = [f"{slicer} {pin}" for slicer, pin in SLICERS if (slicer, pin, code) not in seen]
            raise LogicPinsError(f"code {code} is missing for slicers {', '.join(missing)}")
        if len(pins) != 1:
            raise LogicPinsError(f"code {code} drives different pins on different slicers: "
                                 f"{sorted(pins)}")
        table[code] = pins.pop()
    return table


def trim_table(folder):
    """Build phy_byte with the testbench in folder and run it; pins t4..t0 of every code."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicPinsError(f"{tool} is not installed, so the logic's trim pins are unknown")
    folder = Path(folder)
    image = folder / "trim_pins_tb"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *RTL, str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode:
        raise LogicPinsError(f"the trim pin testbench did not build:\n{build.stderr[-2000:]}")
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              cwd=folder, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicPinsError(f"the trim pin testbench ran past {RUN_SECONDS} s") from None
    (folder / "trim_pins.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicPinsError(f"the trim pin testbench failed:\n{done.stdout[-2000:]}")
    return read_table(done.stdout)


def pins_of(table, code):
    """Pins t4..t0 that the logic drives for a signed code."""
    if code not in table:
        raise LogicPinsError(f"code {code!r} is not in the logic's pin table")
    return list(table[code])
