#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# training_trace.py : training trace plot of the logic on the model
# ----------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "model/parameters/typical.json"
TRACE = ROOT / "build/logic_train/typical.json"
OUT = ROOT / "doc/plots/training_trace.png"


def main():
    parser = argparse.ArgumentParser(description="training trace plot")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--trace", type=Path, default=TRACE,
                        help="result of tests/rtl/logic_train.py; made when missing")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()

    if not arguments.trace.exists():
        arguments.trace.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run([sys.executable, "-m", "tests.rtl.logic_train",
                        str(arguments.parameters), str(arguments.trace)], cwd=ROOT, check=True)
    result = json.loads(arguments.trace.read_text())
    codes = result["codes"]
    trace = np.array(result["trace"], dtype=float)
    low, high = result["window"]

    figure, (sweep, levels) = plt.subplots(1, 2, figsize=(9.0, 3.6),
                                           gridspec_kw={"width_ratios": [2.2, 1]})

    # strobe sweep, pass and fail per code and pin
    sweep.imshow(trace.T, aspect="auto", origin="lower", cmap="Greens", vmin=-0.3, vmax=1.2,
                 extent=(-0.5, 63.5, -0.5, 7.5), interpolation="nearest")
    for pin, (pin_low, pin_high) in enumerate(result["pin_window"]):
        sweep.plot([pin_low - 0.5, pin_high + 0.5], [pin, pin], color="tab:green", linewidth=0.8)
    sweep.axvline(low - 0.5, color="tab:blue", linewidth=1.0, label=f"window {low} to {high}")
    sweep.axvline(high + 0.5, color="tab:blue", linewidth=1.0)
    sweep.axvline(codes["strobe"], color="tab:red", linewidth=1.2,
                  label=f"centre {codes['strobe']}" + (", truncated" if codes["truncated"] else ""))
    sweep.set_xlabel("strobe code")
    sweep.set_ylabel("DQ pin")
    sweep.set_yticks(range(8))
    sweep.set_title("strobe sweep: pass (green) per pin, walking-1, walking-0, 1010", fontsize=8)
    sweep.legend(fontsize=7, loc="upper left")

    # Vref per pin between its failing codes, with the slicer trims
    pins = np.arange(8)
    fail_low = np.array([edge[0] for edge in result["vref_fail"]])
    fail_high = np.array([edge[1] for edge in result["vref_fail"]])
    levels.vlines(pins, fail_low, fail_high, color="tab:gray", linewidth=4, alpha=0.5,
                  label="Vref failing codes")
    levels.plot(pins, codes["vref"], "o", color="tab:red", markersize=4, label="Vref code")
    for pin in pins:
        levels.annotate(f"{codes['trim_even'][pin]:+d}/{codes['trim_odd'][pin]:+d}",
                        (pin, codes["vref"][pin]), textcoords="offset points", xytext=(0, 8),
                        ha="center", fontsize=6, rotation=90)
    levels.set_xlabel("DQ pin")
    levels.set_ylabel("Vref code")
    levels.set_xticks(range(8))
    levels.set_title("Vref, trims even/odd", fontsize=8)
    levels.legend(fontsize=7, loc="lower right")

    name = arguments.parameters.resolve()
    name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else name.name
    figure.suptitle(f"tests/rtl/logic_train.py in Icarus on the model, {name}: "
                    f"pd {codes['pd']}, odt {codes['odt']}, gate {codes['gate']}, "
                    f"slips {''.join(str(s) for s in codes['slip'])}, "
                    f"{result['train_cycles']} clk cycles", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
