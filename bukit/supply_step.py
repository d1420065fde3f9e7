"""Clock period after supply steps of 100 mV."""

import sys

import numpy

from . import pushing, ripple, spice, trim, wave

HEIGHT = 0.100
EDGE = 100e-12
FIRST = 20e-9
HOLD = 10e-9
STOP = FIRST + 4 * HOLD

# The settled period is the mean over the last 6 ns before the first step.
SETTLED_SPAN = 6e-9
LEAST_SETTLED = 4

# The ring's period moves by about 1.2 % per 100 mV of vring, so 10 mV of drift
# in that span shifts the settled period by about 0.1 %, against the row's 4 %.
RAIL_SETTLED_LIMIT = 10e-3

SAVED = ["v(clk)", "v(vdd)", ripple.RAIL, "v(xdut.ringp)", "v(xdut.ringn)"]
NAMES = ("up", "up_return", "down", "down_return")


class ClockStopped(ValueError):
    """The clock stopped after a step."""


def steps(first=FIRST, hold=HOLD):
    """Times of the up step, its return, the down step and its return."""
    return [first + index * hold for index in range(4)]


def supply(vdd, height=HEIGHT, edge=EDGE, first=FIRST, hold=HOLD):
    """Supply lines: up by height, back, down by height and back, each with a linear edge."""
    points = [(0.0, 0.0)]
    for moment, level in zip(steps(first, hold), (height, 0.0, -height, 0.0)):
        points += [(moment, points[-1][1]), (moment + edge, level)]
    pwl = " ".join(f"{moment * 1e9:.4f}n {level:g}" for moment, level in points)
    return f"Vsupply vdd_dc 0 {{vdd}}\nVstep vdd_source vdd_dc PWL({pwl})"


def deviations(edges, moments, stop, span=SETTLED_SPAN):
    """Settled period and the signed worst deviation of the clk periods after each step, in percent.

    moments are the times of the up step, its return, the down step and its
    return. A period belongs to the step before its closing edge. Raises
    ClockStopped where the clock ends more than three settled periods before
    stop, and ValueError for edges that cannot be read.
    """
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError("edge times must be a list of finite numbers")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edge times do not rise")
    if len(moments) != len(NAMES) or list(moments) != sorted(moments) or moments[-1] >= stop:
        raise ValueError(f"{len(NAMES)} rising step times before stop are needed")

    before = edges[(edges >= moments[0] - span) & (edges <= moments[0])]
    if len(before) < LEAST_SETTLED + 1:
        raise ValueError(f"{max(len(before) - 1, 0)} settled periods before the first step, fewer than {LEAST_SETTLED}")
    settled = (before[-1] - before[0]) / (len(before) - 1)
    if edges[-1] < stop - 3 * settled:
        raise ClockStopped(f"the last clk edge is at {edges[-1] * 1e9:.2f} ns, before the end at {stop * 1e9:.2f} ns")

    closing = edges[1:]
    change = (numpy.diff(edges) - settled) / settled * 100
    values = {"settled_ps": settled * 1e12}
    for name, start, end in zip(NAMES, moments, list(moments[1:]) + [stop]):
        inside = change[(closing > start) & (closing <= end)]
        if len(inside) == 0:
            raise ClockStopped(f"no clk period after the step at {start * 1e9:.2f} ns")
        values[f"{name}_pct"] = float(inside[numpy.argmax(numpy.abs(inside))])
    values["worst_pct"] = max(abs(values[f"{name}_pct"]) for name in NAMES)
    return values


def main():
    corner = spice.corner()
    print(f"supply step at {corner['name']}", flush=True)

    # Step from the nominal 1.8 V at every corner, like the pushing row, so that
    # both steps stay within the 1.7 to 1.9 V operating range.
    vdd = pushing.NOMINAL
    vctrl, _, _ = trim.search(vdd)

    # steps at the trimmed vctrl
    body = trim.circuit(vctrl, vdd, STOP, SAVED, supply=supply(vdd))
    waves = spice.simulate("step", body, SAVED)
    time = waves["time"]
    print(f"trim_vctrl_v = {vctrl:.4f}")

    # vring must have settled, or the settled period holds its drift
    moved = ripple.rail_change(time, waves[ripple.RAIL], FIRST, SETTLED_SPAN)
    print(f"vring moves {moved * 1e3:+.3f} mV over the {SETTLED_SPAN * 1e9:g} ns before the first step", flush=True)
    if abs(moved) > RAIL_SETTLED_LIMIT:
        raise RuntimeError(f"vring has not settled before the first step ({moved * 1e3:+.3f} mV)")

    # read clk, then the ring's own crossings, which leave the converter's delay out
    places = (("", wave.crossings(time, waves["v(clk)"], vdd / 2, "rise")),
              ("ring_", wave.crossings(time, waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"], 0.0, "rise")))
    for prefix, edges in places:
        try:
            values = deviations(edges, steps(), STOP)
        except ClockStopped as stopped:
            # A clock lost after a step is the worst outcome this row can see, and a
            # planted fault must fail the row by its figure, not by a crash.
            print(f"note: {prefix or 'clk '}{stopped}, so {prefix}worst_pct is printed as 100")
            print(f"{prefix}worst_pct = 100")
            continue
        for name, value in values.items():
            print(f"{prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
