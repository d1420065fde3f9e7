"""Tuning range: ring frequency at the two ends of vctrl."""

import os
import sys
from pathlib import Path

from . import wave

SETTLE = 10e-9


def ring_ghz(path, start=SETTLE, last_half=False):
    """Frequency of the differential ring output in GHz, 0 where it does not oscillate.

    With last_half the frequency is taken over the second half of the run only,
    after the slow start of a ring at tens of MHz.
    """
    waves = wave.read_wrdata(path)
    for name in ("v(xdut.ringp)", "v(xdut.ringn)"):
        if name not in waves:
            raise ValueError(f"{path}: no vector {name}")
    time = waves["time"]
    difference = waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"]
    if last_half:
        start = max(start, time[0] + (time[-1] - time[0]) / 2)
    return wave.frequency(time, difference, 0.0, start) / 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    low = ring_ghz(folder / "tuning_low.dat", last_half=True)
    if low == 0:
        print("no four whole periods at vctrl 0.5 V in the last half of the run: below 8 MHz or stopped")
    print(f"f_low_ghz = {low:.5f}")
    print(f"f_high_ghz = {ring_ghz(folder / 'tuning_high.dat'):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
