"""Clock time-interval error under supply ripple."""

import math
import sys

import numpy

from . import spice, trim, wave

# Three tones of 10 mV each, summed on the supply. No tone is an integer
# multiple of another (37.3 / 10.7 = 3.49 and 131.9 / 37.3 = 3.54), so a
# harmonic or mixing product made by the ring lands on no tone. The nearest,
# 3 x 10.7 MHz, lies 5.2 MHz from 37.3 MHz, about the resolution of a 190 ns fit.
TONES = (("10mhz", 10.7e6), ("37mhz", 37.3e6), ("130mhz", 131.9e6))
AMPLITUDE = 0.010

# figures per 10 mV of ripple
REFERENCE = 0.010

# vring overshoots after enable and settles within 1 mV only by about 24 ns at tt
# and ss_cold, so the tones start at 30 ns.
RIPPLE_START = 30e-9
STOP = 230e-9

# The fit starts 10 ns after the ripple, so that the bias chain's response to the
# ripple's onset has died away. The drift term takes up what is left.
GUARD = 10e-9

LEAST_EDGES = 100
LEAST_CYCLES = 1.5

# A residual above a fifth of the largest tone means the edges hold something
# the fit does not model. Below 0.5 ps it is the interpolation of a 5 ps step.
RESIDUAL_SHARE = 0.2
RESIDUAL_FLOOR = 0.5e-12

# The ring must hold its period over the last 8 ns before the ripple, because the
# drift term is only a slow correction.
SETTLED_SPAN = 8e-9
SETTLED_LIMIT = 0.005

# vring must hold its level over the same span. 1 mV is the tone that 10 mV of
# ripple leaves on vring at the -20 dB of the rejection rows.
RAIL = "v(xdut.vring)"
RAIL_SETTLED_LIMIT = 1e-3

SAVED = ["v(clk)", "v(vdd)", RAIL, "v(xdut.ringp)", "v(xdut.ringn)"]


def supply(vdd, tones=TONES, amplitude=AMPLITUDE, start=RIPPLE_START):
    """Supply lines with one sine source for each tone in series with the DC source."""
    lines = ["Vsupply vdd_dc 0 {vdd}"]
    previous = "vdd_dc"
    for number, (name, hertz) in enumerate(tones, start=1):
        node = "vdd_source" if number == len(tones) else f"vdd_tone{number}"
        lines.append(f"Vtone_{name} {node} {previous} SIN(0 {amplitude:g} {hertz:.6g} {start * 1e9:g}n)")
        previous = node
    return "\n".join(lines)


def design_matrix(edges, tones, start):
    """Columns 1, k, k^2 and the sine and cosine of each tone at the edge times, each scaled to at most 1."""
    count = len(edges)
    cycle = numpy.arange(count) / (count - 1)
    columns = [numpy.ones(count), cycle, cycle ** 2]
    for _, hertz in tones:
        phase = 2 * math.pi * hertz * (edges - start)
        columns += [numpy.sin(phase), numpy.cos(phase)]
    return numpy.column_stack(columns)


def fit(edges, tones=TONES, start=RIPPLE_START, least=LEAST_EDGES):
    """Least-squares fit of rising edge times to a line, a drift and the tones.

    The tones' phase is referred to the applied sines, which start at start, so
    the in-phase part is positive where the edges come late while the supply is
    high. Returns the period, the in-phase and quadrature parts of each tone in
    seconds, the RMS residual and the number of edges.
    """
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise ValueError(f"{len(edges) if edges.ndim == 1 else 'no'} edges, fewer than the {least} needed")
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError("an edge time is not finite")
    periods = numpy.diff(edges)
    if numpy.any(periods <= 0):
        raise ValueError("edge times do not rise")
    typical = float(numpy.median(periods))
    odd = numpy.nonzero((periods < 0.6 * typical) | (periods > 1.4 * typical))[0]
    if len(odd):
        raise ValueError(f"{len(odd)} periods stray from the median of {typical * 1e12:.1f} ps, so edges are missing or extra")
    span = edges[-1] - edges[0]
    lowest = min(hertz for _, hertz in tones)
    highest = max(hertz for _, hertz in tones)
    if span * lowest < LEAST_CYCLES:
        raise ValueError(f"the edges span {span * 1e9:.1f} ns, under {LEAST_CYCLES} cycles of {lowest / 1e6:g} MHz")
    if highest * typical >= 0.5:
        raise ValueError(f"{highest / 1e6:g} MHz lies above half the clock frequency")

    # solve in ns, where the columns are of one order
    matrix = design_matrix(edges * 1e9, [(name, hertz * 1e-9) for name, hertz in tones], start * 1e9)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, edges * 1e9, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit is singular, so the tones cannot be told apart over these edges")
    residual = edges * 1e9 - matrix @ solution
    parts = {}
    for index, (name, _) in enumerate(tones):
        parts[name] = (solution[3 + 2 * index] * 1e-9, solution[4 + 2 * index] * 1e-9)
    return {
        "period": solution[1] / (len(edges) - 1) * 1e-9,
        "drift": solution[2] / (len(edges) - 1) ** 2 * 1e-9,
        "tones": parts,
        "residual": float(numpy.sqrt(numpy.mean(residual ** 2))) * 1e-9,
        "edges": len(edges),
    }


def figures(edges, tones=TONES, start=RIPPLE_START, amplitude=AMPLITUDE, least=LEAST_EDGES):
    """Printed figures of the fit: TIE per 10 mV (ps), period modulation (%/100 mV) and in-phase TIE (ps) of each tone.

    Fails where the residual is large against the largest tone, because the
    amplitudes then do not describe the edges.
    """
    result = fit(edges, tones, start, least)
    scale = REFERENCE / amplitude
    amplitudes = {name: math.hypot(*result["tones"][name]) * scale for name, _ in tones}
    largest = max(amplitudes.values())
    if result["residual"] > max(RESIDUAL_SHARE * largest, RESIDUAL_FLOOR):
        raise ValueError(f"the fit leaves {result['residual'] * 1e12:.2f} ps RMS against a largest tone of "
                         f"{largest * 1e12:.2f} ps, so the edges hold more than the tones and a drift")
    values = {f"tie_{name}_ps": amplitudes[name] * 1e12 for name, _ in tones}

    # scale the period modulation w A from 10 to 100 mV
    values.update({f"period_{name}_pct": 2 * math.pi * hertz * amplitudes[name] * 100 * (0.1 / REFERENCE) for name, hertz in tones})
    values.update({f"tie_{name}_inphase_ps": result["tones"][name][0] * scale * 1e12 for name, _ in tones})
    values["edges"] = result["edges"]
    values["residual_ps"] = result["residual"] * 1e12
    values["period_ps"] = result["period"] * 1e12
    return values


def node_ripple(time, values, tones=TONES, start=RIPPLE_START):
    """Amplitude of each tone in a sampled voltage after start, by least squares on the samples.

    A level, a slope and a bend are fitted beside the tones, so that a rail that
    still drifts a little does not leak into the 10.7 MHz tone.
    """
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be two vectors of one length")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a sampled value is not finite")
    late = time >= start
    if numpy.count_nonzero(late) < 4 * len(tones) + 3:
        raise ValueError("too few samples after the ripple starts")
    span = (time[late] - start) / max(time[late][-1] - start, 1e-30)
    columns = [numpy.ones(numpy.count_nonzero(late)), span, span ** 2]
    for _, hertz in tones:
        phase = 2 * math.pi * hertz * (time[late] - start)
        columns += [numpy.sin(phase), numpy.cos(phase)]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), values[late], rcond=None)
    return {name: math.hypot(solution[3 + 2 * index], solution[4 + 2 * index]) for index, (name, _) in enumerate(tones)}


def rejection_db(supply, rail):
    """The rail's tone over the supply's in dB at each tone, from two node_ripple results."""
    values = {}
    for name, depth in supply.items():
        if name not in rail:
            raise ValueError(f"the rail has no amplitude at the {name} tone")
        if not depth > 0:
            raise ValueError(f"the supply carries no {name} tone to refer the rail to")
        # a rail that carries none of the tone reads far below any limit, not as an error
        values[name] = 20 * math.log10(max(rail[name], 1e-9 * depth) / depth)
    return values


def rail_change(time, values, start=RIPPLE_START, span=SETTLED_SPAN):
    """Change of a rail's mean level between the two halves of the span before start, in volts."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    early = (time >= start - span) & (time < start - span / 2)
    late = (time >= start - span / 2) & (time < start)
    if numpy.count_nonzero(early) < 3 or numpy.count_nonzero(late) < 3:
        raise ValueError("too few samples of the rail before the ripple starts")
    return float(numpy.mean(values[late]) - numpy.mean(values[early]))


def settled_change(edges, start=RIPPLE_START, span=SETTLED_SPAN):
    """Relative change of the mean period between the two halves of the span before start."""
    edges = numpy.asarray(edges)
    early = edges[(edges >= start - span) & (edges < start - span / 2)]
    late = edges[(edges >= start - span / 2) & (edges < start)]
    if len(early) < 3 or len(late) < 3:
        raise ValueError("the clock does not run before the ripple starts")
    first = (early[-1] - early[0]) / (len(early) - 1)
    second = (late[-1] - late[0]) / (len(late) - 1)
    return second / first - 1


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    print(f"ripple at {corner['name']}", flush=True)
    vctrl, _, _ = trim.search(vdd)

    # ripple at the trimmed vctrl
    body = trim.circuit(vctrl, vdd, STOP, SAVED, supply=supply(vdd))
    waves = spice.simulate("ripple", body, SAVED)
    time = waves["time"]
    edges = wave.crossings(time, waves["v(clk)"], vdd / 2, "rise")

    # A ring that stops or never starts raises here or in the trim, so the bench
    # exits non-zero. A fit has no figure to give without the edges.
    change = settled_change(edges)
    print(f"period change over the {SETTLED_SPAN * 1e9:g} ns before the ripple: {change:+.3%}", flush=True)
    if abs(change) > SETTLED_LIMIT:
        raise RuntimeError(f"the ring has not settled when the ripple starts ({change:+.3%} of period)")
    rail_moved = rail_change(time, waves[RAIL])
    level = float(numpy.mean(waves[RAIL][(time >= RIPPLE_START - SETTLED_SPAN / 2) & (time < RIPPLE_START)]))
    print(f"vring at {level:.4f} V moves {rail_moved * 1e3:+.3f} mV over the {SETTLED_SPAN * 1e9:g} ns before the ripple", flush=True)
    if abs(rail_moved) > RAIL_SETTLED_LIMIT:
        raise RuntimeError(f"vring has not settled when the ripple starts ({rail_moved * 1e3:+.3f} mV)")
    values = figures(edges[(edges >= RIPPLE_START + GUARD) & (edges <= STOP)])

    # read the ring's own crossings too, which leave the converter's delay out
    crossings = wave.crossings(time, waves["v(xdut.ringp)"] - waves["v(xdut.ringn)"], 0.0, "rise")
    ring = figures(crossings[(crossings >= RIPPLE_START + GUARD) & (crossings <= STOP)])
    values.update({f"crossing_{name}": value for name, value in ring.items()
                   if name.startswith("tie_") and not name.endswith("inphase_ps")})
    node = node_ripple(time, waves["v(vdd)"])
    for name, amplitude in node.items():
        if abs(amplitude / AMPLITUDE - 1) > 0.2:
            raise RuntimeError(f"vdd carries {amplitude * 1e3:.2f} mV at the {name} tone, not about {AMPLITUDE * 1e3:g} mV")

    # refer vring's tones to those that reach vdd
    rail = node_ripple(time, waves[RAIL])
    rejection = rejection_db(node, rail)

    print(f"trim_vctrl_v = {vctrl:.4f}")
    for name, value in values.items():
        print(f"{name} = {value}" if name == "edges" else f"{name} = {value:.4f}")
    for name, amplitude in node.items():
        print(f"vdd_{name}_mv = {amplitude * 1e3:.4f}")
    print(f"vring_v = {level:.4f}")
    for name, amplitude in rail.items():
        print(f"vring_{name}_mv = {amplitude * 1e3:.4f}")
    for name, value in rejection.items():
        print(f"vring_{name}_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
