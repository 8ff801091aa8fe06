"""Count of updates with rep_valid high and the replica beyond the limit (model.wrong_bins)."""

import math

import pytest

from model import wrong_bins

LIMIT = 15e-12


def test_known_count_and_worst():
    samples = [(1, 2e-12), (1, 16e-12), (0, 40e-12), (1, -20e-12), (1, 15e-12), (1, 15.1e-12)]
    count, worst = wrong_bins(samples, LIMIT)
    # 16, -20 and 15.1 ps while valid; 40 ps is not valid and 15 ps is on the limit
    assert count == 3
    assert worst == pytest.approx(20e-12)


def test_worst_in_both_orders():
    assert wrong_bins([(1, 3e-12), (1, -9e-12)], LIMIT)[1] == pytest.approx(9e-12)
    assert wrong_bins([(1, -9e-12), (1, 3e-12)], LIMIT)[1] == pytest.approx(9e-12)


def test_grace_leaves_out_the_first_updates():
    samples = [(1, 50e-12), (1, 50e-12), (1, 30e-12), (1, 1e-12)]
    assert wrong_bins(samples, LIMIT, grace=2) == (1, pytest.approx(30e-12))
    assert wrong_bins(samples, LIMIT, grace=0)[0] == 3


def test_limit_scales_the_count():
    samples = [(1, 10e-12), (1, 25e-12)]
    assert wrong_bins(samples, LIMIT)[0] == 1
    assert wrong_bins(samples, 2 * LIMIT)[0] == 0
    assert wrong_bins(samples, LIMIT / 2)[0] == 2


@pytest.mark.parametrize("sample", [(1, math.nan), (2, 1e-12), (1, None), (1,), "1,2e-12", (1, True)])
def test_garbled_sample_fails(sample):
    with pytest.raises(ValueError):
        wrong_bins([(1, 1e-12), sample], LIMIT)
