"""Tests of the ring crossing level and the mean supply current."""

import numpy
import pytest

from bukit import current, duty, trim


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


def converter_waves(leaks, vring=1.6, period=1e-9, stop=20e-9, step=1e-12):
    """Waveforms of a running converter: rails that swing 0 to vring in antiphase, each predriver
    passing its leak while its rail rests high and 200 uA while the rail moves, and a clk driver
    drawing 1 mA on average."""
    time = numpy.arange(0, stop, step)
    phase = (time / period) % 1.0
    rising = numpy.clip((phase - 0.0) / 0.05, 0, 1)
    falling = numpy.clip((phase - 0.5) / 0.05, 0, 1)
    rail1 = vring * (rising - falling)
    rail2 = vring - rail1
    moving = ((phase < 0.05) | ((phase >= 0.5) & (phase < 0.55)))
    waves = {"time": time, "v(xdut.vring)": numpy.full_like(time, vring), "v(xdut.xconv.rail1)": rail1,
             "v(xdut.xconv.rail2)": rail2, "v(clk)": 0.9 + 0.9 * numpy.sin(2 * numpy.pi * time / period)}
    for device in trim.VDD_STAGES:
        waves[trim.stage_probe(device).lower()] = numpy.zeros_like(time)
    for (device, rail), leak in zip(trim.PREDRIVERS, leaks):
        held = waves[rail] >= vring - 0.001
        waves[trim.stage_probe(device).lower()] = numpy.where(moving, 200e-6, numpy.where(held, leak, 1e-12))
    waves[trim.stage_probe("xmpd").lower()] = numpy.full_like(time, 1e-3)
    return waves


def test_predriver_leak_is_the_worst_of_the_two_in_both_orders():
    print("predrivers leaking 5 nA and 20 nA while their inputs rest at vring, then swapped")
    for leaks in ((5e-9, 20e-9), (20e-9, 5e-9)):
        waves = converter_waves(leaks)
        found = duty.predriver_leaks(waves["time"], waves, 2e-9)
        assert found["xmpb1"] == pytest.approx(leaks[0], rel=1e-6)
        assert found["xmpb2"] == pytest.approx(leaks[1], rel=1e-6)
        assert max(found.values()) == pytest.approx(20e-9, rel=1e-6)


def test_stage_current_adds_the_vdd_stages_as_drawn_current():
    print("a clk driver drawing 1 mA and two predrivers pulsing 200 uA for a tenth of each period")
    waves = converter_waves((5e-9, 5e-9))
    drawn = duty.stage_current(waves["time"], waves, waves["v(clk)"], 0.9, 2e-9)
    assert drawn == pytest.approx(1e-3 + 2 * 0.1 * 200e-6, rel=0.02)


def test_predriver_that_never_rests_at_vring_fails():
    waves = converter_waves((5e-9, 5e-9))
    waves["v(xdut.vring)"] = waves["v(xdut.vring)"] + 0.1
    with pytest.raises(ValueError, match="never rests"):
        duty.predriver_leaks(waves["time"], waves, 2e-9)


def test_missing_stage_probe_fails():
    waves = converter_waves((5e-9, 5e-9))
    del waves[trim.stage_probe("xmpy1").lower()]
    with pytest.raises(KeyError):
        duty.stage_current(waves["time"], waves, waves["v(clk)"], 0.9, 2e-9)
