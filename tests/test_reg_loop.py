"""Tests of the ring regulator's loop and rail measurements."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from bukit import current, reg_loop, wave

CASES = Path(__file__).parent / "cases" / "reg_loop"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def rail(time, enable=2e-9, level=1.6, bumps=()):
    """vring settled 0.5 % above level, with (time, size) bumps of 1 ns."""
    values = numpy.full_like(time, level * 1.005)
    for at, size in bumps:
        values[(time >= at) & (time < at + 1e-9)] = level * (1 + size)
    return values


def test_rail_figures_known_answer():
    print("a rail 0.5 % high, with a 3 % bump before the 10 ns mark and a 1.5 % one after it")
    time = numpy.linspace(0, 40e-9, 4001)
    vdd = numpy.full_like(time, 1.8)
    values = rail(time, bumps=[(7e-9, 0.03), (20e-9, 0.015)])
    level, settle = reg_loop.rail_figures(time, values, vdd)
    assert level == pytest.approx(0.5, abs=1e-6)
    assert settle == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("bumps, worst", [([(15e-9, -0.012), (25e-9, 0.008)], 1.2), ([(15e-9, 0.008), (25e-9, -0.012)], 1.2),
                                          ([(15e-9, 0.016), (25e-9, -0.004)], 1.6), ([(15e-9, -0.004), (25e-9, 0.016)], 1.6)])
def test_rail_settle_takes_the_larger_deviation_in_either_order(bumps, worst):
    print(f"bumps {bumps}: the settling figure is the larger magnitude, {worst} %")
    time = numpy.linspace(0, 40e-9, 4001)
    _, settle = reg_loop.rail_figures(time, rail(time, bumps=bumps), numpy.full_like(time, 1.8))
    assert settle == pytest.approx(worst, abs=1e-6)


def test_rail_figures_refuse_a_short_run():
    print("a run that ends before the rail could settle fails")
    time = numpy.linspace(0, 15e-9, 1501)
    with pytest.raises(ValueError):
        reg_loop.rail_figures(time, rail(time), numpy.full_like(time, 1.8))


def first_order_steps(gain, pole, step=50e-6, start=16e-9, edge=100e-12):
    """Shunt and injected current changes of a loop T = gain / (1 + s / pole) after a current step at start."""
    time = numpy.arange(0, 40e-9, 5e-12)
    injected = step * numpy.clip((time - start) / edge, 0, 1)
    # closed loop: the shunt takes T / (1 + T) of the step, with the pole moved to (1 + gain) pole
    rate, share = (1 + gain) * 2 * numpy.pi * pole, gain / (1 + gain)
    shunt = numpy.zeros_like(time)
    for k in range(1, len(time)):
        dt = time[k] - time[k - 1]
        drive = share * (injected[k] + injected[k - 1]) / 2
        shunt[k] = (shunt[k - 1] * (1 - rate * dt / 2) - rate * dt * drive) / (1 + rate * dt / 2)
    return time, shunt, injected, start


@pytest.mark.parametrize("gain", [4.0, 8.0])
def test_loop_gain_of_a_first_order_loop(gain):
    print(f"a first-order loop of gain {gain} and pole 20 MHz, read at 10 and 100 MHz")
    time, shunt, injected, start = first_order_steps(gain, 20e6)
    frequencies = numpy.array([10e6, 100e6])
    measured = reg_loop.loop_gain(time, shunt, injected, start, frequencies)
    expected = gain / (1 + 1j * frequencies / 20e6)
    assert numpy.abs(measured / expected - 1) == pytest.approx([0, 0], abs=0.01)


def test_loop_gain_sign_follows_the_shunt():
    print("a shunt that adds to the step is positive feedback and reads with the opposite sign")
    time, shunt, injected, start = first_order_steps(4.0, 20e6)
    low = numpy.array([1e6])
    assert reg_loop.loop_gain(time, shunt, injected, start, low)[0].real > 0
    assert reg_loop.loop_gain(time, -shunt * 0.5, injected, start, low)[0].real < 0


def test_loop_gain_refuses_no_step():
    print("an injected current that does not step fails")
    time, shunt, injected, start = first_order_steps(4.0, 20e6)
    with pytest.raises(ValueError):
        reg_loop.loop_gain(time, shunt, numpy.zeros_like(injected), start)


def integrator_loop(gain, pole, frequencies):
    """T = gain / (s (1 + s / p)^2) with p = 2 pi pole: closed-form margins."""
    p = 2 * numpy.pi * pole
    s = 2j * numpy.pi * frequencies
    roots = numpy.roots([1 / p**2, 0, 1, -gain])
    crossover = float(roots[numpy.argmin(numpy.abs(roots.imag))].real)
    phase_margin = 90 - 2 * numpy.degrees(numpy.arctan(crossover / p))
    gain_margin = -20 * numpy.log10(gain / (2 * p))
    return gain / (s * (1 + s / p) ** 2), phase_margin, gain_margin, crossover / (2 * numpy.pi), pole


@pytest.mark.parametrize("gain", [2 * numpy.pi * 20e6, 2 * numpy.pi * 60e6])
def test_margins_of_an_integrator_with_two_poles(gain):
    print(f"integrator of {gain / 2 / numpy.pi / 1e6:.0f} MHz unity gain with a double pole at 100 MHz")
    frequencies = numpy.geomspace(1e6, 2e9, 2000)
    loop, phase_margin, gain_margin, crossover, phase_crossover = integrator_loop(gain, 100e6, frequencies)
    measured = reg_loop.margins(frequencies, loop)
    assert measured[0] == pytest.approx(phase_margin, abs=0.05)
    assert measured[1] == pytest.approx(gain_margin, abs=0.02)
    assert measured[2] == pytest.approx(crossover, rel=2e-3)
    assert measured[3] == pytest.approx(phase_crossover, rel=2e-3)


def test_margins_refuse_a_loop_without_crossover_or_phase_crossover():
    print("a loop below unity everywhere, or one whose phase stops short of -180 degrees, fails")
    frequencies = numpy.geomspace(1e6, 1e9, 500)
    with pytest.raises(ValueError):
        reg_loop.margins(frequencies, 0.5 / (1 + 1j * frequencies / 1e6))
    with pytest.raises(ValueError):
        reg_loop.margins(frequencies, 100 / (1 + 1j * frequencies / 1e6))
    with pytest.raises(ValueError):
        reg_loop.margins(frequencies[::-1], 100 / (1 + 1j * frequencies / 1e6))


def test_fit_recovers_a_loop_of_its_own_form():
    print("one zero over four poles is fitted back to its own margins")
    frequencies = reg_loop.FREQUENCIES
    s = 2j * numpy.pi * frequencies
    loop = 300 * (1 + s / (2 * numpy.pi * 15e6)) / ((1 + s / (2 * numpy.pi * 0.2e6)) * (1 + s / (2 * numpy.pi * 4e6))
                                                   * (1 + s / (2 * numpy.pi * 150e6)) * (1 + s / (2 * numpy.pi * 300e6)))
    numerator, denominator = reg_loop.fit_loop(frequencies, loop)
    fitted = reg_loop.margins(frequencies, reg_loop.fitted_gain(numerator, denominator, frequencies))
    true = reg_loop.margins(frequencies, loop)
    assert fitted[0] == pytest.approx(true[0], abs=0.2)
    assert fitted[1] == pytest.approx(true[1], abs=0.1)


def case_parameters(path):
    line = next(line for line in path.read_text().splitlines() if line.startswith(".param"))
    values = {}
    for name, number, unit in re.findall(r"(\w+)=([\d.]+)([a-z]?)", line):
        values[name] = float(number) * UNITS.get(unit, 1)
    return values


def case_loop(values, frequencies):
    """The analytic loop gain of a case deck, from its parameters."""
    s = 2j * numpy.pi * frequencies
    node = 1 / (1 / values["ro"] + s * values["ca"] + 1 / (values["rz"] + 1 / (s * values["cz"])))
    return (values["gma"] * node / (1 + s * values["tp1"]) / (1 + s * values["tp2"])
            * values["gsh"] / (s * values["c"] + values["g"]))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("name, low_limits", [("loop_wide", True), ("loop_narrow", False)])
def test_method_on_loops_of_known_margins(tmp_path, name, low_limits):
    print(f"{name}: a step through a high-impedance amplifier node, with a ring-like ripple in both runs")
    deck = CASES / f"{name}.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    step, plain = wave.read_wrdata(tmp_path / "step.dat"), wave.read_wrdata(tmp_path / "plain.dat")
    time = step["time"]
    assert numpy.array_equal(time, plain["time"])
    gain = reg_loop.loop_gain(time, step["i(vshunt)"] - plain["i(vshunt)"], step["i(vinj)"] - plain["i(vinj)"], 16e-9)
    frequencies = reg_loop.FREQUENCIES
    true = reg_loop.margins(frequencies, case_loop(case_parameters(deck), frequencies))
    direct = reg_loop.margins(frequencies, gain)
    numerator, denominator = reg_loop.fit_loop(frequencies, gain)
    fitted = reg_loop.margins(frequencies, reg_loop.fitted_gain(numerator, denominator, frequencies))
    print(f"true {true[0]:.2f} deg {true[1]:.2f} dB, direct {direct[0]:.2f} deg {direct[1]:.2f} dB, "
          f"fitted {fitted[0]:.2f} deg {fitted[1]:.2f} dB")
    assert direct[0] == pytest.approx(true[0], abs=1.0)
    assert direct[1] == pytest.approx(true[1], abs=0.3)
    assert fitted[0] == pytest.approx(true[0], abs=1.5)
    assert fitted[1] == pytest.approx(true[1], abs=0.6)
    # the wide loop passes the rows of 45 degrees and 10 dB and the narrow one fails both
    assert (fitted[0] >= 45 and fitted[1] >= 10) == low_limits


SUBCIRCUIT = """* cells
.subckt ring_reg vdd vss en ngate vring
XMF1 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25
XMF2 vring g vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.25
XMSH vring aout vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
.ends ring_reg
"""


def test_feed_devices_of_the_regulator():
    print("the feed is found by name, and a regulator without a feed or a shunt fails")
    assert reg_loop.feed_devices(SUBCIRCUIT) == ["xmf1", "xmf2"]
    with pytest.raises(ValueError):
        reg_loop.feed_devices(SUBCIRCUIT.replace("XMSH", "XMS2"))
    with pytest.raises(ValueError):
        reg_loop.feed_devices(SUBCIRCUIT.replace("XMF", "XMG"))
    with pytest.raises(ValueError):
        reg_loop.feed_devices(SUBCIRCUIT.replace("ring_reg", "other_reg"))


@pytest.mark.parametrize("feed, shunt, excess", [(3.0e-3, 0.5e-3, 20.0), (3.0e-3, 1.0e-3, 50.0)])
def test_feed_excess_known_answer(feed, shunt, excess):
    print(f"feed {feed * 1e3} mA with {shunt * 1e3} mA in the shunt is {excess} % of excess")
    assert current.feed_excess(feed, shunt) == pytest.approx(excess)


def test_feed_excess_refuses_an_idle_or_starved_shunt():
    print("a shunt with no current, or one that takes the whole feed, fails")
    with pytest.raises(ValueError):
        current.feed_excess(3e-3, 0.0)
    with pytest.raises(ValueError):
        current.feed_excess(3e-3, 3e-3)
