import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from stable_range import largest_kicks, stable_span  # noqa: E402
from ophrel.waves import WaveError  # noqa: E402

LEVELS = np.round(np.arange(-1.0, 1.0001, 0.1), 1)


def errors_outside(low, high):
    return np.where((LEVELS >= low - 1e-9) & (LEVELS <= high + 1e-9), 0.001, 0.3)


def test_span_is_the_run_around_zero():
    assert stable_span(LEVELS, errors_outside(-0.7, 0.8)) == (-0.7, 0.8)
    assert stable_span(LEVELS, errors_outside(-0.8, 0.7)) == (-0.8, 0.7)


def test_a_converting_island_beyond_a_failure_does_not_count():
    errors = errors_outside(-0.5, 0.5)
    errors[LEVELS == 0.9] = 0.001
    assert stable_span(LEVELS, errors) == (-0.5, 0.5)


def test_the_tolerance_is_inclusive_and_tight():
    errors = errors_outside(-0.5, 0.5)
    errors[LEVELS == 0.6] = 0.01
    errors[LEVELS == -0.6] = 0.0101
    assert stable_span(LEVELS, errors) == (-0.5, 0.6)


def test_bad_sweeps_fail():
    with pytest.raises(WaveError, match="zero"):
        stable_span(LEVELS, np.full(len(LEVELS), 0.3))
    with pytest.raises(WaveError, match="rise"):
        stable_span(LEVELS[::-1], errors_outside(-0.5, 0.5))
    with pytest.raises(WaveError, match="finite"):
        stable_span(LEVELS, np.where(LEVELS == 0.3, np.nan, 0.001))
    with pytest.raises(WaveError, match="zero"):
        stable_span(LEVELS + 0.05, errors_outside(-0.5, 0.5))


def test_kicks_take_the_larger_side_in_full_scale():
    kicks = {}
    largest_kicks("int1_clip", {"kick_pos_v": 0.04, "kick_neg_v": 0.052}, 1.0, kicks)
    largest_kicks("int2_clip", {"kick_pos_v": 0.009, "kick_neg_v": 0.002}, 1.0, kicks)
    largest_kicks("ota1_gain", {"dc_gain_db": 73.5}, 1.0, kicks)
    assert kicks == pytest.approx({"int1_clip": 0.13, "int2_clip": 0.0225})
