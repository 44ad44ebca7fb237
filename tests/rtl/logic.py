#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py : logic bench, closed-loop cases and reset test
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


class BenchError(RuntimeError):
    """The logic bench could not run."""


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("LOGIC_DIR")
                  or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


# ============================================================================
# Closed-loop cases in cocotb
# ============================================================================

def run_cases(folder, testcase=None, extra_env=None):
    """Build phy_byte for Icarus and run the cases; returns the ledger records."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    from cocotb_tools.runner import get_runner

    results = folder / "results.json"
    results.unlink(missing_ok=True)
    (folder / "logic_shared.json").unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=RTL + [str(ROOT / "tests/rtl/logic_tb.sv")], hdl_toplevel="logic_tb", build_dir=folder / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    # the runner hands sys.path to the simulator's Python, and the bench runs from the
    # project root (python3 -m tests.rtl...), so the modules import by their package names
    environment = {
        "LOGIC_RESULTS": str(results),
        "LOGIC_SHARED": str(folder / "logic_shared.json"),
    }
    environment.update(extra_env or {})
    report = runner.test(hdl_toplevel="logic_tb", test_module="tests.rtl.logic_cases", testcase=testcase,
                         build_dir=folder / "sim", test_dir=folder, extra_env=environment,
                         log_file=folder / "cases.log", seed=1)
    if not results.exists():
        raise BenchError(f"no case results; see {folder / 'cases.log'}")
    records = json.loads(results.read_text())

    # a test that cocotb failed, for example on an error in the bench DRAM, fails a check
    for test in ElementTree.parse(report).getroot().iter("testcase"):
        if test.find("failure") is not None or test.find("error") is not None:
            records.append({"case": test.get("name"), "crashed": "failed in cocotb",
                            "checks": [{"name": "cocotb test passed", "passed": False,
                                        "detail": "see cases.log"}], "figures": {}})
    return records


# ============================================================================
# Reset test in Icarus
# ============================================================================

def run_reset_test(folder, design=RTL):
    image = folder / "reset_tb"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *design,
                            str(ROOT / "tests/rtl/logic_reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"reset test did not build:\n{build.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          cwd=folder, timeout=300)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    checked = re.search(r"^outputs_checked = (\d+)$", done.stdout, re.M)
    in_reset = re.search(r"^samples_in_reset = (\d+)$", done.stdout, re.M)
    if (done.returncode or not found or not checked or not in_reset or int(checked[1]) == 0
            or int(in_reset[1]) == 0):
        raise BenchError(f"reset test did not finish:\n{done.stdout[-2000:]}")
    return int(found[1]), int(checked[1]), int(in_reset[1])


# ============================================================================
# Figures
# ============================================================================

def main(argv):
    """All cases and the reset test, or with --cases A,B only those cases."""
    folder = run_folder()
    chosen = None
    if argv:
        if len(argv) != 2 or argv[0] != "--cases" or not argv[1]:
            raise BenchError(f"arguments {argv!r}: give none, or --cases NAME,NAME")
        chosen = argv[1].split(",")
    records = run_cases(folder, testcase=chosen)
    if chosen is not None:
        missing = sorted(set(chosen) - {record["case"] for record in records})
        if missing:
            raise BenchError(f"no result for {', '.join(missing)}")
        unknown = checked = in_reset = None
    else:
        unknown, checked, in_reset = run_reset_test(folder)

    failures = 0
    crashed = []
    misses = []
    for record in records:
        failed = [check for check in record["checks"] if not check["passed"]]
        if record["crashed"]:
            crashed.append(record["case"])
        print(f"case {record['case']}: {len(record['checks']) - len(failed)} of "
              f"{len(record['checks'])} checks pass")
        for check in failed:
            if check.get("miss"):
                misses.append(f"{record['case']}: {check['name']}: {check['detail']}")
            else:
                failures += 1
                print(f"    FAIL {check['name']}: {check['detail']}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if chosen is None:
        print(f"reset test: {checked} output bits checked at {in_reset} samples in reset and "
              f"after it")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    # listed misses are known failures, kept in the cases and not counted above
    print(f"listed misses failing: {len(misses)}")
    for miss in misses:
        print(f"    MISS {miss}")
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    if chosen is None:
        print(f"unknown_outputs = {unknown}")
    # a case that raised counts as a failed check, with its traceback in cases.log
    if crashed:
        print(f"cases that raised: {', '.join(crashed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
