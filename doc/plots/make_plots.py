#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py : eye plots from the lane bench's typical run
# ----------------------------------------------------------------------------

import argparse
import json
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spicebench import measure, prbs, waves

ROOT = Path(__file__).resolve().parents[2]

UI = 625e-12
RUN = ROOT / "build/signoff/dqbyte.sim.lane/spec/lane/typical"


def fold(axis, time, v, t_first, bits, title, level, unit_scale=1e3):
    """Overlay every bit interval, two UI wide, and mark the decision level."""
    count = bits.size
    for n in range(1, count - 2):
        start = t_first + (n - 0.5) * UI
        mask = (time >= start) & (time <= start + 2 * UI)
        axis.plot((time[mask] - start) / UI - 0.5, v[mask] * unit_scale, color="tab:blue",
                  linewidth=0.4, alpha=0.35)
    axis.axhline(level * unit_scale, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time (UI)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(RUN), help="lane bench run folder at typical")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args()
    run = Path(args.run)
    out = Path(args.out)
    sent = prbs.prbs7(144)

    # write eye at the DRAM pad
    write = waves.read_wrdata(run / "write_waves.txt", ["v(dq_dram)"])
    vddq = float(re.search(r"^\.param vddq=(\S+)", (run / "header.spice").read_text(), re.M)[1])
    threshold = 0.70 * vddq
    timing = json.loads((run / "eye_timing.json").read_text())
    t_first = timing["write_t_first"]
    eye = measure.eye(write["time"], write["v(dq_dram)"], UI, t_first, sent, threshold)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    fold(axis, write["time"], write["v(dq_dram)"], t_first, sent,
         f"Write eye at the DRAM pad, lane bench, typical, transistors, 144 bits\n"
         f"height {eye.height_mv:.0f} mV, width {eye.width_ui:.2f} UI at 0.70 VDDQ", threshold)
    axis.set_ylabel("pad (mV)")
    figure.tight_layout()
    figure.savefig(out / "write_eye.png")

    # read eye at the slicer input
    read = waves.read_wrdata(run / "read_burst.txt", ["v(xlane.xrxdq.outp)", "v(xlane.xrxdq.outn)"])
    diff = read["v(xlane.xrxdq.outp)"] - read["v(xlane.xrxdq.outn)"]
    t_first = timing["read_t_first"]
    eye = measure.eye(read["time"], diff, UI, t_first, sent)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    fold(axis, read["time"], diff, t_first, sent,
         f"Read eye at the slicer input, lane bench, typical, extracted slicers, 144 bits\n"
         f"height {eye.height_mv:.0f} mV, width {eye.width_ui:.2f} UI", 0.0)
    axis.set_ylabel("outp - outn (mV)")
    figure.tight_layout()
    figure.savefig(out / "read_eye.png")


if __name__ == "__main__":
    main()
