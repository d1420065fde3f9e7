"""Scanned count against the clock frequency measured over the gate."""

import math
import os
import sys
from pathlib import Path

from . import frame, wave

GATE = 400e-9
DIVIDER = 8
INVALID = 1000


def expected_count(frequency):
    """Count of an ideal counter, floor(f x 400 ns / 8)."""
    return math.floor(frequency * GATE / DIVIDER)


def measure(waves):
    """(frame, clock frequency in Hz over the gate) from the bench waveforms."""
    time = waves["time"]
    ref_clk = waves["v(ref_clk)"]
    vdd = float(ref_clk.max())
    if vdd < 0.5:
        raise ValueError("ref_clk never rises")
    level = vdd / 2

    # Find the gate
    rises = wave.crossings(time, waves["v(gate)"], level, "rise")
    if len(rises) == 0:
        raise ValueError("the gate never opens")
    falls = wave.crossings(time, waves["v(gate)"], level, "fall")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise ValueError("the gate never closes")
    print(f"gate from {rises[0] * 1e9:.1f} to {falls[0] * 1e9:.1f} ns")

    # Measure the clock under the gate
    frequency = wave.frequency(time, waves["v(clk)"], level, rises[0], falls[0])

    # Decode the frame
    times, levels = frame.sample(time, waves["v(scan_out)"], ref_clk, level)
    decoded = frame.decode(times, levels, vdd)
    print(f"frame {decoded.bits[0]} {decoded.bits[1:9]} {decoded.bits[9]} {decoded.bits[10]}")
    return decoded, frequency


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "count.dat"
    print(f"reading {path}")
    try:
        waves = wave.read_wrdata(path)
        for name in ("v(clk)", "v(scan_out)", "v(gate)", "v(ref_clk)"):
            if name not in waves:
                raise ValueError(f"{path}: no vector {name}")
        decoded, frequency = measure(waves)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A failed measurement is far outside the limit
    error = abs(decoded.count - expected_count(frequency))
    if not decoded.valid:
        error += INVALID
    print(f"count = {decoded.count}")
    print(f"f_ghz = {frequency / 1e9:.5f}")
    print(f"valid = {int(decoded.valid)}")
    print(f"stop_ns = {decoded.stop_time * 1e9:.1f}")
    print(f"count_error = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
