"""Frequency of the drawn core alone."""

import os
import sys
from pathlib import Path

from . import wave

SETTLE = 10e-9


def core_ghz(path):
    """Frequency of the core's differential output in GHz, 0 where it does not oscillate."""
    waves = wave.read_wrdata(path)
    for name in ("v(outp)", "v(outn)"):
        if name not in waves:
            raise ValueError(f"{path}: no vector {name}")
    difference = waves["v(outp)"] - waves["v(outn)"]
    return wave.frequency(waves["time"], difference, 0.0, SETTLE) / 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'core.dat'}")
    print(f"f_high_ghz = {core_ghz(folder / 'core.dat'):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
