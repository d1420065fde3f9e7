"""Tests of the pushing slope and the trim search."""

import pytest

from bukit import pushing, trim


def test_pushing_of_linear_supply_law():
    print("pushing of a ring that gains 1% per 100 mV")
    supplies = [1.70, 1.75, 1.80, 1.85, 1.90]
    frequencies = [1e9 * (1 + 0.1 * (supply - 1.8)) for supply in supplies]
    assert pushing.steepest(supplies, frequencies) == pytest.approx(1.0, rel=1e-6)


def test_pushing_takes_steepest_step_of_either_sign():
    supplies = [1.70, 1.75, 1.80, 1.85, 1.90]
    falling_last = [1.000e9, 1.001e9, 1.002e9, 1.003e9, 0.990e9]
    falling_first = [0.990e9, 1.003e9, 1.002e9, 1.001e9, 1.000e9]
    assert pushing.steepest(supplies, falling_last) == pytest.approx(0.013e9 / 0.05 * 0.1 / 1.002e9 * 100)
    assert pushing.steepest(supplies, falling_first) == pytest.approx(0.013e9 / 0.05 * 0.1 / 1.002e9 * 100)


def test_pushing_refuses_a_stopped_ring():
    with pytest.raises(ValueError):
        pushing.steepest([1.7, 1.8, 1.9], [1e9, 0.0, 1e9])
    with pytest.raises(ValueError):
        pushing.steepest([1.7, 1.9], [1e9, 1e9])
    with pytest.raises(ValueError):
        pushing.steepest([1.9, 1.8, 1.7], [1e9, 1e9, 1e9])


def test_secant_step_lands_on_a_linear_law():
    law = lambda vctrl: 2e9 * (vctrl - 0.4)
    points = [(0.9, law(0.9)), (0.95, law(0.95))]
    assert trim.next_guess(points) == pytest.approx(0.9)
    points = [(0.7, law(0.7)), (1.2, law(1.2))]
    assert trim.next_guess(points) == pytest.approx(0.9)


def test_secant_step_moves_up_from_a_ring_too_slow_to_read():
    assert trim.next_guess([(0.9, 0.0)]) == pytest.approx(1.1)
    assert trim.next_guess([(0.9, 0.8e9)]) == pytest.approx(1.0)


def test_secant_step_never_returns_below_a_ring_too_slow_to_read():
    # a 2 GHz ring at 0.9 V whose guessed step lands below 0.6 V, where a 20 ns run reads 0
    points = [(0.6, 0.0), (0.9, 2.0e9)]
    assert trim.next_guess(points) == pytest.approx(0.75)
    assert trim.next_guess(list(reversed(points))) == pytest.approx(0.75)
    # ff_hot: 1.36 GHz at 0.9 V and read as 0 at 0.5424 V
    assert trim.next_guess([(0.9, 1.3576e9), (0.5424, 0.0)]) == pytest.approx(0.7212)


def test_secant_step_from_a_fast_ring_moves_down():
    assert trim.next_guess([(0.9, 1.5e9)]) == pytest.approx(0.65)


def test_first_guess_by_corner():
    print("first guesses of a search")
    assert trim.first_guess("ss_cold") == pytest.approx(1.0978)
    assert trim.first_guess("ff_hot") == pytest.approx(0.8825)
    assert trim.first_guess("ff_low_supply_hot") == trim.FIRST_GUESS
