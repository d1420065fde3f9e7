"""Write the headroom bench's waveform case."""

import math
from pathlib import Path

# Hold the output at the supply for 5 ns, then swing 1.0 to 1.6 V at 1 GHz
lines = ["time v(xdut.xcore.xring.ring1p)"]
for step in range(2001):
    time = step * 10e-12
    value = 1.3 + 0.3 * math.sin(2 * math.pi * 1e9 * time) if time >= 5e-9 else 1.8
    lines.append(f"{time:.6e} {value:.6e}")
Path(__file__).with_name("headroom.dat").write_text("\n".join(lines) + "\n")
