#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bathtub.py : bathtub of the model's statistical eye, three corners
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import figures
from model.lane import LaneModel

ROOT = Path(__file__).resolve().parents[2]

CORNERS = ("slow", "typical", "fast")
FLOOR = -40


def main():
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        lane = LaneModel.from_file(ROOT / f"model/parameters/{corner}.json")
        eye = figures.statistical_eye(lane)
        log_ber = np.maximum(np.log10(eye.ber), FLOOR)
        axis.plot(eye.phase_ui, log_ber, label=f"{corner}: {eye.width_ui:.2f} UI, {eye.height_mv:.0f} mV")
    design = lane.parameters["design"]
    axis.axhline(math.log10(design["ber_target"]), color="tab:red", linewidth=0.8)
    axis.set_ylim(FLOOR, 0)
    axis.set_xlabel("sampling phase from the data crossing (UI)")
    axis.set_ylabel("log10 BER (estimate)")
    axis.set_title(f"Bathtub at the slicer input, model, parameters from bench model (extracted slicer)\n"
                   f"noise from .noise, {design['random_jitter_ps_rms']:g} ps rms jitter assumed",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/bathtub.png")


if __name__ == "__main__":
    main()
