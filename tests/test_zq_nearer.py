# ----------------------------------------------------------------------------
# test_zq_nearer.py : the zq bench's nearer-code judging
# ----------------------------------------------------------------------------

import pytest

from benches import zq as zq_bench

VDDQ = 1.2


def units(pd_ohm, odt_ohm):
    return {"pd_ohm_0v6": pd_ohm, "odt_ohm_0v6": odt_ohm}


def test_pull_down_nearer_code_either_side():
    # pad node 600 mV at 240 ohm; 236 ohm is nearer than 250, 246 nearer than 230
    below = units([300.0, 250.0, 236.0, 200.0], [240.0] * 4)
    above = units([300.0, 246.0, 230.0, 200.0], [240.0] * 4)
    assert zq_bench.nearer_codes(below, VDDQ, 0.0, 2)[0] == 2
    assert zq_bench.nearer_codes(above, VDDQ, 0.0, 1)[0] == 1


def test_pull_up_nearer_code_at_the_loops_pull_down():
    table = units([300.0, 240.0, 200.0], [260.0, 245.0, 232.0, 210.0])
    assert zq_bench.nearer_codes(table, VDDQ, 0.0, 1)[1] == 1
    assert zq_bench.nearer_codes(table, VDDQ, 0.0, 2)[1] == 3


def test_offset_moves_the_nearer_code():
    table = units([300.0, 244.0, 236.0, 200.0], [240.0] * 4)
    assert zq_bench.nearer_codes(table, VDDQ, 0.0, 1)[0] in (1, 2)
    assert zq_bench.nearer_codes(table, VDDQ, 3.0, 1)[0] == 1
    assert zq_bench.nearer_codes(table, VDDQ, -3.0, 1)[0] == 2


def test_misses_count_each_code():
    assert zq_bench.nearer_misses((14, 15), (14, 15)) == 0
    assert zq_bench.nearer_misses((15, 15), (14, 15)) == 1
    assert zq_bench.nearer_misses((14, 16), (14, 15)) == 1
    assert zq_bench.nearer_misses((15, 16), (14, 15)) == 2


def test_garbled_input_fails():
    with pytest.raises(zq_bench.BenchError):
        zq_bench.nearer_misses((14,), (14, 15))
    with pytest.raises(zq_bench.BenchError):
        zq_bench.nearer_codes(units([240.0], [240.0]), VDDQ, 0.0, 5)
