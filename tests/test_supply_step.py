"""Tests of the supply step bench's period deviations."""

import numpy
import pytest

from bukit import supply_step

MOMENTS = supply_step.steps()
STOP = supply_step.STOP


def synthetic_edges(deviations, settled=1.0e-9, lasting=3e-9, stop=STOP):
    """Edges whose period leaves settled by deviations[i] (a fraction) for lasting after moment i."""
    edges = [0.5e-9]
    while edges[-1] < stop - settled:
        moment = edges[-1]
        period = settled
        for start, deviation in zip(MOMENTS, deviations):
            if start <= moment < start + lasting:
                period = settled * (1 + deviation)
        edges.append(moment + period)
    return numpy.array(edges)


def test_worst_up_and_down_in_both_orders():
    print("up step worse than down step, then down step worse than up step")
    up_worse = supply_step.deviations(synthetic_edges([-0.07, 0.03, 0.05, -0.02]), MOMENTS, STOP)
    assert up_worse["settled_ps"] == pytest.approx(1000, rel=1e-9)
    assert up_worse["up_pct"] == pytest.approx(-7)
    assert up_worse["up_return_pct"] == pytest.approx(3)
    assert up_worse["down_pct"] == pytest.approx(5)
    assert up_worse["down_return_pct"] == pytest.approx(-2)
    assert up_worse["worst_pct"] == pytest.approx(7)

    down_worse = supply_step.deviations(synthetic_edges([-0.03, 0.02, 0.09, -0.04]), MOMENTS, STOP)
    assert down_worse["up_pct"] == pytest.approx(-3)
    assert down_worse["down_pct"] == pytest.approx(9)
    assert down_worse["worst_pct"] == pytest.approx(9)


def test_worst_is_taken_over_the_return_steps_too():
    print("the returns to nominal deviate more than the steps away from it")
    first = supply_step.deviations(synthetic_edges([0.02, -0.06, -0.01, 0.045]), MOMENTS, STOP)
    assert first["up_return_pct"] == pytest.approx(-6)
    assert first["down_return_pct"] == pytest.approx(4.5)
    assert first["worst_pct"] == pytest.approx(6)
    last = supply_step.deviations(synthetic_edges([0.02, -0.045, -0.01, 0.06]), MOMENTS, STOP)
    assert last["worst_pct"] == pytest.approx(6)


def test_settled_period_is_read_before_the_first_step():
    values = supply_step.deviations(synthetic_edges([0.04, 0, 0, 0], settled=0.8e-9), MOMENTS, STOP)
    assert values["settled_ps"] == pytest.approx(800, rel=1e-9)
    assert values["worst_pct"] == pytest.approx(4)


def test_quiet_supply_gives_no_deviation():
    values = supply_step.deviations(synthetic_edges([0, 0, 0, 0]), MOMENTS, STOP)
    assert values["worst_pct"] == pytest.approx(0, abs=1e-6)


def test_stopped_clock_is_told_apart():
    print("a clock that stops 3 ns after the up step")
    edges = synthetic_edges([0.05, 0, 0, 0])
    stopped = edges[edges < MOMENTS[0] + 3e-9]
    with pytest.raises(supply_step.ClockStopped):
        supply_step.deviations(stopped, MOMENTS, STOP)


def test_garbled_or_short_input_fails():
    edges = synthetic_edges([0.05, 0, -0.05, 0])
    for garbled in (edges[edges < 16e-9], numpy.array([]), numpy.flip(edges)):
        with pytest.raises(ValueError) as raised:
            supply_step.deviations(garbled, MOMENTS, STOP)
        assert not isinstance(raised.value, supply_step.ClockStopped)
    broken = edges.copy()
    broken[30] = numpy.inf
    with pytest.raises(ValueError, match="finite"):
        supply_step.deviations(broken, MOMENTS, STOP)
    with pytest.raises(ValueError):
        supply_step.deviations(edges, MOMENTS[:3], STOP)
    with pytest.raises(ValueError):
        supply_step.deviations(edges, list(reversed(MOMENTS)), STOP)


def test_supply_steps_up_back_down_and_back():
    text = supply_step.supply(1.8)
    lines = text.splitlines()
    assert lines[0] == "Vsupply vdd_dc 0 {vdd}"
    assert lines[1].startswith("Vstep vdd_source vdd_dc PWL(")
    words = lines[1][lines[1].index("(") + 1:-1].split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    assert times == pytest.approx([0, 20, 20.1, 30, 30.1, 40, 40.1, 50, 50.1])
    assert levels == pytest.approx([0, 0, 0.1, 0.1, 0, 0, -0.1, -0.1, 0])
