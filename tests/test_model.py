import math

import numpy
import pytest

from bukit import model

UT = model.thermal_voltage(27.0)
LAW = (0.58, 1.2, model.I_SPEC, 1.2e3)


def ring_frequency(current, charge=2.2e-13, exponent=0.2, vdd=model.NOMINAL, push=0.1, curvature=0.0):
    growth = model.swing_growth(current, exponent, curvature)
    return current / (charge * growth * (1 + push * (vdd - model.NOMINAL)))


def test_vtoi_law_recovered_from_four_points():
    print("fitting the vtoi law to a known curve")
    currents = model.vtoi(model.FIT_VCTRL, LAW, UT)
    fitted = model.fit_vtoi(model.FIT_VCTRL, currents, UT)
    predicted = model.vtoi(0.9, fitted, UT)
    assert predicted == pytest.approx(model.vtoi(0.9, LAW, UT), rel=0.01)


def test_vtoi_fit_follows_a_doubled_current():
    currents = model.vtoi(model.FIT_VCTRL, LAW, UT)
    doubled = model.fit_vtoi(model.FIT_VCTRL, 2 * currents, UT)
    assert model.vtoi(0.9, doubled, UT) == pytest.approx(2 * model.vtoi(0.9, LAW, UT), rel=0.02)


def test_vtoi_rises_with_vctrl():
    currents = model.vtoi([0.6, 0.9, 1.3], LAW, UT)
    assert currents[0] < currents[1] < currents[2]


def test_vtoi_fit_refuses_too_few_or_empty_points():
    with pytest.raises(ValueError):
        model.fit_vtoi([0.6, 0.65, 1.3], [1e-5, 2e-5, 3e-4], UT)
    with pytest.raises(ValueError):
        model.fit_vtoi(model.FIT_VCTRL, [1e-5, 0.0, 2e-4, 3e-4], UT)


def test_ring_law_recovered():
    currents = [60e-6, 420e-6, 540e-6]
    charge, exponent, curvature = model.fit_ring(currents, [ring_frequency(i, curvature=0.012) for i in currents])
    assert charge == pytest.approx(2.2e-13, rel=1e-6)
    assert exponent == pytest.approx(0.2, abs=1e-6)
    assert curvature == pytest.approx(0.012, abs=1e-6)


def test_ring_law_from_two_points_is_a_power():
    currents = [420e-6, 540e-6]
    charge, exponent, curvature = model.fit_ring(currents, [ring_frequency(i) for i in currents])
    assert (charge, exponent, curvature) == (pytest.approx(2.2e-13, rel=1e-6), pytest.approx(0.2, abs=1e-6), 0.0)


def test_ring_law_skips_a_stopped_point():
    currents = [40e-6, 60e-6, 420e-6, 540e-6]
    frequencies = [0.0] + [ring_frequency(i) for i in currents[1:]]
    charge, exponent, curvature = model.fit_ring(currents, frequencies)
    assert charge == pytest.approx(2.2e-13, rel=1e-6)
    assert curvature == pytest.approx(0.0, abs=1e-6)


def test_ring_law_with_one_live_point_or_none():
    charge, exponent, curvature = model.fit_ring([40e-6, 500e-6], [0.0, 1.5e9])
    assert (charge, exponent, curvature) == (pytest.approx(500e-6 / 1.5e9), 0.0, 0.0)
    with pytest.raises(ValueError):
        model.fit_ring([40e-6, 500e-6], [0.0, 0.0])


def test_supply_push_sign_and_size():
    assert model.supply_push(0.99, 1.01) == pytest.approx(0.1, rel=1e-3)
    assert model.supply_push(1.01, 0.99) == pytest.approx(-0.1, rel=1e-3)
    with pytest.raises(ValueError):
        model.supply_push(0.0, 1.0)


def test_swing_push_reproduces_the_supply_points():
    ring = (2.2e-13, 0.2, 0.01)
    current, bias = 400e-6, 0.16
    low, high = (ring_frequency(current * (1 + bias * (vdd - model.NOMINAL)), exponent=0.2, curvature=0.01, vdd=vdd, push=0.25)
                 for vdd in model.SUPPLIES)
    assert model.swing_push(ring, bias, current, low, high) == pytest.approx(0.25, rel=1e-6)
    assert model.swing_push(ring, bias, current, high, low) < 0.25


def test_gain_variation_of_a_straight_and_a_bent_law():
    straight = [(v, 1.8, 2e9 * v) for v in numpy.arange(0.3, 0.6, 0.01)]
    assert model.gain_variation(straight) == pytest.approx(0.0, abs=1e-6)
    bent = [(v, 1.8, 1e9 * v * v) for v in numpy.arange(0.8, 1.1, 0.001)]
    spread = 100 * (1 - math.sqrt(0.8)) / math.sqrt(0.8)
    assert model.gain_variation(bent) == pytest.approx(spread, rel=0.01)
    assert model.gain_variation(list(reversed(bent))) == pytest.approx(spread, rel=0.01)


def test_gain_variation_needs_the_band():
    with pytest.raises(ValueError):
        model.gain_variation([(v, 1.8, 1e8 * v) for v in numpy.arange(0.5, 1.3, 0.01)])


def test_error_in_percent_of_the_core():
    assert model.error_pct(1.03e9, 1.0e9) == pytest.approx(3.0)
    assert model.error_pct(0.5e9, 1.0e9) == pytest.approx(50.0)
    assert model.error_pct(1.0e9, 0.0) == 100.0


def test_model_output_parsed_and_garbled_output_refused():
    law, clocks = model.read_model_output("law 0.9000 1.800 8.0e+08\nlaw 0.9050 1.800 8.1e+08\nclock 0.9000 1.700 7.9e+08\n")
    assert law[1] == (0.905, 1.8, 8.1e8)
    assert clocks[(0.9, 1.7)] == 7.9e8
    with pytest.raises(ValueError):
        model.read_model_output("law 0.9 1.8 8e8\nclock 0.9 1.8 nan\n")
    with pytest.raises(ValueError):
        model.read_model_output("law 0.9 1.8\nlaw 0.95 1.8 8e8\nclock 0.9 1.8 8e8\n")
    with pytest.raises(ValueError):
        model.read_model_output("")


def test_model_in_icarus_follows_its_equations(tmp_path):
    print("running the model in Icarus at known parameters")
    values = model.parameters(LAW, (2.2e-13, 0.2, 0.01), 0.15, 0.1, 27.0)
    points = [(0.9, 1.8), (0.9, 1.7), (1.3, 1.8)]
    swept, clocks = model.run_model(values, points, tmp_path)
    for vctrl, vdd in points:
        current = model.vtoi(vctrl, LAW, UT) * (1 + 0.15 * (vdd - model.NOMINAL))
        expected = ring_frequency(current, vdd=vdd, curvature=0.01)
        assert clocks[(vctrl, vdd)] == pytest.approx(expected, rel=2e-3)
    middle = [f for v, s, f in swept if abs(v - 0.9) < 1e-6][0]
    assert middle == pytest.approx(ring_frequency(model.vtoi(0.9, LAW, UT), curvature=0.01), rel=1e-6)
    assert math.isfinite(model.gain_variation(swept))


def test_unfitted_ring_prints_missed_figures(capsys):
    assert model.unfitted("no point oscillates") == 0
    printed = capsys.readouterr().out
    assert "f_high_ghz = 0\n" in printed
    assert "error_pct = 100\n" in printed


def test_vtoi_fit_refuses_a_law_that_follows_no_mos():
    print("fitting a current that doubles every 10 mV")
    vctrl = numpy.array(model.FIT_VCTRL)
    with pytest.raises(ValueError):
        model.fit_vtoi(vctrl, 1e-6 * 2 ** ((vctrl - 0.6) / 0.01), UT)
