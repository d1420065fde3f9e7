"""Waveform files and edge times."""

import math
from pathlib import Path

import numpy


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise ValueError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, edge):
    """Interpolated times at which values cross level upward (rise) or downward (fall)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = numpy.asarray(values) > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    time, values = numpy.asarray(time), numpy.asarray(values)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, level, start, stop=math.inf, least=4):
    """Mean frequency from rising crossings between start and stop; 0 where fewer than least periods lie there."""
    edges = crossings(time, values, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least + 1:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, values, level, start, stop=math.inf):
    """High time over period, in percent, averaged over whole periods after start; None where it does not toggle."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        return None
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            return None
        high.append((inside[0] - first) / (second - first))
    return 100.0 * float(numpy.mean(high))
