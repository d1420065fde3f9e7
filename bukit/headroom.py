"""Headroom of a ring load at mid-swing, from the operating point's VDSAT and the swing of a transient."""

import os
import re
import sys
from pathlib import Path

import numpy

from . import wave

SETTLE = 10e-9


def printed(log, name):
    """The one value that the deck echoed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times in the log, not once")
    return float(found[0])


def load_margin(time, output, supply, vdsat, settle=SETTLE):
    """VSD minus |VDSAT| of the load with its output at mid-swing, in volts."""
    late = output[time >= settle]
    if len(late) < 2 or numpy.ptp(late) < 0.1 * supply:
        raise ValueError("the ring output does not swing after settling")
    middle = (float(numpy.max(late)) + float(numpy.min(late))) / 2
    return supply - middle - vdsat


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    waves = wave.read_wrdata(folder / "headroom.dat")
    margin = load_margin(waves["time"], waves["v(xdut.xcore.xring.ring1p)"], printed(log, "supply_v"), printed(log, "load_vdsat_v"))
    print(f"headroom_load_mv = {margin * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
