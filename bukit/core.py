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


def device_count(netlist, cell="vco_core"):
    """MOS and resistor instances of one subcircuit, dummies included, as ngspice will simulate them."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # find the cell's block
    inside, closed, count = False, False, 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and keyword == ".ends":
            closed = True
            break
        elif inside and keyword[0] in "xmr":
            models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise ValueError(f"no single device model on {line.strip()[:60]!r}")
            if models[0].startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet", "sky130_fd_pr__res")):
                count += 1
    if not closed:
        raise ValueError(f"the netlist holds no closed subcircuit {cell}")
    if count == 0:
        raise ValueError(f"subcircuit {cell} holds no MOS or resistor")
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'core.dat'}")
    print(f"f_high_ghz = {core_ghz(folder / 'core.dat'):.5f}")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"no {cells}, so the device count and the wiring can't be read")
    netlist = cells.read_text()
    print(f"devices = {device_count(netlist)}")
    for node, value in wiring_ff(netlist).items():
        print(f"wiring of {node}: {value:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
