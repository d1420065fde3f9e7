"""Tests of the pushing terms measurement."""

import numpy
import pytest

from bukit import pushing_terms


def test_slope_of_a_known_rise():
    print("1.00 to 1.02 over 1.75 to 1.85 V is 2 %/100mV")
    assert pushing_terms.slope_pct(1.00, 1.01, 1.02) == pytest.approx(1.980, abs=1e-3)


def test_slope_keeps_its_sign():
    print("a falling value gives a negative slope")
    assert pushing_terms.slope_pct(1.02, 1.01, 1.00) == pytest.approx(-1.980, abs=1e-3)


def test_slope_scales_with_the_step():
    print("the same change over a 50 mV step is twice as steep")
    assert pushing_terms.slope_pct(1.00, 1.01, 1.02, step=0.05) == pytest.approx(3.960, abs=1e-3)


def test_slope_refuses_a_zero_middle():
    with pytest.raises(ValueError):
        pushing_terms.slope_pct(0.0, 0.0, 0.0)


def test_terms_split_the_ring_slope():
    print("a wider swing slows the ring, and the drive term is what remains")
    ring = [(0.99e9, 0.95, 1.3), (1.00e9, 1.00, 1.3), (1.01e9, 1.05, 1.3)]
    load = [98e-6, 100e-6, 102e-6]
    diode = [99.5e-6, 100e-6, 100.5e-6]
    figures = pushing_terms.terms(ring, load, diode)
    assert figures["ring_pct"] == pytest.approx(2.0)
    assert figures["load_pct"] == pytest.approx(4.0)
    assert figures["swing_pct"] == pytest.approx(-10.0)
    assert figures["drive_pct"] == pytest.approx(8.0)
    assert figures["vtoi_pct"] == pytest.approx(1.0)


def ring_waves(frequency, low, high, stop=25e-9):
    time = numpy.linspace(0, stop, 25001)
    middle, amplitude = (low + high) / 2, (high - low) / 2
    positive = middle + amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    negative = middle - amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    return {"time": time, "v(ringp)": positive, "v(ringn)": negative}


def test_ring_point_of_a_known_ring():
    print("a 1 GHz ring from 0.1 to 1.5 V")
    frequency, swing, middle = pushing_terms.ring_point(ring_waves(1e9, 0.1, 1.5))
    assert frequency == pytest.approx(1e9, rel=1e-3)
    assert swing == pytest.approx(1.4, abs=2e-3)
    assert middle == pytest.approx(0.8, abs=2e-3)


def test_ring_point_refuses_a_stopped_ring():
    waves = ring_waves(1e9, 0.1, 1.5)
    waves["v(ringp)"] = numpy.full_like(waves["time"], 1.2)
    waves["v(ringn)"] = numpy.full_like(waves["time"], 0.1)
    with pytest.raises(RuntimeError):
        pushing_terms.ring_point(waves)


def test_rail_at_extends_the_measured_line():
    print("rails of 1.55, 1.60 and 1.65 V at 1.75 to 1.85 V give 1.50 V at 1.70 V")
    assert pushing_terms.rail_at(1.70, (1.75, 1.80, 1.85), (1.55, 1.60, 1.65)) == pytest.approx(1.50, abs=1e-9)
    assert pushing_terms.rail_at(1.90, (1.75, 1.80, 1.85), (1.55, 1.60, 1.65)) == pytest.approx(1.70, abs=1e-9)


def test_rail_lines_put_every_tone_in_series():
    lines = pushing_terms.rail_lines(1.6, (("a", 1e7), ("b", 4e7))).splitlines()
    print("\n".join(lines))
    assert lines[0].split()[:4] == ["Vrail", "rail_dc", "0", "1.600000"]
    assert [line.split()[1:3] for line in lines[1:]] == [["rail_tone1", "rail_dc"], ["rail_tone2", "rail_tone1"],
                                                         ["rail_source", "rail_tone2"]]
    assert pushing_terms.rail_lines(1.6).splitlines()[-1].split()[1:3] == ["rail_source", "rail_dc"]


FREQUENCIES = [("dc", 1e3), ("10mhz", 10.7e6)]


def test_tone_figures_of_a_known_current():
    print("2 uA/V on 200 uA of loads is 0.1 %/100 mV, and at 10.7 MHz 0.01 % per 10 mV is 1.49 ps")
    values = {"converter": 100e-6, "loads": 200e-6, "ac_dc": 2e-6, "ac_10mhz": 2e-6}
    figures = pushing_terms.tone_figures(values, FREQUENCIES, running=100e-6)
    assert figures["vtoi_rail_dc_pct"] == pytest.approx(0.1)
    assert figures["vtoi_rail_10mhz_pct"] == pytest.approx(0.1)
    assert figures["vtoi_tie_10mhz_ps"] == pytest.approx(1e-4 / (2 * numpy.pi * 10.7e6) * 1e12, rel=1e-9)
    assert figures["vtoi_tie_10mhz_ps"] == pytest.approx(1.487, abs=1e-3)
    assert "vtoi_tie_dc_ps" not in figures


def test_tone_figures_refuse_another_operating_point():
    print("a DC point that carries 20 % more vtoi current than the running ring fails, in both directions")
    values = {"converter": 120e-6, "loads": 200e-6, "ac_dc": 2e-6, "ac_10mhz": 2e-6}
    with pytest.raises(RuntimeError):
        pushing_terms.tone_figures(values, FREQUENCIES, running=100e-6)
    with pytest.raises(RuntimeError):
        pushing_terms.tone_figures({**values, "converter": 80e-6}, FREQUENCIES, running=100e-6)
    assert pushing_terms.tone_figures({**values, "converter": 105e-6}, FREQUENCIES, running=100e-6)


def test_tone_figures_need_a_current():
    values = {"converter": 100e-6, "loads": 0.0, "ac_dc": 2e-6, "ac_10mhz": 2e-6}
    with pytest.raises(RuntimeError):
        pushing_terms.tone_figures(values, FREQUENCIES, running=100e-6)


def test_echoed_reads_each_name_once():
    assert pushing_terms.echoed("load0 = 1.5e-04\ndiode0 = 2e-05\nother text\n") == {"load0": 1.5e-4, "diode0": 2e-5}
    with pytest.raises(RuntimeError):
        pushing_terms.echoed("load0 = 1\nload0 = 2\n")
