"""Supply current with en low, from the last part of a transient."""

import os
import sys
from pathlib import Path

import numpy

from . import wave

WINDOW = 0.25


def mean_current(time, current, window=WINDOW):
    """Mean of current over the last window fraction of the run, in amperes."""
    start = time[-1] - window * (time[-1] - time[0])
    inside = time >= start
    if inside.sum() < 10:
        raise ValueError("fewer than ten points in the averaging window")
    return float(numpy.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = wave.read_wrdata(folder / "standby.dat")
    for name in ("i(vsupply)", "v(clk)"):
        if name not in waves:
            raise ValueError(f"standby.dat has no vector {name}")

    # ngspice gives a source's current flowing into its positive node, so the supply's is negative
    idd = -mean_current(waves["time"], waves["i(vsupply)"])
    clock = float(numpy.max(waves["v(clk)"][waves["time"] >= waves["time"][-1] * (1 - WINDOW)]))
    print(f"clk at most {clock:.3f} V over the window")
    print(f"idd_ua = {idd * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
