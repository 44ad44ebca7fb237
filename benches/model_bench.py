#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py : model bench, block runs, lane model, training on it
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

from spicebench import ngspice
from model.bench import run
from model.decks import BenchError, Corner

ROOT = Path(__file__).resolve().parent.parent


def main():
    corner = Corner()
    print(f"model bench at {corner.name}: block runs through the corner's header and cells, "
          f"then the lane model")
    report, _, _ = run(corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report["cpu_s"] = usage.ru_utime + usage.ru_stime + resource.getrusage(
        resource.RUSAGE_SELF).ru_utime
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
