"""CMOS output duty cycle at 1.0 GHz, with the ring's crossing level and differential duty."""

import sys

import numpy

from . import current, spice, trim, wave

# A predriver's input counts as held at vring within 20 mV of it.
HELD_MARGIN = 0.02
LEAST_HELD = 10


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


def stage_current(time, waves, clock, level, start):
    """Mean current that the converter's vdd stages draw over whole clock periods after start, in amperes."""
    # ngspice gives a conducting PMOS a positive drain current, from source to drain
    total = sum(waves[trim.stage_probe(device).lower()] for device in trim.VDD_STAGES)
    return current.mean_current(time, total, clock, level, start)


def predriver_leak(time, rail, vring, drain, start, margin=HELD_MARGIN):
    """Median current of a predriver PMOS while its input is held within margin of vring, in amperes.

    The PMOS then has only vdd - vring of gate drive, and what it passes flows
    through the NMOS that holds its output low.
    """
    time, rail, vring, drain = (numpy.asarray(values, dtype=float) for values in (time, rail, vring, drain))
    held = (time >= start) & (rail >= vring - margin)
    if numpy.count_nonzero(held) < LEAST_HELD:
        raise ValueError("the predriver's input never rests at vring")
    return float(numpy.median(drain[held]))


def predriver_leaks(time, waves, start):
    """predriver_leak of each predriver, by device name."""
    return {device: predriver_leak(time, waves[rail], waves["v(xdut.vring)"], waves[trim.stage_probe(device).lower()], start)
            for device, rail in trim.PREDRIVERS}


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

    # draw of the converter's stages on vdd
    vring = waves["v(xdut.vring)"]
    stages = stage_current(time, waves, waves["v(clk)"], corner["vdd"] / 2, trim.SETTLE)
    leaks = predriver_leaks(time, waves, trim.SETTLE)
    for device, leak in leaks.items():
        print(f"{device} passes {leak * 1e6:.4g} uA while its input rests at vring")
    print(f"trim_vctrl_v = {vctrl:.4f}")
    print(f"vring_v = {float(numpy.mean(vring[late])):.4f}")
    print(f"conv_vdd_ua = {stages * 1e6:.3f}")
    print(f"predriver_leak_ua = {max(leaks.values()) * 1e6:.4g}")
    print(f"ring_to_vtoi = {ring / converter:.3f}")
    print(f"duty_pct = {clk:.3f}")
    print(f"ring_duty_pct = {ring_duty:.3f}")
    print(f"crossing_v = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
