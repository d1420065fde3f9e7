"""Divide-by-8 ratio at the fastest clock."""

import os
import sys
from pathlib import Path

from . import wave

SETTLE = 10e-9
NAMES = ("v(clk)", "v(clk_div8)")


def measure(path, vdd, start=SETTLE):
    """(clk frequency, clk_div8 frequency) in Hz over the whole clk_div8 periods after start, 0 where a clock does not toggle.

    The clk frequency is taken over the same span as clk_div8, so that a clk
    still drifting after enable does not move the ratio. One whole clk_div8
    period is enough, because at the 1.1 GHz floor of f_high only two clk_div8
    edges are sure to fall in the 20 ns after settling.
    """
    waves = wave.read_wrdata(path)
    for name in NAMES:
        if name not in waves:
            raise ValueError(f"{path}: no vector {name}")
    time, level = waves["time"], vdd / 2
    edges = wave.crossings(time, waves["v(clk_div8)"], level, "rise")
    edges = edges[edges >= start]
    if len(edges) < 2:
        return wave.frequency(time, waves["v(clk)"], level, start, least=2), 0.0
    divided = (len(edges) - 1) / (edges[-1] - edges[0])
    clock = wave.frequency(time, waves["v(clk)"], level, edges[0], edges[-1], least=2)
    return clock, divided


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    clock, divided = measure(folder / "divider.dat", vdd)
    if clock == 0:
        print("clk has fewer than two whole periods after settling")
    if divided == 0:
        print("clk_div8 has no whole period after settling")

    # Print a ratio of 0 where either clock stops, so the row fails
    ratio = clock / divided if clock > 0 and divided > 0 else 0.0
    print(f"clk_ghz = {clock / 1e9:.5f}")
    print(f"div8_ghz = {divided / 1e9:.5f}")
    print(f"ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
