"""The controller's decision rule under charge noise"""

import random

import pytest

from jorum_spark import rule


def test_noiseless_rule_keeps_the_code_above_the_target():
    print("trimming noiseless pixels")
    # Counts of 0 and 64 sum to 64, so the tie keeps the lower code, 0 to 1 LSB high
    mean, rms = rule.mean_offset(0.0, pixels=400)
    assert mean == pytest.approx(0.5, abs=0.05)
    assert rms == pytest.approx(1 / 12 ** 0.5, abs=0.03)


def test_noisy_rule_is_centred():
    print("trimming pixels with 1 LSB of charge noise")
    mean, _ = rule.mean_offset(1.0, pixels=1500)
    assert abs(mean) < 0.05


def test_search_direction():
    # A pixel 5.2 LSB high needs code 5, a swapped sign would give 4 or 11
    rng = random.Random(1)
    assert rule.trim(5.2, 0.0, rng) == 5
    assert rule.trim(5.8, 0.0, rng) == 5
    assert rule.trim(6.2, 0.0, rng) == 6


def test_nearer_code_with_noise():
    # 5.9 LSB high: code 6 lies 0.1 LSB below the target and code 5 0.9 above
    rng = random.Random(2)
    picks = [rule.trim(5.9, 0.5, rng) for _ in range(200)]
    assert picks.count(6) > 150


def test_bad_input_fails():
    with pytest.raises(ValueError):
        rule.mean_offset(-1.0)
    with pytest.raises(ValueError):
        rule.mean_offset(1.0, pixels=0)
