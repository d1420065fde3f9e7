"""Tests of the start-up measures on a synthetic ring that grows from enable."""

import numpy
import pytest

from bukit import startup


def growing_ring(enable, tau, stop=30e-9, frequency=1e9, peak=1.2, step=2e-12):
    time = numpy.arange(0, stop, step)
    grown = numpy.where(time < enable, 0.0, 1 - numpy.exp(-(time - enable) / tau))
    return time, peak * grown * numpy.sin(2 * numpy.pi * frequency * (time - enable))


def test_swing_time_follows_growth():
    print("swing time of a ring growing with tau 1 ns from 2 ns")
    time, difference = growing_ring(2e-9, 1e-9)
    swing = startup.swing_time(time, difference, 2e-9)
    # 90% of the envelope is reached at tau * ln(10), within one half period
    assert swing == pytest.approx(1e-9 * numpy.log(10), abs=0.5e-9)


def test_swing_time_tells_slow_from_fast():
    time, fast = growing_ring(2e-9, 0.5e-9)
    _, slow = growing_ring(2e-9, 2e-9)
    assert startup.swing_time(time, fast, 2e-9) < startup.swing_time(time, slow, 2e-9)
    assert startup.swing_time(time, slow, 2e-9) == pytest.approx(2e-9 * numpy.log(10), abs=0.5e-9)


def test_latched_ring_is_flagged():
    time = numpy.arange(0, 30e-9, 2e-12)
    stopped = numpy.full_like(time, 1.1)
    assert startup.latched(time, stopped, 1.8) == 1
    _, running = growing_ring(2e-9, 1e-9)
    assert startup.latched(time, running, 1.8) == 0


def test_in_phase_toggling_counts_as_latched():
    time = numpy.arange(0, 30e-9, 2e-12)
    # both sides move together, so the differential output only ripples
    ripple = 0.05 * numpy.sin(2 * numpy.pi * 1e9 * time)
    assert startup.latched(time, ripple, 1.8) == 1


def test_cmos_time_of_clock_that_starts_late():
    time = numpy.arange(0, 30e-9, 2e-12)
    clock = numpy.where((time > 6e-9) & ((time * 1e9) % 1.0 < 0.5), 1.8, 0.0)
    cmos = startup.cmos_time(time, clock, 1.8, 2e-9)
    assert cmos == pytest.approx(4e-9, abs=0.1e-9)


def test_cmos_time_is_none_for_stuck_clock():
    time = numpy.arange(0, 30e-9, 2e-12)
    assert startup.cmos_time(time, numpy.zeros_like(time), 1.8, 2e-9) is None


def test_settle_time_of_falling_bias():
    time = numpy.arange(0, 30e-9, 2e-12)
    bias = numpy.where(time < 2e-9, 1.2, 0.8 + 0.4 * numpy.exp(-(time - 2e-9) / 1e-9))
    assert startup.settle_time(time, bias, 2e-9) == pytest.approx(1e-9 * numpy.log(10), rel=0.02)


def test_antiphase_ratio_tells_modes_apart():
    from bukit import ramp
    print("antiphase and in-phase rings")
    time = numpy.arange(0, 30e-9, 2e-12)
    phase = numpy.sin(2 * numpy.pi * 1e9 * time)
    high = 0.1 + 1.4 * (phase > 0) * phase
    low = 0.1 + 1.4 * (phase < 0) * -phase
    assert ramp.antiphase_ratio(time, high, low) == pytest.approx(1.0, abs=0.01)
    assert ramp.antiphase_ratio(time, high, high) == pytest.approx(0.0, abs=0.01)
