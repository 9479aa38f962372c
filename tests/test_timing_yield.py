"""Timing-yield equations"""
import math
import statistics
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import timing_yield as model  # noqa: E402


def test_normal_tail_known_points():
    assert model.normal_tail(0) == pytest.approx(0.5)
    assert model.normal_tail(1.6448536269514722) == pytest.approx(0.05, rel=1e-9)
    assert model.normal_tail(-1) == pytest.approx(0.8413447460685429, rel=1e-12)
    # Far tail stays finite instead of rounding to zero
    assert model.normal_tail(10) == pytest.approx(7.619853024160525e-24, rel=1e-9)


@pytest.mark.parametrize("degrees, lower", [(99, 77.0463), (29, 17.7084), (199, 167.3613)])
def test_chi_square_lower_point(degrees, lower):
    # Lower 5% points from the chi-square table
    assert model.chi_square_lower(degrees) == pytest.approx(lower, rel=1e-3)


def test_sigma_bound_lies_above_the_sample_sigma_by_the_table_factor():
    values = [1.0 + 0.1 * ((index * 37) % 100 - 49.5) / 29.0 for index in range(100)]
    factor = math.sqrt(99 / 77.0463)
    assert model.sigma_upper(values) == pytest.approx(statistics.stdev(values) * factor, rel=1e-3)


def test_known_gaussian_delay_miss():
    # Mean 1 ns, sample sigma 0.1 ns, D at 1.3 ns
    delays = [1.0 + 0.1 * sign for sign in (-1, 1) * 50]
    sigma = statistics.stdev(delays) * math.sqrt(99 / model.chi_square_lower(99))
    expected = model.normal_tail(0.3 / sigma)
    assert model.miss_from_delay(delays, 1.3) == pytest.approx(expected, rel=1e-12)
    # Half the margin gives a far larger miss, so a factor of 2 shows
    assert model.miss_from_delay(delays, 1.15) > 10 * model.miss_from_delay(delays, 1.3)


def test_published_example_without_spares():
    # 256 by 256 cells at 99% timing yield need each cell to pass with 0.99 ** (1 / 65536)
    cell_pass = 0.99 ** (1 / 65536)
    assert model.array_yield(1 - cell_pass, 256, 256, 0) == pytest.approx(0.99, rel=1e-9)


def test_equation_against_a_hand_worked_case():
    # q = 0.01, two rows, two columns and one spare:
    # column pass g = 0.99^2 = 0.9801
    # Y = g^3 + 3 (1 - g) g^2 = 0.941480149 + 0.057347582 = 0.998827731
    assert model.array_yield(0.01, 2, 2, 1) == pytest.approx(0.998827731, abs=1e-9)
    assert model.array_yield(0.01, 2, 2, 0) == pytest.approx(0.99 ** 4, rel=1e-12)


def test_spare_raises_the_yield_of_the_macro_array():
    miss = 1e-4
    assert model.array_yield(miss, 32, 16, 1) > model.array_yield(miss, 32, 16, 0)
    assert model.array_yield(miss, 32, 16, 0) == pytest.approx((1 - miss) ** 512, rel=1e-12)


def test_model_delay_of_a_known_cell():
    # 50 fF over 0.1 V at 10 uA is 0.5 ns, after a 0.2 ns wordline rise
    assert model.model_delays([10.0, 5.0], [0.2, 0.2], 50.0, 0.1) == pytest.approx([0.7, 1.2])


def test_cell_miss_takes_the_larger_when_current_is_worse():
    delays = [1.0 + 0.01 * (index % 2) for index in range(100)]
    currents = [5.0 + 2.0 * (index % 2) for index in range(100)]
    by_delay = model.miss_from_delay(delays, 1.5)
    by_current = model.miss_from_current(currents, 50 * 0.1 / (1.5 - 0.1))
    assert by_current > by_delay
    assert model.cell_miss(delays, currents, 1.5, 50, 0.1, 0.1) == pytest.approx(by_current)


def test_cell_miss_takes_the_larger_when_delay_is_worse():
    delays = [1.0 + 0.4 * (index % 2) for index in range(100)]
    currents = [20.0 + 0.01 * (index % 2) for index in range(100)]
    by_delay = model.miss_from_delay(delays, 1.5)
    by_current = model.miss_from_current(currents, 50 * 0.1 / (1.5 - 0.1))
    assert by_delay > by_current
    assert model.cell_miss(delays, currents, 1.5, 50, 0.1, 0.1) == pytest.approx(by_delay)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [1.0, "1.2"], [1.0, float("inf")]])
def test_garbled_samples_fail(values):
    with pytest.raises(model.ModelError):
        model.sigma_upper(values)


def test_negative_current_fails():
    with pytest.raises(model.ModelError):
        model.miss_from_current([5.0, -5.0, 6.0], 1.0)


def test_unequal_sample_lists_fail():
    with pytest.raises(model.ModelError):
        model.model_delays([5.0, 6.0], [0.1], 50.0, 0.1)


def test_wordline_longer_than_the_sense_time_fails():
    with pytest.raises(model.ModelError):
        model.cell_miss([1.0, 1.1], [5.0, 6.0], 0.1, 50.0, 0.1, 0.4)


def test_miss_outside_zero_to_one_fails():
    with pytest.raises(model.ModelError):
        model.array_yield(1.5, 32, 16, 1)
