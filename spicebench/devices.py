# ----------------------------------------------------------------------------
# devices.py : compact-model devices by block from ngspice's listing
# ----------------------------------------------------------------------------

import re
from pathlib import Path

LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)")
BODY = re.compile(r"^\s*\d+\s*:")
# MOSFETs, OSDI devices (the kit's PSP transistors and rppd), diodes, BJTs, JFETs
DEVICE_LETTERS = ("m", "n", "d", "q", "j")


class ListingError(ValueError):
    """A listing that is missing or cannot be read as ngspice's expanded deck."""


def devices(text):
    """Flattened names of every compact-model device in the text of `listing expand`.

    Linear elements and sources are left out. An instance with a multiplier
    (m=6) is one name, because ngspice evaluates it once.
    """
    names = []
    numbered = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if match is None:
            if BODY.match(line):
                raise ListingError(f"unreadable listing line: {line[:80]!r}")
            continue
        numbered += 1
        name = match[1].lower()
        if numbered == 1 or name.startswith("."):
            continue                    # the title card, control and model cards
        if name[0] in DEVICE_LETTERS:
            names.append(name)
    if numbered == 0:
        raise ListingError("no numbered deck line, so this is not an expanded ngspice listing")
    if not re.search(r"^\s*\d+\s*:\s*\.end\b", text, re.M | re.I):
        raise ListingError("the listing has no .end line, so it is cut short")
    return names


def instance_path(name):
    """Subcircuit instances above a flattened device name, outermost first."""
    parts = name.split(".")
    return parts[1:-1] if len(parts) > 2 else []


def count_by_block(names, blocks):
    """Devices under each block, from {block: [instance paths]}.

    A path is dotted from the top (xlane.xrxdq). Devices outside every block
    are counted as 'other', and 'total' counts them all. A path that holds no
    device is refused, because it is most likely misspelt.
    """
    counts = {block: 0 for block in blocks}
    counts["other"] = 0
    found = {path: 0 for paths in blocks.values() for path in paths}
    for name in names:
        path = instance_path(name)
        owner = None
        for block, prefixes in blocks.items():
            for prefix in prefixes:
                parts = prefix.lower().split(".")
                if path[:len(parts)] == parts:
                    owner = block
                    found[prefix] += 1
                    break
            if owner:
                break
        counts[owner or "other"] += 1
    empty = [path for path, count in found.items() if count == 0]
    if empty:
        raise ListingError(f"no device under {', '.join(empty)}")
    counts["total"] = len(names)
    return counts


def count_file(path, blocks):
    path = Path(path)
    if not path.is_file():
        raise ListingError(f"{path}: no listing")
    return count_by_block(devices(path.read_text(errors="replace")), blocks)
