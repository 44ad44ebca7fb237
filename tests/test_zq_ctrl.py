# ----------------------------------------------------------------------------
# test_zq_ctrl.py : zq_ctrl code search in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_zq_ctrl_search(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "zq_ctrl_tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "rtl/zq_ctrl.sv"), str(ROOT / "tests/rtl/zq_ctrl_tb.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)

    summary = re.search(r"zq_ctrl_tb cases (\d+) failures (\d+)", done.stdout)
    assert summary, done.stdout[-2000:]
    assert int(summary[1]) >= 50
    assert int(summary[2]) == 0, "\n".join(line for line in done.stdout.splitlines()
                                           if line.startswith("FAIL"))
