"""CMOS output duty cycle at 1.0 GHz, with the ring's crossing level and differential duty."""

import sys

import numpy

from . import spice, trim, wave


def crossing_level(time, positive, negative, start):
    """Mean voltage at which the two ring outputs cross, after start."""
    difference = positive - negative
    levels = []
    for edge in ("rise", "fall"):
        for moment in wave.crossings(time, difference, 0.0, edge):
            if moment >= start:
                levels.append(numpy.interp(moment, time, positive))
    if len(levels) < 4:
        raise ValueError("the ring outputs do not cross")
    return float(numpy.mean(levels))


def main():
    corner = spice.corner()
    print(f"duty at {corner['name']} sample {corner['seed'] or 'none'}", flush=True)
    vctrl, frequency, waves = trim.search(corner["vdd"])
    time = waves["time"]
    clk = wave.duty(time, waves["v(clk)"], corner["vdd"] / 2, trim.SETTLE)
    ring_duty = wave.duty(time, waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"], 0.0, trim.SETTLE)
    if clk is None or ring_duty is None:
        raise RuntimeError("clk or the ring does not toggle at the 1.0 GHz trim")
    level = crossing_level(time, waves["v(xdut.ringp)"], waves["v(xdut.ringn)"], trim.SETTLE)
    late = time >= trim.SETTLE
    loads, converters = trim.currents()
    ring = sum(abs(float(numpy.mean(waves[load.lower()][late]))) for load in loads)
    converter = sum(abs(float(numpy.mean(waves[finger.lower()][late]))) for finger in converters)
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"ring_to_vtoi = {ring / converter:.3f}")
    print(f"duty_pct = {clk:.3f}")
    print(f"ring_duty_pct = {ring_duty:.3f}")
    print(f"crossing_v = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
