"""Start-up from vctrl at 0 V with en high: the ring must end antiphase at full swing, with clk toggling."""

import os
import sys
from pathlib import Path

import numpy

from . import startup, wave

RAMP_END = 30e-9


def antiphase_ratio(time, positive, negative, late=startup.LATE):
    """Late differential peak over the late single-ended swing: near 1 antiphase, near 0 in phase."""
    window = time >= time[-1] - late
    swing = float(numpy.ptp(positive[window]))
    if swing <= 0:
        return 0.0
    return float(numpy.max(numpy.abs(positive[window] - negative[window]))) / swing


def judge(waves, vdd):
    time = waves["time"]
    positive, negative = waves["v(xdut.ringp)"], waves["v(xdut.ringn)"]
    ratio = antiphase_ratio(time, positive, negative)
    stopped = startup.latched(time, positive - negative, vdd)
    clock = startup.cmos_time(time, waves["v(clk)"], vdd, RAMP_END)
    failed = int(stopped or ratio < 0.8 or clock is None)
    return {"antiphase_ratio": ratio, "failed": failed}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = judge(wave.read_wrdata(folder / "ramp.dat"), float(os.environ["SIGNOFF_VDD"]))
    print(f"antiphase_ratio = {figures['antiphase_ratio']:.4f}")
    print(f"failed = {figures['failed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
