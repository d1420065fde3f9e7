"""Start-up figures: differential swing, latch, CMOS clock and vbp settling after enable."""

import os
import sys
from pathlib import Path

import numpy

from . import wave

LATE = 5e-9


def half_cycle_peaks(time, difference):
    """(time of each differential zero crossing, peak magnitude in the half cycle that follows it)."""
    edges = numpy.sort(numpy.concatenate([wave.crossings(time, difference, 0.0, "rise"), wave.crossings(time, difference, 0.0, "fall")]))
    peaks = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= second)
        peaks.append(float(numpy.max(numpy.abs(difference[inside]))) if inside.any() else 0.0)
    return edges[:-1], numpy.array(peaks)


def latched(time, difference, vdd, late=LATE):
    """1 where the differential output no longer toggles at a real swing late in the run, else 0."""
    window = time >= time[-1] - late
    if not window.any():
        raise ValueError("the run is shorter than its late window")
    edges, peaks = half_cycle_peaks(time[window], difference[window])
    return int(len(edges) < 4 or float(numpy.max(numpy.abs(difference[window]))) < 0.25 * vdd)


def swing_time(time, difference, enable, late=LATE):
    """Time from enable until every later half cycle reaches 90% of the late differential peak; None if never."""
    late_peak = float(numpy.max(numpy.abs(difference[time >= time[-1] - late])))
    starts, peaks = half_cycle_peaks(time, difference)
    keep = starts >= enable
    starts, peaks = starts[keep], peaks[keep]
    # The last half cycle may be cut by the end of the run, so it is not judged
    full = list(peaks[:-1] >= 0.9 * late_peak)
    if len(full) < 2 or not full[-1]:
        return None
    first = len(full)
    while first > 0 and full[first - 1]:
        first -= 1
    reached = (time >= starts[first]) & (numpy.abs(difference) >= 0.9 * late_peak)
    return float(time[reached][0] - enable)


def cmos_time(time, clock, vdd, enable):
    """Time from enable until the clock toggles rail to rail (10% and 90% of vdd) in every later cycle; None if never."""
    rises = wave.crossings(time, clock, 0.9 * vdd, "rise")
    falls = wave.crossings(time, clock, 0.1 * vdd, "fall")
    rises = rises[rises >= enable]
    if len(rises) < 3:
        return None
    whole = [bool(((falls > first) & (falls < second)).any()) for first, second in zip(rises[:-1], rises[1:])]
    if not whole[-1]:
        return None
    first = len(whole)
    while first > 0 and whole[first - 1]:
        first -= 1
    period = rises[-1] - rises[-2]
    if time[-1] - rises[-1] > 3 * period:
        return None
    return float(rises[first] - enable)


def settle_time(time, values, enable, late=LATE):
    """Time from enable until values have made 90% of their move to the late mean."""
    before = float(values[time <= enable][-1])
    final = float(numpy.mean(values[time >= time[-1] - late]))
    moved = numpy.abs(values - before) >= 0.9 * abs(final - before)
    after = (time >= enable) & moved
    if abs(final - before) < 1e-3:
        return 0.0
    return float(time[after][0] - enable) if after.any() else None


def report(waves, vdd, enable):
    time = waves["time"]
    difference = waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"]
    run = float(time[-1] - enable)
    figures = {"latched": latched(time, difference, vdd)}
    swing = swing_time(time, difference, enable)
    cmos = cmos_time(time, waves["v(clk)"], vdd, enable)
    vbp = settle_time(time, waves["v(xdut.xcore.vbp)"], enable)
    # Print the whole run where an event never came, so the row fails rather than reads a stale number
    figures["swing_ns"] = (run if swing is None else swing) * 1e9
    figures["cmos_ns"] = (run if cmos is None else cmos) * 1e9
    figures["vbp_ns"] = (run if vbp is None else vbp) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = wave.read_wrdata(folder / "startup.dat")
    edges = wave.crossings(waves["time"], waves["v(en)"], vdd / 2, "rise")
    if len(edges) != 1:
        raise ValueError(f"en rises {len(edges)} times in startup.dat, not once")
    enable = float(edges[0])
    for name, value in report(waves, vdd, enable).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
