"""Tests of the tuning bench's frequency read-out."""

import math

import numpy
import pytest

from bukit import tuning


def write_ring(path, frequency, stop, start_at=0.0, step=50e-12):
    """A differential ring waveform of known frequency that starts at start_at."""
    time = numpy.arange(0, stop, step)
    running = time >= start_at
    phase = 2 * math.pi * frequency * (time - start_at)
    positive = numpy.where(running, 0.9 + 0.8 * numpy.sin(phase), 0.9)
    negative = numpy.where(running, 0.9 - 0.8 * numpy.sin(phase), 0.9)
    with open(path, "w") as file:
        file.write("time v(xdut.ringp) v(xdut.ringn)\n")
        for row in zip(time, positive, negative):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_slow_ring_read_over_last_half(tmp_path):
    print("a 23.6 MHz ring over 1 us")
    path = tmp_path / "low.dat"
    write_ring(path, 23.6e6, 1e-6, start_at=80e-9)
    assert tuning.ring_ghz(path, last_half=True) == pytest.approx(0.0236, rel=2e-3)


def test_slow_ring_is_not_half_or_double(tmp_path):
    path = tmp_path / "low.dat"
    write_ring(path, 40e6, 1e-6)
    value = tuning.ring_ghz(path, last_half=True)
    assert 0.039 < value < 0.041


def test_too_slow_ring_reads_zero(tmp_path):
    print("a 5 MHz ring gives fewer than four periods in the last 500 ns")
    path = tmp_path / "low.dat"
    write_ring(path, 5e6, 1e-6)
    assert tuning.ring_ghz(path, last_half=True) == 0.0


def test_fast_ring_read_after_settling(tmp_path):
    path = tmp_path / "high.dat"
    write_ring(path, 1.5e9, 20e-9, step=2e-12)
    assert tuning.ring_ghz(path) == pytest.approx(1.5, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        tuning.ring_ghz(tmp_path / "absent.dat")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(xdut.ringp)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(ValueError):
        tuning.ring_ghz(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(xdut.ringp) v(xdut.ringn)\n0 0.1 0.2\n1e-9 x 0.2\n")
    with pytest.raises(ValueError):
        tuning.ring_ghz(path)
