# ----------------------------------------------------------------------------
# test_prbs.py : PRBS7 generator tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from spicebench.prbs import prbs7


def test_first_bits_from_all_ones():
    # register 1111111 feeds back b6^b5 = 0 six times, then 1000000 gives 1,
    # then five zeros shift the one up to bit 5, which gives 1 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(14).tolist() == expected


def test_type_and_length():
    bits = prbs7(152)
    assert bits.dtype == np.uint8
    assert bits.shape == (152,)
    assert prbs7(0).size == 0


def test_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])


def test_balance_and_runs():
    bits = prbs7(127)
    assert int(bits.sum()) == 64
    doubled = np.concatenate((bits, bits))
    runs = {0: 0, 1: 0}
    length = 1
    for previous, current in zip(doubled[:-1], doubled[1:]):
        length = length + 1 if current == previous else 1
        runs[int(current)] = max(runs[int(current)], length)
    assert runs == {0: 6, 1: 7}


def test_seed_moves_the_phase():
    reference = prbs7(254)
    other = prbs7(127, seed=0x01)
    assert not np.array_equal(other, reference[:127])
    assert any(np.array_equal(other, reference[shift:shift + 127]) for shift in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 0x80 | 0x7F, 1.5, None, True])
def test_bad_seed_rejected(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("n", [-1, 2.5, "8", None])
def test_bad_length_rejected(n):
    with pytest.raises(ValueError):
        prbs7(n)
