"""Write the headroom bench's waveform case."""

import math
from pathlib import Path

FEED = "@m.xdut.xreg.xmf1.msky130_fd_pr__pfet_01v8"
MIRROR = "@m.xdut.xcore.xbias.xmnm.msky130_fd_pr__nfet_01v8"
DEGENERATED = "@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8"
LOAD = "@m.xdut.xcore.xring.xstage1.xmpp.msky130_fd_pr__pfet_01v8"
NAMES = ["time", "v(xdut.vring)", "v(xdut.xcore.vbp)", "v(xdut.xcore.xring.ring1p)",
         f"{FEED}[vds]", f"{FEED}[vdsat]", f"{MIRROR}[vds]", f"{MIRROR}[vdsat]",
         f"{DEGENERATED}[vds]", f"{DEGENERATED}[vdsat]", f"{LOAD}[vdsat]"]


def row(time):
    """Values at one time: other levels before 10 ns, the case's levels from then on."""
    running = time >= 10e-9
    phase = 2 * math.pi * 1e9 * time

    # vring peaks at every mid-swing crossing of the output
    rail = 1.5 + 0.02 * math.cos(2 * phase) if running else 1.6
    output = 1.2 + 0.3 * math.sin(phase) if running else rail
    feed = (-0.19, -0.15) if running else (-0.10, -0.15)
    mirror = (0.20 + 0.01 * math.sin(phase), 0.12) if running else (0.05, 0.12)
    degenerated = (0.50, 0.30) if running else (0.30, 0.30)
    return [time, rail, 0.1, output, *feed, *mirror, *degenerated, -0.2]


# write 30 ns in 50 ps steps, so that every crossing falls on a time point
lines = [" ".join(NAMES)]
for step in range(601):
    lines.append(" ".join(f"{value:.6g}" for value in row(step * 50e-12)))
Path(__file__).with_name("headroom.dat").write_text("\n".join(lines) + "\n")
