"""Tests of the scan frame decoder."""

import numpy
import pytest

from bukit import frame

VDD = 1.8
PERIOD = 100e-9
EDGE = 1e-9
START = 1000.5e-9


def ref_clock(stop):
    """Corners of the tester reference, rising at 0 and falling at 50 ns with 1 ns edges."""
    starts = numpy.arange(0, stop, PERIOD)
    time = numpy.stack([starts, starts + EDGE, starts + PERIOD / 2, starts + PERIOD / 2 + EDGE], axis=1).ravel()
    values = numpy.tile([0.0, VDD, VDD, 0.0], len(starts))
    return time, values


def scan_wave(levels, delay=60e-12, edge=50e-12):
    """Corners of scan_out, one level a period from START, changing just after the rising reference edge."""
    time, values = [0.0], [0.0]
    previous = 0.0
    for index, level in enumerate(levels):
        change = START + index * PERIOD + delay
        time += [change, change + edge]
        values += [previous, level]
        previous = level
    end = START + len(levels) * PERIOD + delay
    time += [end, end + edge, 10e-6]
    values += [previous, 0.0, 0.0]
    return numpy.array(time), numpy.array(values)


def decode(bits, stop=2.4e-6):
    """Decode a frame given as a string of 0, 1 and m (mid-rail)."""
    levels = [{"0": 0.0, "1": VDD, "m": VDD / 2}[bit] for bit in bits]
    scan_time, scan = scan_wave(levels)
    ref_time, ref = ref_clock(stop)
    time = numpy.union1d(scan_time, ref_time)
    time = time[time <= stop]
    times, samples = frame.sample(time, numpy.interp(time, scan_time, scan), numpy.interp(time, ref_time, ref), VDD / 2)
    return frame.decode(times, samples, VDD)


def test_count_is_msb_first():
    print("frame with count 0x5A")
    decoded = decode("1" + "01011010" + "1" + "0")
    assert decoded.count == 90
    assert decoded.valid
    assert decoded.bits == "10101101010"


def test_bits_are_sampled_mid_period():
    decoded = decode("1" + "10000001" + "1" + "0")
    assert decoded.count == 129
    assert decoded.start_time == pytest.approx(START + 50e-9, abs=1e-12)
    assert decoded.stop_time == pytest.approx(START + 10 * PERIOD + 50e-9, abs=1e-12)


def test_valid_bit_zero():
    decoded = decode("1" + "00110001" + "0" + "0")
    assert decoded.count == 49
    assert not decoded.valid


def test_missing_start_bit_fails():
    print("frame without its start bit")
    with pytest.raises(frame.FrameError, match="start"):
        decode("0" * 11)


def test_missing_stop_bit_fails():
    print("frame whose stop bit is high")
    with pytest.raises(frame.FrameError, match="stop"):
        decode("1" + "01011010" + "1" + "1")


def test_run_ending_before_stop_bit_fails():
    print("run that ends during the valid bit")
    with pytest.raises(frame.FrameError, match="before its stop bit"):
        decode("1" + "01011010" + "1" + "0", stop=START + 9.7 * PERIOD)


def test_mid_rail_bit_fails():
    print("frame with an unknown count bit")
    with pytest.raises(frame.FrameError, match="between the rails"):
        decode("1" + "0101m010" + "1" + "0")
