# ----------------------------------------------------------------------------
# slicer_post.py : clock-to-output figures of the slicer_resolve deck
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from spicebench import slicer, waves

WAVES = "slicer_resolve.txt"
T_STOP = 11e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read_wrdata(folder / WAVES, ["v(clk)", "vin", "v(q)", "v(vdd)"], t_stop=T_STOP)
    vdd = float(data["v(vdd)"][0])
    result = slicer.clock_to_output(data["time"], data["v(clk)"], data["vin"], data["v(q)"], vdd)
    print(f"clk_to_q_rise_ps = {max(result.rise_ps):.1f}")
    print(f"clk_to_q_fall_ps = {max(result.fall_ps):.1f}")
    print(f"clk_to_q_ps = {result.worst_ps:.1f}")
    print(f"evaluations = {len(result.rise_ps) + len(result.fall_ps)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"slicer_post: {error}", file=sys.stderr)
        sys.exit(1)
