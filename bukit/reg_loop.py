"""Ring regulator: vring's level and settling, and the shunt loop's margins from a current step in the running circuit."""

import math
import re
import sys

import numpy

from . import spice

# vring settles at 8/9 of vdd: the amplifier compares 5/8 of vring with the 5/9 tap.
LEVEL = 8 / 9

ENABLE = 2e-9
STOP = 40e-9
SETTLE = 10e-9
MEAN_SPAN = 10e-9
STEP = 5e-12

# The step comes once the ring runs, and the paired run without it, identical up
# to the step, is subtracted, so the ring's own ripple and vring's remaining drift
# cancel because the runs are deterministic.
INJECT = 16e-9
EDGE = 100e-12
INJECT_GATE = 0.8
RSUPPLY = float(__import__("os").environ.get("REG_RSUPPLY", "0.5"))

# The loop is read from 5 MHz, a tenth of the lowest crossover, to 2 GHz.
FREQUENCIES = numpy.geomspace(5e6, 2e9, 400)

# The reading is fitted by one zero over four poles up to 1 GHz. Below vctrl
# 0.9 V the ring runs at 30 to 220 MHz, inside the band, and the step moves its
# phase, which leaves a ripple in the difference of the runs that the fit smooths.
# Three poles above the zero give the phase its fall through -180 degrees.
FIT_BAND = (5e6, 1e9)
FIT_ORDER = (1, 4)
FIT_SCALE = 2 * numpy.pi * 100e6
FIT_ITERATIONS = 8
# A loop that rings on past the window reads as noise, and no fit follows it.
FIT_MISFIT = 0.6

FEEDS = re.compile(r"(?i)^xmf\d+$")
SHUNT = "xmsh"
INJECTOR = "@m.xinject.msky130_fd_pr__nfet_01v8[id]"

CIRCUIT = """
.param vctrl={vctrl} vdd={vdd}
Vsupply vdd_source 0 {{vdd}}
Rsupply vdd_source vdd {rsupply}
Vground vss 0 0
Vcontrol vctrl_source 0 {{vctrl}}
Rcontrol vctrl_source vctrl 1k
Venable en_source 0 PWL(0 0 {enable}n 0 {rise}n {{vdd}})
Renable en_source en 100
Xdut vdd vss en vctrl clk clk_div8 bukit_clock
Cclk clk vss 50f
* current step into vring through a kit NMOS, whose gate stays at 0 V in the paired run
Vinject inject_source 0 PWL(0 0 {inject}n 0 {inject_end}n {gate})
Rinject inject_source inject_gate 1k
Xinject xdut.vring inject_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.options method=gear klu interp
.tran {step}p {stop}n
.save {saved}
"""


def probe(device, kind):
    return f"@m.xdut.xreg.{device}.msky130_fd_pr__{kind}fet_01v8[id]"


def feed_devices(text):
    """Names of the feed PMOS of the ring_reg subcircuit; fails where the feed or the shunt is missing."""
    found = spice.subcircuit_text(text, "ring_reg")
    if not found:
        raise ValueError("the netlist has no subcircuit ring_reg")
    first = [line.split()[0] for line in found.splitlines() if line.split()]
    names = [name.lower() for name in first if FEEDS.match(name)]
    if not names:
        raise ValueError("ring_reg has no feed device XMF1, XMF2, ...")
    if SHUNT not in (name.lower() for name in first):
        raise ValueError("ring_reg has no shunt XMSH")
    return names


def window_mean(time, values, start, stop):
    """Time average of values between start and stop."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points in the averaging window")
    return float(numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rail_figures(time, vring, vdd, enable=ENABLE, settle=SETTLE, span=MEAN_SPAN, level=LEVEL):
    """vring's mean error over the last span, and its largest error from settle after enable on, in % of its level."""
    if time[-1] - span < enable + settle:
        raise ValueError("the run ends before the rail could settle")
    error = vring / (level * vdd) - 1
    late = time >= enable + settle
    return 100 * window_mean(time, error, time[-1] - span, time[-1]), 100 * float(numpy.max(numpy.abs(error[late])))


def spectrum(time, values, start, frequencies):
    """Fourier transform from start on of the derivative of values, a step response taken as an impulse response.

    The derivative of a settled step response decays to zero, so the transform
    of the run's window stands for the whole response.
    """
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    first = int(numpy.searchsorted(time, start))
    if len(time) - first < 16:
        raise ValueError("too few points after the step")
    # keep the last point before the step, so that no part of its edge is lost
    t, v = time[max(first - 1, 0):], values[max(first - 1, 0):]
    slope = numpy.diff(v) / numpy.diff(t)
    middle, width = (t[1:] + t[:-1]) / 2 - start, numpy.diff(t)
    return numpy.exp(-2j * numpy.pi * numpy.outer(frequencies, middle)) @ (slope * width)


def loop_gain(time, shunt, injected, start, frequencies=FREQUENCIES):
    """Loop gain of the shunt loop from the changes that a current step made to the shunt's and the injector's currents.

    vring's node takes the injected current, and the shunt answers it through the
    loop, so the shunt's change over the part that the node's own impedance takes
    is the loop gain broken at the shunt's drain: T = -S / (J + S). Both currents
    flow out of vring, and the result is positive at low frequency for a negative
    feedback loop.
    """
    s = spectrum(time, shunt, start, frequencies)
    j = spectrum(time, injected, start, frequencies)
    if numpy.max(numpy.abs(j)) <= 0:
        raise ValueError("the injected current does not step")
    return -s / (j + s)


def fit_loop(frequency, gain, band=FIT_BAND, order=FIT_ORDER, iterations=FIT_ITERATIONS):
    """Rational fit N(s) / D(s) of the loop gain over band, with D(0) = 1, by reweighted linear least squares.

    Returns the numerator and denominator coefficients in powers of s / FIT_SCALE,
    lowest power first.
    """
    frequency, gain = numpy.asarray(frequency, dtype=float), numpy.asarray(gain, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    zeros, poles = order
    if numpy.count_nonzero(inside) < 2 * (zeros + poles + 1):
        raise ValueError("too few frequencies in the fitted band")
    s = 2j * numpy.pi * frequency[inside] / FIT_SCALE
    t = gain[inside]
    weight = numpy.ones(len(s))
    for _ in range(iterations):
        columns = numpy.hstack([t[:, None] * s[:, None] ** numpy.arange(1, poles + 1), -(s[:, None] ** numpy.arange(zeros + 1))])
        rows = columns * weight[:, None]
        solution = numpy.linalg.lstsq(numpy.vstack([rows.real, rows.imag]),
                                      numpy.concatenate([(-t * weight).real, (-t * weight).imag]), rcond=None)[0]
        denominator = numpy.concatenate([[1.0], solution[:poles]])
        numerator = solution[poles:]
        weight = 1 / numpy.abs(numpy.polyval(denominator[::-1], s))
    if not (numpy.all(numpy.isfinite(numerator)) and numpy.all(numpy.isfinite(denominator))):
        raise ValueError("the loop fit did not converge")
    return numerator, denominator


def fitted_gain(numerator, denominator, frequency):
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float) / FIT_SCALE
    return numpy.polyval(numerator[::-1], s) / numpy.polyval(denominator[::-1], s)


def roots_mhz(coefficients):
    """Roots of a polynomial in s / FIT_SCALE, as frequencies in MHz (negative real parts for left-half-plane roots)."""
    return numpy.roots(coefficients[::-1]) * FIT_SCALE / (2 * numpy.pi) / 1e6


def margins(frequency, gain):
    """Phase margin in degrees, gain margin in dB, crossover and phase crossover in Hz.

    The crossover is the last fall of |T| through 1, and the gain margin is read
    at the first fall of the phase through -180 degrees above it. A loop with no
    crossover or no phase crossover in the sweep fails.
    """
    frequency, gain = numpy.asarray(frequency, dtype=float), numpy.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(gain) != len(frequency) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the sweep needs three or more rising frequencies, one gain for each")
    if not numpy.all(numpy.isfinite(gain)) or numpy.any(gain == 0):
        raise ValueError("the loop gain has a zero or a value that is not finite")
    magnitude = numpy.log(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    # reference the phase to its low-frequency value, near 0 for negative feedback
    phase -= 360 * round(phase[0] / 360)
    log_f = numpy.log(frequency)

    falls = numpy.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if not len(falls):
        raise ValueError("|T| does not fall through 1 in the sweep")
    k = falls[-1]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossover = math.exp(log_f[k] + share * (log_f[k + 1] - log_f[k]))
    phase_margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])

    below = numpy.nonzero((phase[:-1] > -180) & (phase[1:] <= -180) & (frequency[:-1] >= crossover))[0]
    if not len(below):
        raise ValueError("the phase does not reach -180 degrees above the crossover in the sweep")
    j = below[0]
    share = (phase[j] + 180) / (phase[j] - phase[j + 1])
    phase_crossover = math.exp(log_f[j] + share * (log_f[j + 1] - log_f[j]))
    gain_margin = -20 / math.log(10) * (magnitude[j] + share * (magnitude[j + 1] - magnitude[j]))
    return phase_margin, gain_margin, crossover, phase_crossover


def run(name, vctrl, vdd, feeds, gate):
    saved = ["v(xdut.vring)", "v(vdd)", probe(SHUNT, "n"), INJECTOR] + [probe(n, "p") for n in feeds]
    body = CIRCUIT.format(vctrl=f"{vctrl:.4f}", vdd=f"{vdd:.4f}", rsupply=RSUPPLY, enable=f"{ENABLE * 1e9:g}", rise=f"{ENABLE * 1e9 + 0.1:g}",
                          inject=f"{INJECT * 1e9:g}", inject_end=f"{(INJECT + EDGE) * 1e9:g}", gate=f"{gate:g}",
                          step=f"{STEP * 1e12:g}", stop=f"{STOP * 1e9:g}", saved=" ".join(saved))
    return spice.simulate(name, body, saved)


def main():
    corner = spice.corner()
    vctrl = float(spice.setting("VCTRL"))
    vdd = corner["vdd"]
    print(f"reg_loop at {corner['name']}, vctrl {vctrl:g} V", flush=True)
    feeds = feed_devices(spice.cells())

    # level, settling and running currents, from the run without the step
    plain = run("reg_plain", vctrl, vdd, feeds, 0.0)
    time = plain["time"]
    start = time[-1] - MEAN_SPAN
    feed = window_mean(time, sum(numpy.abs(plain[probe(n, "p")]) for n in feeds), start, time[-1])
    shunt = window_mean(time, plain[probe(SHUNT, "n")], start, time[-1])
    level, settle = rail_figures(time, plain["v(xdut.vring)"], plain["v(vdd)"])
    print(f"running means: feed {feed * 1e3:.4f} mA, shunt {shunt * 1e3:.4f} mA, core and converter {(feed - shunt) * 1e3:.4f} mA")
    print(f"level_pct = {level:.4f}")
    print(f"settle_pct = {settle:.4f}")
    print(f"shunt_ma = {shunt * 1e3:.5f}")
    if vctrl <= 0:
        print("no loop reading at vctrl 0 V, where the ring is off")
        return 0
    if shunt <= 0:
        raise RuntimeError("the shunt carries no current while the ring runs, so the loop has no working point")

    # the same run with the step
    stepped = run("reg_step", vctrl, vdd, feeds, INJECT_GATE)
    if len(stepped["time"]) != len(time) or numpy.max(numpy.abs(stepped["time"] - time)) > 1e-15:
        raise RuntimeError("the two runs do not share their time points")
    before = time < INJECT
    drift = numpy.max(numpy.abs(stepped["v(xdut.vring)"][before] - plain["v(xdut.vring)"][before]))
    if drift > 1e-6:
        raise RuntimeError(f"the runs differ by {drift * 1e3:.3f} mV before the step, so they are not paired")
    shunt_change = stepped[probe(SHUNT, "n")] - plain[probe(SHUNT, "n")]
    injected = stepped[INJECTOR] - plain[INJECTOR]
    rail_change = stepped["v(xdut.vring)"] - plain["v(xdut.vring)"]
    tail = time >= time[-1] - 2e-9
    print(f"step: {numpy.mean(injected[tail]) * 1e6:.2f} uA injected, shunt {numpy.mean(shunt_change[tail]) * 1e6:+.2f} uA, "
          f"vring {numpy.min(rail_change) * 1e3:+.3f} mV at most, {numpy.mean(rail_change[tail]) * 1e3:+.4f} mV at the end")
    gain = loop_gain(time, shunt_change, injected, INJECT)
    try:
        direct = margins(FREQUENCIES, gain)
        print(f"direct reading: phase margin {direct[0]:.2f} deg, gain margin {direct[1]:.2f} dB, crossover {direct[2] / 1e6:.2f} MHz")
    except ValueError as problem:
        print(f"direct reading: {problem}")
    numerator, denominator = fit_loop(FREQUENCIES, gain)
    model = fitted_gain(numerator, denominator, FREQUENCIES)
    # judge the fit where the reading stands clear of the ring's ripple
    inside = (FREQUENCIES >= FIT_BAND[0]) & (FREQUENCIES <= FIT_BAND[1]) & (numpy.abs(gain) >= 0.1)
    misfit = numpy.sqrt(numpy.mean(numpy.abs(model[inside] / gain[inside] - 1) ** 2))
    print("fitted poles (MHz): " + ", ".join(f"{p.real:.2f}{p.imag:+.2f}j" for p in roots_mhz(denominator)))
    print("fitted zeros (MHz): " + ", ".join(f"{z.real:.2f}{z.imag:+.2f}j" for z in roots_mhz(numerator)))
    print(f"fit_misfit_pct = {100 * misfit:.2f}")
    if not misfit <= FIT_MISFIT:
        raise RuntimeError(f"the fit misses the reading by {misfit:.0%} where |T| is above 0.1, so the loop's margins cannot be read")
    # A right-half-plane pole below the band only trades the sign of the fitted
    # gain against the integrator's low pole, and looks the same in the band.
    unstable = [p for p in roots_mhz(denominator) if p.real > 0 and abs(p) * 1e6 >= FIT_BAND[0]]
    if unstable:
        raise RuntimeError(f"the fitted loop gain has a pole in the right half plane at {unstable[0]:.2f} MHz")
    phase_margin, gain_margin, crossover, phase_crossover = margins(FREQUENCIES, model)
    index = int(numpy.argmin(numpy.abs(FREQUENCIES - 10.7e6)))
    print(f"loop gain {abs(model[index]):.2f} at 10.7 MHz")
    print(f"crossover_mhz = {crossover / 1e6:.2f}")
    print(f"phase_crossover_mhz = {phase_crossover / 1e6:.2f}")
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"gain_margin_db = {gain_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
