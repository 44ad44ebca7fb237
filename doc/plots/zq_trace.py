#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# zq_trace.py : ZQ calibration trace from the zq bench's typical run
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spicebench import waves

ROOT = Path(__file__).resolve().parents[2]

RUN = ROOT / "build/signoff/dqbyte.sim.zq/spec/zq/typical"


def trial_code(loop, prefix, vdd):
    """Replica code at every sample, from its bridged bits."""
    code = np.zeros(loop["time"].size, dtype=int)
    for bit in range(4, -1, -1):
        code = 2 * code + (loop[f"v(a_{prefix}{bit})"] > vdd / 2)
    return code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of the zq bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/zq_trace.png")
    arguments = parser.parse_args()

    names = ["v(zq)", "v(inner)", "v(a_done)"]
    names += [f"v(a_{prefix}{bit})" for prefix in ("pd_trial", "pu_trial") for bit in range(5)]
    loop = waves.read_wrdata(arguments.run / "zq_loop.txt", names)
    vdd = float(loop["v(a_done)"].max())
    vddq = float(np.median(loop["v(zq)"][loop["time"] < 20e-9]))      # replicas off before start
    time_ns = loop["time"] * 1e9
    done_ns = time_ns[np.argmax(loop["v(a_done)"] > vdd / 2)]

    figure, (nodes, codes) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)

    # comparator nodes
    nodes.plot(time_ns, loop["v(zq)"] * 1e3, linewidth=0.8, label="ZQ pad node")
    nodes.plot(time_ns, loop["v(inner)"] * 1e3, linewidth=0.8, label="inner node")
    nodes.axhline(vddq / 2 * 1e3, color="tab:red", linewidth=0.6, label="VDDQ/2")
    nodes.set_ylim(vddq / 2 * 1e3 - 150, vddq / 2 * 1e3 + 150)
    nodes.set_ylabel("mV")
    nodes.legend(fontsize=7, loc="upper right")
    nodes.grid(True, linewidth=0.3)

    # replica codes
    codes.step(time_ns, trial_code(loop, "pd_trial", vdd), where="post", label="pull-down replica")
    codes.step(time_ns, trial_code(loop, "pu_trial", vdd), where="post", label="pull-up replica")
    codes.axvline(done_ns, color="gray", linewidth=0.6)
    codes.set_ylabel("code")
    codes.set_xlabel("time (ns)")
    codes.set_xlim(0, done_ns + 100)
    codes.legend(fontsize=7, loc="lower right")
    codes.grid(True, linewidth=0.3)

    figure.suptitle("ZQ loop, zq bench at typical, transistors (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
