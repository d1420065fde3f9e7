"""Bias headroom at vctrl 1.3 V: the operating point's VDS - VDSAT, and a ring load at mid-swing from a transient."""

import os
import re
import sys
from pathlib import Path

import numpy

from . import spice, wave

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


CIRCUIT = """
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcontrol vctrl 0 1.3
Venable en_source 0 DC {vdd} PWL(0 0 0.2n 0 0.3n {vdd})
Renable en_source en 100
Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f
.options klu
.tran 2p 20n
"""


def control(devices):
    """Control lines: the margins from the operating point, then the transient of stage one's outp.

    A drawn core has one device for each finger, so the first finger of each
    device stands for it, and VDS is taken by magnitude because an extracted
    finger's drain and source can come either way.
    """
    degenerated, mirror, load = devices["converter"][0], devices["mirror"][0], devices["load_ring1p"][0]
    return [
        "op",
        f"let headroom_deg_mv = 1000 * (abs({degenerated}[vds]) - {degenerated}[vdsat])",
        f"let headroom_mirror_mv = 1000 * (abs({mirror}[vds]) - {mirror}[vdsat])",
        f"let load_vdsat = abs({load}[vdsat])",
        "let vdd_now = v(vdd)",
        "print headroom_deg_mv headroom_mirror_mv",
        'echo "load_vdsat_v = $&load_vdsat"',
        'echo "supply_v = $&vdd_now"',
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 2p 20n",
        f"wrdata headroom.dat {devices['ring1p']}",
    ]


def main():
    corner = spice.corner()
    print(f"headroom at {corner['name']}", flush=True)
    devices = spice.core_devices(spice.cells())
    body = CIRCUIT.format(vdd=f"{corner['vdd']:.4f}")
    log = spice.run_control("headroom", body, control(devices))
    for name in ("headroom_deg_mv", "headroom_mirror_mv"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise RuntimeError(f"{name} is printed {len(found)} times in the log, not once")
        print(f"{name} = {float(found[0]):.1f}")
    print(f"headroom_load_mv = {report(Path(spice.setting('DIR')), log, devices['ring1p']):.1f}")
    return 0


def report(folder, log, node):
    """Load headroom in mV from the transient in folder and the values echoed in log."""
    waves = wave.read_wrdata(Path(folder) / "headroom.dat")
    if node not in waves:
        raise ValueError(f"headroom.dat has no vector {node}")
    return 1000 * load_margin(waves["time"], waves[node], printed(log, "supply_v"), printed(log, "load_vdsat_v"))


if __name__ == "__main__":
    sys.exit(main())
