"""Tuning range: ring frequency at the two ends of vctrl."""

import os
import sys
from pathlib import Path

from . import wave

SETTLE = 10e-9


def ring_ghz(path):
    """Frequency of the differential ring output in GHz, 0 where it does not oscillate."""
    waves = wave.read_wrdata(path)
    difference = waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"]
    return wave.frequency(waves["time"], difference, 0.0, SETTLE) / 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"f_low_ghz = {ring_ghz(folder / 'tuning_low.dat'):.5f}")
    print(f"f_high_ghz = {ring_ghz(folder / 'tuning_high.dat'):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
