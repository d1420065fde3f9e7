"""Tests of the ripple bench's edge-time fit."""

import math

import numpy
import pytest

from bukit import ripple

START = ripple.RIPPLE_START
FIRST_EDGE = START + ripple.GUARD
HERTZ = dict(ripple.TONES)


def synthetic_edges(tones, period=1.0e-9, drift=2e-16, count=190, noise=0.1e-12, seed=7):
    """Edge times t_k = t0 + T k + drift k^2 + sum A sin(w (t_k - start) + phase), with a little noise.

    tones maps a frequency to (amplitude in s, phase in rad). The tone terms
    are taken at the edge itself, as in the fit, so t_k is found by iteration.
    """
    cycle = numpy.arange(count)
    line = FIRST_EDGE + period * cycle + drift * cycle ** 2
    edges = line.copy()
    for _ in range(20):
        edges = line + sum(amplitude * numpy.sin(2 * math.pi * hertz * (edges - START) + phase)
                           for hertz, (amplitude, phase) in tones.items())
    return edges + numpy.random.default_rng(seed).normal(0, noise, count)


def test_fit_returns_depth_and_phase_of_each_tone():
    print("three tones of unequal depth and phase with a drift")
    tones = {HERTZ["10mhz"]: (21e-12, 0.5), HERTZ["37mhz"]: (6e-12, -2.0), HERTZ["130mhz"]: (3e-12, 3.5)}
    values = ripple.figures(synthetic_edges(tones))
    assert values["tie_10mhz_ps"] == pytest.approx(21, rel=0.02)
    assert values["tie_37mhz_ps"] == pytest.approx(6, rel=0.03)
    assert values["tie_130mhz_ps"] == pytest.approx(3, rel=0.05)
    assert values["tie_10mhz_inphase_ps"] == pytest.approx(21 * math.cos(0.5), abs=0.3)
    assert values["tie_37mhz_inphase_ps"] == pytest.approx(6 * math.cos(-2.0), abs=0.2)
    assert values["tie_130mhz_inphase_ps"] == pytest.approx(3 * math.cos(3.5), abs=0.1)
    assert values["edges"] == 190
    assert values["residual_ps"] == pytest.approx(0.1, rel=0.3)


def test_period_modulation_is_w_times_tie_per_100mv():
    print("21 ps at 10.7 MHz per 10 mV is 1.41 %/100 mV of period")
    values = ripple.figures(synthetic_edges({HERTZ["10mhz"]: (21e-12, 0.0)}, drift=0))
    assert values["period_10mhz_pct"] == pytest.approx(2 * math.pi * 10.7e6 * 21e-12 * 1000, rel=0.02)
    assert values["period_ps"] == pytest.approx(1000, abs=0.05)


def test_depth_is_scaled_to_10mv_of_ripple():
    tones = {HERTZ["37mhz"]: (8e-12, 1.0)}
    values = ripple.figures(synthetic_edges(tones), amplitude=0.020)
    assert values["tie_37mhz_ps"] == pytest.approx(4, rel=0.03)


def test_sign_of_the_inphase_part():
    print("edges late while the supply is high, then early")
    late = ripple.figures(synthetic_edges({HERTZ["37mhz"]: (5e-12, 0.0)}))
    early = ripple.figures(synthetic_edges({HERTZ["37mhz"]: (5e-12, math.pi)}))
    assert late["tie_37mhz_inphase_ps"] == pytest.approx(5, abs=0.2)
    assert early["tie_37mhz_inphase_ps"] == pytest.approx(-5, abs=0.2)
    quadrature = ripple.figures(synthetic_edges({HERTZ["37mhz"]: (5e-12, math.pi / 2)}))
    assert abs(quadrature["tie_37mhz_inphase_ps"]) < 0.2
    assert quadrature["tie_37mhz_ps"] == pytest.approx(5, rel=0.03)


@pytest.mark.parametrize("name", ["10mhz", "37mhz", "130mhz"])
def test_each_tone_lands_on_its_own_figure(name):
    print(f"one tone at {HERTZ[name] / 1e6:g} MHz alone")
    values = ripple.figures(synthetic_edges({HERTZ[name]: (8e-12, 0.3)}))
    for other in HERTZ:
        if other == name:
            assert values[f"tie_{other}_ps"] == pytest.approx(8, rel=0.03)
        else:
            assert values[f"tie_{other}_ps"] < 0.1


def test_tone_off_the_fitted_frequencies_fails():
    print("a 50 MHz tone, which the fit does not hold, leaves a large residual")
    with pytest.raises(ValueError, match="residual|RMS"):
        ripple.figures(synthetic_edges({50e6: (8e-12, 0.0), HERTZ["10mhz"]: (10e-12, 0.0)}))


@pytest.mark.parametrize("hertz", [36e6, 125e6])
def test_tone_a_little_off_its_fitted_frequency_fails(hertz):
    print(f"a tone at {hertz / 1e6:g} MHz, near but not on a fitted tone")
    with pytest.raises(ValueError, match="RMS"):
        ripple.figures(synthetic_edges({hertz: (20e-12, 0.0)}, drift=0))


def test_drift_alone_gives_no_tone():
    values = ripple.figures(synthetic_edges({}, drift=5e-16))
    assert max(values[f"tie_{name}_ps"] for name in HERTZ) < 0.1


def test_short_input_fails():
    edges = synthetic_edges({HERTZ["10mhz"]: (10e-12, 0.0)})
    with pytest.raises(ValueError):
        ripple.figures(edges[:40])
    with pytest.raises(ValueError):
        ripple.figures([])


def test_short_span_fails_even_with_enough_edges():
    # 150 edges of 0.5 ns span 75 ns, under a period and a half of 10.7 MHz
    edges = synthetic_edges({}, period=0.5e-9, count=150, drift=0)
    with pytest.raises(ValueError, match="cycles"):
        ripple.figures(edges)


def test_garbled_input_fails():
    edges = synthetic_edges({HERTZ["10mhz"]: (10e-12, 0.0)})
    missing = numpy.delete(edges, 90)
    with pytest.raises(ValueError, match="missing or extra"):
        ripple.figures(missing)
    extra = numpy.sort(numpy.append(edges, edges[90] + 0.3e-9))
    with pytest.raises(ValueError, match="missing or extra"):
        ripple.figures(extra)
    shuffled = edges.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(ValueError, match="rise"):
        ripple.figures(shuffled)
    broken = edges.copy()
    broken[50] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        ripple.figures(broken)
    with pytest.raises(ValueError):
        ripple.figures(edges.reshape(10, 19))


def test_clock_too_slow_for_the_highest_tone_fails():
    edges = synthetic_edges({}, period=4e-9, count=120, drift=0)
    with pytest.raises(ValueError, match="half the clock"):
        ripple.figures(edges)


def test_node_ripple_reads_each_tone():
    print("three tones of 10, 8 and 6 mV on 1.8 V, sampled unevenly")
    rng = numpy.random.default_rng(3)
    time = numpy.sort(rng.uniform(0, 220e-9, 40000))
    depths = {"10mhz": 0.010, "37mhz": 0.008, "130mhz": 0.006}
    values = 1.8 + sum(numpy.where(time >= START, depth * numpy.sin(2 * math.pi * HERTZ[name] * (time - START) + 1.0), 0)
                       for name, depth in depths.items())
    read = ripple.node_ripple(time, values)
    for name, depth in depths.items():
        assert read[name] == pytest.approx(depth, rel=0.01)


def test_supply_puts_three_sines_in_series_ahead_of_the_resistor():
    text = ripple.supply(1.8)
    lines = text.splitlines()
    assert lines[0] == "Vsupply vdd_dc 0 {vdd}"
    assert [line.split()[1:3] for line in lines[1:]] == [["vdd_tone1", "vdd_dc"], ["vdd_tone2", "vdd_tone1"],
                                                          ["vdd_source", "vdd_tone2"]]
    assert "SIN(0 0.01 1.07e+07 30n)" in lines[1]
    assert "SIN(0 0.01 1.319e+08 30n)" in lines[3]


def test_tones_are_not_multiples_of_one_another():
    frequencies = sorted(HERTZ.values())
    for low, high in zip(frequencies, frequencies[1:]):
        ratio = high / low
        assert abs(ratio - round(ratio)) > 0.3


def test_settled_change_of_a_settling_ring():
    start = ripple.RIPPLE_START
    steady = numpy.arange(0, start, 1e-9)
    assert ripple.settled_change(steady) == pytest.approx(0, abs=1e-9)
    slowing = numpy.concatenate([numpy.arange(0, start - 4e-9, 1e-9), start - 4e-9 + numpy.arange(4) * 1.05e-9])
    assert ripple.settled_change(slowing) == pytest.approx(0.05, rel=1e-6)
    speeding = numpy.concatenate([numpy.arange(0, start - 4e-9, 1e-9), start - 4e-9 + numpy.arange(4) * 0.95e-9])
    assert ripple.settled_change(speeding) == pytest.approx(-0.05, rel=1e-6)
    with pytest.raises(ValueError):
        ripple.settled_change(numpy.arange(0, start - 8e-9, 1e-9))


def rail_samples(depths, phases, step=5e-12, drift=0.0):
    """A 1.6 V rail with the given tone depths, a 1 GHz ring ripple of 2 mV and an optional settling tail."""
    time = numpy.arange(0, ripple.STOP, step)
    values = 1.6 + 0.002 * numpy.sin(2 * math.pi * 1e9 * time) + drift * numpy.exp(-time / 60e-9)
    for name, depth in depths.items():
        values += numpy.where(time >= START, depth * numpy.sin(2 * math.pi * HERTZ[name] * (time - START) + phases[name]), 0)
    return time, values


def test_rejection_of_unequal_tones_in_both_orders():
    print("10 mV of each tone on vdd, and 1, 0.5 and 2 mV on the rail, then the same depths reversed")
    phases = {"10mhz": 0.4, "37mhz": -1.2, "130mhz": 2.5}
    supply = ripple.node_ripple(*rail_samples({name: 0.010 for name in HERTZ}, phases))
    for depths, expected in (({"10mhz": 1e-3, "37mhz": 0.5e-3, "130mhz": 2e-3}, (-20.0, -26.02, -13.98)),
                             ({"10mhz": 2e-3, "37mhz": 1e-3, "130mhz": 0.5e-3}, (-13.98, -20.0, -26.02))):
        rail = ripple.node_ripple(*rail_samples(depths, phases, step=7e-12, drift=2e-3))
        rejection = ripple.rejection_db(supply, rail)
        for name, value in zip(HERTZ, expected):
            assert rejection[name] == pytest.approx(value, abs=0.25)


def test_rejection_needs_a_supply_tone_and_every_rail_tone():
    supply = {"10mhz": 0.010, "37mhz": 0.0, "130mhz": 0.010}
    with pytest.raises(ValueError, match="no 37mhz tone"):
        ripple.rejection_db(supply, {name: 1e-3 for name in HERTZ})
    with pytest.raises(ValueError, match="130mhz"):
        ripple.rejection_db({name: 0.010 for name in HERTZ}, {"10mhz": 1e-3, "37mhz": 1e-3})


def test_rail_without_a_tone_reads_far_below_the_limit():
    supply = {name: 0.010 for name in HERTZ}
    rejection = ripple.rejection_db(supply, {"10mhz": 0.0, "37mhz": 1e-3, "130mhz": 1e-3})
    assert rejection["10mhz"] < -100
    assert rejection["37mhz"] == pytest.approx(-20.0)


def test_node_ripple_refuses_garbled_samples():
    time, values = rail_samples({"10mhz": 1e-3}, {"10mhz": 0.0})
    broken = values.copy()
    broken[100] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        ripple.node_ripple(time, broken)
    with pytest.raises(ValueError, match="one length"):
        ripple.node_ripple(time, values[:-1])
    with pytest.raises(ValueError, match="too few"):
        ripple.node_ripple(time[time < START + 1e-9][-5:], values[time < START + 1e-9][-5:])


def test_rail_change_of_a_settling_rail():
    print("a rail 4 mV below its level with a 3 ns time constant, rising and then falling")
    time = numpy.arange(0, START, 10e-12)
    span = ripple.SETTLED_SPAN
    rising = 1.6 - 4e-3 * numpy.exp(-(time - (START - span)) / 3e-9)

    # the mean of the exponential over each half of the span
    def half_mean(first, last):
        return -4e-3 * 3e-9 * (math.exp(-first / 3e-9) - math.exp(-last / 3e-9)) / (last - first)
    expected = half_mean(span / 2, span) - half_mean(0, span / 2)
    assert ripple.rail_change(time, rising) == pytest.approx(expected, rel=0.01)
    assert expected > 1e-3
    assert ripple.rail_change(time, 3.2 - rising) == pytest.approx(-expected, rel=0.01)
    assert ripple.rail_change(time, numpy.full_like(time, 1.6)) == pytest.approx(0, abs=1e-12)
    with pytest.raises(ValueError):
        ripple.rail_change(time[time < START - span / 2], rising[time < START - span / 2])
