# ----------------------------------------------------------------------------
# slicer_trim_post.py : threshold and trim step of the slicer_trim deck
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from spicebench import slicer, waves

CODES = (-15, 0, 15)
T_STOP = 75e-9
PINS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    thresholds = {}
    for code in CODES:
        data = waves.read_wrdata(folder / f"slicer_trim_code{code}.txt",
                                 ["v(clk)", "vin", "v(q)", "v(vdd)"] + PINS, t_stop=T_STOP)
        vdd = float(data["v(vdd)"][0])
        slicer.check_trim_pins(code, [data[pin][0] for pin in PINS], vdd)
        result = slicer.triangle_threshold(data["time"], data["v(clk)"], data["vin"], data["v(q)"], vdd)
        thresholds[code] = result.threshold_mv
        print(f"threshold_{label(code)}_mv = {result.threshold_mv:.2f}")

    print(f"trim_step_mv = {slicer.trim_step_mv(thresholds):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"slicer_trim_post: {error}", file=sys.stderr)
        sys.exit(1)
