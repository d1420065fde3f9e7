"""Supply current of the macro at 1.0 GHz."""

import sys

import numpy

from . import spice, trim, wave


def mean_current(time, current, clock, level, start):
    """Mean of current over the whole clock periods after start, in amperes."""
    edges = wave.crossings(time, clock, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError("the clock does not toggle, so no whole period can be taken")
    window = (time >= edges[0]) & (time <= edges[-1])
    return float(numpy.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def main():
    corner = spice.corner()
    print(f"current at {corner['name']}", flush=True)
    vctrl, _, waves = trim.search(corner["vdd"])
    # ngspice gives a source's current flowing into its positive node, so the supply's is negative
    idd = -mean_current(waves["time"], waves["i(vsupply)"], waves["v(clk)"], corner["vdd"] / 2, trim.SETTLE)
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
