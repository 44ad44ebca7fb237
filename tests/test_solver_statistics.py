# ----------------------------------------------------------------------------
# test_solver_statistics.py : time points and iterations from ngspice logs
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from spicebench import ngspice

ROOT = Path(__file__).resolve().parent.parent

CASE = (ROOT / "tests" / "cases" / "rusage_burst.log").read_text()


def test_known_log():
    counts = ngspice.solver_statistics(CASE)
    assert counts == {"iterations": 6338, "transient_iterations": 6043,
                      "accepted_points": 1464, "rejected_points": 68}


def test_last_point_line_is_not_taken_for_the_run():
    # "Transient iterations for the last time point = 0" must not count as a second run
    counts = ngspice.solver_statistics(CASE)
    assert counts["transient_iterations"] == 6043


@pytest.mark.parametrize("line", ["Accepted timepoints = 1464", "Transient iterations = 6043",
                                  "Total iterations = 6338", "Rejected timepoints = 68"])
def test_missing_count_fails(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.solver_statistics(CASE.replace(line, ""))


def test_two_runs_fail():
    with pytest.raises(ngspice.SimulationError):
        ngspice.solver_statistics(CASE + CASE)


def test_garbled_count_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.solver_statistics(CASE.replace("Accepted timepoints = 1464",
                                               "Accepted timepoints = 1,464"))


def test_swapped_counts_fail():
    # more accepted points than iterations cannot come from one run
    swapped = CASE.replace("Transient iterations = 6043", "Transient iterations = 1464")
    swapped = swapped.replace("Accepted timepoints = 1464", "Accepted timepoints = 6043")
    with pytest.raises(ngspice.SimulationError):
        ngspice.solver_statistics(swapped)


def test_empty_log_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.solver_statistics("")
