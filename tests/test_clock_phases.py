# ----------------------------------------------------------------------------
# test_clock_phases.py : behavioural clock phases of the lane decks
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CASE = ROOT / "tests/cases/clock_phases_known.sp"
CLOCKS = ROOT / "benches/clock_phases.sp"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run(folder, clocks):
    deck = folder / CASE.name
    deck.write_text(CASE.read_text().replace("@@CLOCKS@@", str(clocks)))
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    return run(tmp_path_factory.mktemp("clocks"), CLOCKS)


def test_same_waveform_as_pulse_sources(values):
    for phase in (0, 90, 180, 270):
        assert values[f"gap{phase}"] < 1.0, phase           # mV


def test_second_rising_edges_at_their_phases(values):
    # mid-rise 25 ps into the edge, one period after the first
    for phase in (0, 90, 180, 270):
        expected = 1250e-12 + phase / 360 * 1250e-12 + 25e-12
        assert values[f"rise{phase}"] == pytest.approx(expected, abs=0.5e-12), phase


def test_high_time(values):
    # 575 ps flat plus half of each edge from mid-rise to mid-fall
    assert values["fall0"] - values["rise0"] == pytest.approx(625e-12, abs=0.5e-12)


def test_phase_low_before_its_first_edge(values):
    assert abs(values["high90"]) < 1e-3


def test_swapped_phases_are_caught(tmp_path):
    swapped = tmp_path / "swapped_clocks.sp"
    text = CLOCKS.read_text()
    text = text.replace("clock_phase(time, 312.5e-12)", "clock_phase(time, @@A@@)")
    text = text.replace("clock_phase(time, 937.5e-12)", "clock_phase(time, 312.5e-12)")
    swapped.write_text(text.replace("@@A@@", "937.5e-12"))
    values = run(tmp_path, swapped)
    assert values["gap90"] > 100 and values["gap270"] > 100


def test_missing_clock_file_fails(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, tmp_path / "no_such_clocks.sp")
