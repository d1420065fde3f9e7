"""Scan frame of the test logic."""

from dataclasses import dataclass

import numpy

from . import wave

COUNT_BITS = 8
FRAME_BITS = 1 + COUNT_BITS + 2


class FrameError(ValueError):
    """The scan_out waveform holds no complete, well-formed frame."""


@dataclass
class Frame:
    count: int
    valid: bool
    bits: str
    start_time: float
    stop_time: float


def sample(time, scan_out, ref_clk, level):
    """(times, levels) of scan_out at the falling edges of ref_clk, the middle of each bit."""
    edges = wave.crossings(time, ref_clk, level, "fall")
    return edges, numpy.interp(edges, time, scan_out)


def decode(times, levels, vdd):
    """The first frame in the samples: start bit 1, count MSB first, valid bit, stop bit 0."""
    # Refuse samples between the rails, which an unknown or slow output leaves
    low, high = 0.2 * vdd, 0.8 * vdd
    ones = numpy.nonzero(levels >= high)[0]
    if len(ones) == 0:
        raise FrameError("no start bit")
    first = ones[0]
    if (levels[:first] > low).any():
        raise FrameError("scan_out is not low before the start bit")
    frame = levels[first:first + FRAME_BITS]
    if len(frame) < FRAME_BITS:
        raise FrameError(f"the run ends {len(frame)} bits into the frame, before its stop bit")
    middle = (frame > low) & (frame < high)
    if middle.any():
        raise FrameError(f"bit {int(numpy.nonzero(middle)[0][0])} of the frame is between the rails")

    # Unpack the bits
    bits = "".join("1" if level >= high else "0" for level in frame)
    if bits[-1] != "0":
        raise FrameError(f"no stop bit in frame {bits}")
    count = int(bits[1:1 + COUNT_BITS], 2)
    valid = bits[1 + COUNT_BITS] == "1"
    return Frame(count, valid, bits, float(times[first]), float(times[first + FRAME_BITS - 1]))
