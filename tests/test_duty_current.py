"""Tests of the ring crossing level and the mean supply current."""

import numpy
import pytest

from bukit import current, duty


def test_crossing_level_of_low_crossing_ring():
    print("crossing level of two antiphase outputs that cross at 0.3 V")
    time = numpy.arange(0, 20e-9, 1e-12)
    phase = numpy.sin(2 * numpy.pi * 1e9 * time)
    positive = 0.3 + 0.6 * phase
    negative = 0.3 - 0.6 * phase
    assert duty.crossing_level(time, positive, negative, 2e-9) == pytest.approx(0.3, abs=1e-3)


def test_crossing_level_needs_crossings():
    time = numpy.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        duty.crossing_level(time, numpy.ones_like(time), numpy.zeros_like(time), 2e-9)


def test_mean_current_over_whole_periods():
    print("mean of a current that pulses 8 mA for a quarter of each period")
    time = numpy.arange(0, 20e-9, 1e-12)
    clock = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 1e9 * time)
    pulses = numpy.where((time * 1e9) % 1.0 < 0.25, -8e-3, 0.0)
    assert current.mean_current(time, pulses, clock, 0.9, 2e-9) == pytest.approx(-2e-3, rel=0.01)


def test_mean_current_needs_a_clock():
    time = numpy.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        current.mean_current(time, numpy.zeros_like(time), numpy.zeros_like(time), 0.9, 2e-9)
