"""Frequency of the drawn core alone."""

import os
import sys
from pathlib import Path

from . import wave

SETTLE = 10e-9
RING_NODES = ["xring_ring1p", "xring_ring1n", "xring_ring2p", "xring_ring2n", "outp", "outn", "vbp"]


def core_ghz(path):
    """Frequency of the core's differential output in GHz, 0 where it does not oscillate."""
    waves = wave.read_wrdata(path)
    for name in ("v(outp)", "v(outn)"):
        if name not in waves:
            raise ValueError(f"{path}: no vector {name}")
    difference = waves["v(outp)"] - waves["v(outn)"]
    return wave.frequency(waves["time"], difference, 0.0, SETTLE) / 1e9


def wiring_ff(netlist):
    """Extracted wiring capacitance on each ring node and on vbp, in fF, summed over every capacitor on the node."""
    totals = {node: 0.0 for node in RING_NODES}
    found = False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) != 4 or words[0][0] not in "Cc":
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise ValueError(f"capacitor value not read: {line.strip()[:60]!r}") from None
        found = True
        for node in words[1:3]:
            if node in totals:
                totals[node] += value * 1e15
    if not found:
        raise ValueError("the netlist holds no extracted capacitor")
    return totals


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'core.dat'}")
    print(f"f_high_ghz = {core_ghz(folder / 'core.dat'):.5f}")
    cells = folder / "cells.spice"
    if cells.is_file():
        for node, value in wiring_ff(cells.read_text()).items():
            print(f"wiring of {node}: {value:.2f} fF")
    else:
        print("no cells.spice in the run folder, so no wiring is printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
