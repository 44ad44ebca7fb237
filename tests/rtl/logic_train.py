#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_train.py : training and wake of the logic on a parameter file
# ----------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def main():
    parser = argparse.ArgumentParser(description="train phy_byte on the lane model")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("folder", type=Path, nargs="?",
                        default=os.environ.get("LOGIC_TRAIN_DIR", ROOT / "build/logic_train"))
    parser.add_argument("--zq-only", action="store_true",
                        help="run the ZQ calibration step alone, no wake")
    arguments = parser.parse_args()

    json.loads(arguments.parameters.read_text())
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not installed")

    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = arguments.out.resolve()
    out.unlink(missing_ok=True)

    # the runner hands sys.path to the simulator's Python, and the bench runs from the
    # project root (python3 -m tests.rtl...), so the modules import by their package names
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=RTL + [str(ROOT / "tests/rtl/logic_tb.sv")], hdl_toplevel="logic_tb",
                 build_dir=folder / "sim", build_args=["-g2012"], timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    runner.test(hdl_toplevel="logic_tb", test_module="tests.rtl.logic_train_case", build_dir=folder / "sim",
                test_dir=folder, log_file=folder / "train.log", seed=1,
                extra_env={"LOGIC_TRAIN_PARAMETERS": str(arguments.parameters.resolve()),
                           "LOGIC_TRAIN_OUT": str(out),
                           "LOGIC_TRAIN_STEPS": "zq" if arguments.zq_only else "all"})

    if not out.exists():
        raise RuntimeError(f"training left no result; see {folder / 'train.log'}")
    result = json.loads(out.read_text())
    if not result.get("write_idle"):
        raise RuntimeError("write_data carried no word outside the bursts, so the idle byte "
                           "is unknown")
    if arguments.zq_only:
        print(f"logic ZQ calibration: codes {result['codes']}, {result['train_cycles']} clk "
              f"cycles, error {result['error']['step']}: {result['error']['cause']}")
    else:
        print(f"logic training: codes {result['codes']}, {result['train_cycles']} clk cycles, "
              f"wake {result['wake_cycles']} clk cycles ({result['wake_ns']:.0f} ns after "
              f"start-up), error {result['error']['step']}: {result['error']['cause']}")
        print(f"pin 0 bytes outside the bursts: "
              f"{', '.join(f'0x{value:02x}' for value in result['write_idle'])}")
    return 0 if result["error"]["step"] == "none" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"logic training failed: {error}", file=sys.stderr)
        sys.exit(1)
