# ----------------------------------------------------------------------------
# test_gate_alignment.py : gate launch and the bench DRAM's read alignment
# ----------------------------------------------------------------------------

import pytest

from model import blocks, parameters


def test_alignment_known_answer():
    # 17 tCK to the DRAM's first toggling edge, the gate opening 18.6 ns after the command
    gate = parameters.read_gate({"open_after_command_ps": 18600.0, "launch_ps": 3850.0})
    assert gate["read_alignment_ps"] == pytest.approx(17 * 1250.0 - 18600.0)
    assert gate["launch_ps"] == 3850.0


def test_later_opening_gives_smaller_alignment():
    early = parameters.read_gate({"open_after_command_ps": 18000.0})["read_alignment_ps"]
    late = parameters.read_gate({"open_after_command_ps": 19000.0})["read_alignment_ps"]
    assert early - late == pytest.approx(1000.0)


@pytest.mark.parametrize("edge_ns", [2.6, 3.9, 10.1, 20.6])
def test_launch_lands_in_the_first_cycle_after_reset(edge_ns):
    launch = blocks.gate_launch([edge_ns * 1e-9])
    assert blocks.RESET_RELEASE + blocks.TCK <= launch < blocks.RESET_RELEASE + 2 * blocks.TCK
    cycles = (edge_ns * 1e-9 - launch) / blocks.TCK
    assert cycles == pytest.approx(round(cycles))


def test_launch_takes_the_first_edge():
    assert blocks.gate_launch([3.9e-9, 8.9e-9]) == pytest.approx(3.9e-9)
    assert blocks.gate_launch([3.6e-9, 8.9e-9]) == pytest.approx(3.6e-9)


def test_missing_opening_fails():
    with pytest.raises(KeyError):
        parameters.read_gate({"launch_ps": 3850.0})
