"""Supply current with en low, from the last part of a transient."""

import os
import sys
from pathlib import Path

import numpy

from . import trim, wave

WINDOW = 0.25


def late_mean(time, values, window=WINDOW):
    """Mean of values over the last window fraction of the run."""
    start = time[-1] - window * (time[-1] - time[0])
    inside = time >= start
    if inside.sum() < 10:
        raise ValueError("fewer than ten points in the averaging window")
    return float(numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = wave.read_wrdata(folder / "standby.dat")
    stages = [trim.stage_probe(device).lower() for device in trim.VDD_STAGES]
    for name in ("i(vsupply)", "v(clk)", "v(xdut.vring)", *stages):
        if name not in waves:
            raise ValueError(f"standby.dat has no vector {name}")

    # ngspice gives a source's current flowing into its positive node, so the supply's is negative, and a
    # conducting PMOS a positive drain current
    idd = -late_mean(waves["time"], waves["i(vsupply)"])
    converter = sum(late_mean(waves["time"], waves[name]) for name in stages)
    clock = float(numpy.max(waves["v(clk)"][waves["time"] >= waves["time"][-1] * (1 - WINDOW)]))
    vring = late_mean(waves["time"], waves["v(xdut.vring)"])
    print(f"clk at most {clock:.3f} V over the window")
    print(f"vring_v = {vring:.4f}")
    print(f"idd_ua = {idd * 1e6:.3f}")
    print(f"conv_vdd_standby_ua = {converter * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
