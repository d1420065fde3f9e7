"""Power-up figures: vring's level when en rises after the supply ramp, and the ring's start."""

import os
import sys
from pathlib import Path

import numpy

from . import startup, wave

LEVEL = 8 / 9
ENABLE = 12e-6


def level_at(time, vring, vdd, instant, level=LEVEL):
    """vring's error against its level at instant, in %."""
    if not time[0] <= instant <= time[-1]:
        raise ValueError("the run does not cover the instant of enable")
    return 100 * (float(numpy.interp(instant, time, vring)) / (level * float(numpy.interp(instant, time, vdd))) - 1)


def report(waves, enable=ENABLE):
    """Figures of one power-up run: level at enable, time to full swing, and the latch flag."""
    time = waves["time"]
    supply = float(numpy.mean(waves["v(vdd)"][time >= time[-1] - startup.LATE]))
    difference = waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"]
    level = level_at(time, waves["v(xdut.vring)"], waves["v(vdd)"], enable)
    latched = startup.latched(time, difference, supply)
    swing = startup.swing_time(time, difference, enable)
    return {"level_pct": level, "latched": latched, "swing_ns": 1e9 * swing if swing is not None and not latched else 100.0}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = report(wave.read_wrdata(folder / "powerup.dat"))
    print(f"level_pct = {figures['level_pct']:.4f}")
    print(f"latched = {figures['latched']}")
    print(f"swing_ns = {figures['swing_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
