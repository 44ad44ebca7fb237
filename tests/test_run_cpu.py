# ----------------------------------------------------------------------------
# test_run_cpu.py : CPU seconds of each batch run, runs overlapping
# ----------------------------------------------------------------------------

import subprocess
import sys
import threading
from pathlib import Path

import pytest

from spicebench import ngspice

ROOT = Path(__file__).resolve().parent.parent

BURN = "import time\nwhile time.process_time() < {seconds}:\n    pass\n"


def burn(folder, name, seconds):
    log = folder / f"{name}.log"
    process = subprocess.Popen([sys.executable, "-c", BURN.format(seconds=seconds)])
    return ngspice.reap(process, 60, log)


def test_overlapping_runs_keep_their_own_cpu(tmp_path):
    runs = [threading.Thread(target=burn, args=(tmp_path, name, seconds))
            for name, seconds in (("short", 0.3), ("long", 0.9))]
    for run in runs:
        run.start()
    for run in runs:
        run.join()
    short = ngspice.cpu_seconds(tmp_path, "short")
    long = ngspice.cpu_seconds(tmp_path, "long")
    assert 0.3 <= short < 0.55                     # interpreter start-up comes on top
    assert 0.9 <= long < 1.2


def test_exit_code_is_returned(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    assert ngspice.reap(process, 60, tmp_path / "three.log") == 3


def test_run_past_its_time_out_fails(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    with pytest.raises(ngspice.SimulationError, match="no result within"):
        ngspice.reap(process, 0.5, tmp_path / "slow.log")
    assert process.returncode is not None


def test_run_never_made_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no finished run"):
        ngspice.cpu_seconds(tmp_path, "never")
