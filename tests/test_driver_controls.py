# ----------------------------------------------------------------------------
# test_driver_controls.py : bench DRAM controls as behavioural sources
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import lane

ROOT = Path(__file__).resolve().parent.parent

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
BITS = [1, 0, 0, 1, 0, 1, 1, 0]
T_FIRST = 2e-9


def run(folder, body, measures):
    deck = folder / "controls.sp"
    deck.write_text("bench driver controls\n" + body +
                    ".tran 1p 9n 0 1p\n.control\nset num_threads=1\nrun\n" + measures +
                    "\n.endc\n.end\n")
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    control = [(T_FIRST + n * lane.UI, 0.0 if bit else 1.0) for n, bit in enumerate(BITS)]
    points = lane.steps(control, 0.0, lane.EDGE)
    body = (lane.control_source("dqc", points) +
            f"vref_dqc ref_dqc 0 {lane.pwl(points)}\n" +
            "rl dqc 0 1meg\nrr ref_dqc 0 1meg\n")
    measures = ("let gap = 1e3 * maximum(abs(v(dqc) - v(ref_dqc)))\nprint gap\n"
                "meas tran on1 when v(dqc)=0.5 rise=1\nmeas tran off1 when v(dqc)=0.5 fall=1\n"
                "meas tran on2 when v(dqc)=0.5 rise=2")
    return run(tmp_path_factory.mktemp("controls"), body, measures)


def test_same_waveform_as_pwl_source(values):
    assert values["gap"] < 1.0                                  # mV


def test_pull_down_on_for_each_zero_bit(values):
    # bits 1 and 2 are zeros, bit 4 the next; mid-edge 40 ps into each 80 ps edge
    assert values["on1"] == pytest.approx(T_FIRST + 1 * lane.UI + 40e-12, abs=0.5e-12)
    assert values["off1"] == pytest.approx(T_FIRST + 3 * lane.UI + 40e-12, abs=0.5e-12)
    assert values["on2"] == pytest.approx(T_FIRST + 4 * lane.UI + 40e-12, abs=0.5e-12)


def test_garbled_control_fails(tmp_path):
    text = lane.control_source("dqc", [(0.0, 0.0), (1e-9, 1.0)]).replace("pwl(", "pwl((")
    with pytest.raises(AssertionError):
        run(tmp_path, text + "rl dqc 0 1meg\n", "print v(dqc)")
