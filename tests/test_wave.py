"""Tests of the waveform reader and edge measures."""

import math

import numpy
import pytest

from bukit import wave


def square(frequency, duty, stop, low=0.0, high=1.8, step=1e-12, edge=20e-12):
    """A trapezoid clock with finite edges, starting low at time 0."""
    time = numpy.arange(0, stop, step)
    phase = (time * frequency) % 1.0
    period = 1 / frequency
    rise = edge / period
    fall_at = duty
    values = numpy.where(phase < rise, phase / rise, numpy.where(phase < fall_at, 1.0, numpy.where(phase < fall_at + rise, 1 - (phase - fall_at) / rise, 0.0)))
    return time, low + (high - low) * values


def write(path, names, columns):
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in zip(*columns):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_frequency_of_known_clock():
    print("frequency of a 1.25 GHz clock")
    time, values = square(1.25e9, 0.5, 20e-9)
    assert wave.frequency(time, values, 0.9, 2e-9) == pytest.approx(1.25e9, rel=1e-4)


def test_frequency_is_zero_without_oscillation():
    time = numpy.linspace(0, 20e-9, 1000)
    assert wave.frequency(time, numpy.full_like(time, 0.4), 0.0, 2e-9) == 0.0


def test_rise_and_fall_are_not_swapped():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.0, 1.0, 0.0])
    assert wave.crossings(time, values, 0.5, "rise") == pytest.approx([0.5])
    assert wave.crossings(time, values, 0.5, "fall") == pytest.approx([2.5])
    with pytest.raises(ValueError):
        wave.crossings(time, values, 0.5, "up")


@pytest.mark.parametrize("duty", [0.30, 0.62])
def test_duty_of_known_clock(duty):
    print(f"duty of a clock with {duty:.0%} high time")
    time, values = square(1e9, duty, 20e-9, edge=1e-12)
    assert wave.duty(time, values, 0.9, 2e-9) == pytest.approx(100 * duty, abs=0.2)


def test_duty_of_inverted_clock_is_complement():
    time, values = square(1e9, 0.30, 20e-9, edge=1e-12)
    assert wave.duty(time, 1.8 - values, 0.9, 2e-9) == pytest.approx(70.0, abs=0.2)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write(path, ["time", "v(a)", "v(b)"], [[0, 1e-9, 2e-9], [0.1, 0.2, 0.3], [1.0, 2.0, 3.0]])
    waves = wave.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"][2] == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 1\n1e-9 nan\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n1e-9 1\n0 1\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        wave.read_wrdata(path)


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(ValueError):
        wave.read_wrdata(tmp_path / "absent.dat")
