#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py : abbot_pod.ibs from the ibis bench's corner tables
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from ibis import ibs
from ibis.tables import TableError

ROOT = Path(__file__).resolve().parent.parent

GENERATOR = "python3 -m ibis.generate (make ibis)"


def bench_tables(name):
    return ROOT / "build" / f"ibis-{name}" / "spec" / "ibis" / name / "tables.json"


def main():
    parser = argparse.ArgumentParser(description="write the .ibs from the ibis bench's tables")
    for name in ibs.CORNER_COLUMN:
        parser.add_argument(f"--{name}", type=Path, default=bench_tables(name),
                            help=f"tables.json of the {name} run")
    parser.add_argument("--out", type=Path, default=ROOT / "ibis" / ibs.FILE_NAME)
    arguments = parser.parse_args()

    corners = {}
    for name in ibs.CORNER_COLUMN:
        path = getattr(arguments, name)
        data = json.loads(path.read_text())
        if data["corner"]["name"] != name:
            raise TableError(f"{path} holds the {data['corner']['name']} corner, not {name}")
        corners[name] = data
    arguments.out.write_text(ibs.format_ibs(corners, GENERATOR))

    # the written file must read back to the same tables
    text = arguments.out.read_text()
    parsed = ibs.parse_tables(text)
    for name, data in corners.items():
        column = ibs.CORNER_COLUMN[name]
        _, error = ibs.worst(ibs.compare(data["tables"], parsed, column))
        print(f"{name} ({column}): largest table error after writing {error:.4f}%")
    print(f"{arguments.out}: {ibs.corner_count(text)} corners from the transistor benches")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, ValueError, KeyError) as error:
        print(f"generate.py failed: {error}", file=sys.stderr)
        sys.exit(1)
