"""Tests of the phase-noise conversion and the cell's noise read-out."""

import math

import numpy
import pytest

from bukit import noise

NETLIST = """
.subckt delay_cell vdd vss vbp rst inp inn outp outn
XMPP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.35 nf=8
XMIP outn inp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
.ends delay_cell
.subckt vco_ring vdd vss vbp enb outp outn
Xstage1 vdd vss vbp enb outn outp ring1p ring1n delay_cell
Xstage2 vdd vss vbp vss ring1p ring1n ring2p ring2n delay_cell
Xstage3 vdd vss vbp vss ring2p ring2n outp outn delay_cell
XMD1PN1 vss ring1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ converter input contract
XMD1PP1 vdd ring1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 $ converter input contract
XMD1NN1 vss ring1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ converter input contract
.ends vco_ring
"""

CORE = """
.subckt vco_core vdd vss en vctrl outp outn
Cw1 xring_ring1p xring_ring1n 6e-15
Cw2 xring_ring2p xring_ring2n 3e-15
Cw3 outp outn 3e-15
Cw4 xring_ring1p vss 12e-15
Cw5 xring_ring1n vss 12e-15
Cw6 xring_ring2p vss 15e-15
Cw7 xring_ring2n vss 15e-15
Cw8 outp vss 15e-15
Cw9 outn vss 15e-15
Cw10 vbp vss 40e-15
.ends vco_core
"""

LOG = """
i(vholdp) = 6.5157394488e-04
i(vholdn) = 6.5157394488e-04
frequency = 1.0000000000e+06
inoise_spectrum = 3.0413330106e-07
onoise.m.xcell.xmpp.msky130_fd_pr__pfet_01v8 = 4.0000000000e-12
onoise.m.xcell.xmpp.msky130_fd_pr__pfet_01v8.1overf = 3.0000000000e-12
onoise.m.xcell.xmip.msky130_fd_pr__nfet_01v8 = 3.0000000000e-12
onoise.m.xload.xmip.msky130_fd_pr__nfet_01v8 = 0.0000000000e+00
onoise_spectrum = 5.0000000000e-12
real(admittance) = -6.050363536e-05
imag(admittance) = -5.026548246e-04
"""


def sine_ring(frequency=1e9, middle=0.6, amplitude=0.8, vbp=0.52, stop=20e-9, step=1e-12):
    time = numpy.arange(0.0, stop, step)
    swing = amplitude * numpy.sin(2 * math.pi * frequency * time + 0.3)
    return {"time": time, "v(xdut.ringp)": middle + swing, "v(xdut.ringn)": middle - swing,
            "v(xdut.xcore.vbp)": numpy.full_like(time, vbp)}


def test_known_phase_noise():
    print("10 pA/rtHz, 80 fF, 25 V/ns over 3.5 V at 1 GHz, 3 stages: 7e-12 /Hz, -111.55 dBc/Hz at 1 MHz")
    value = noise.cell_phase_noise_dbc(10e-12, 80e-15, 2.5e10, 3.5, 1e9, 3)
    assert value == pytest.approx(10 * math.log10(7e-12), abs=0.01)
    assert value == pytest.approx(-111.55, abs=0.01)


def test_density_is_an_amplitude_and_charge_divides():
    reference = noise.cell_phase_noise_dbc(10e-12, 80e-15, 2.5e10, 3.5, 1e9, 3)
    print("twice the current density: +6.02 dB; twice the capacitance: -6.02 dB; twice the offset: -6.02 dB")
    assert noise.cell_phase_noise_dbc(20e-12, 80e-15, 2.5e10, 3.5, 1e9, 3) - reference == pytest.approx(6.02, abs=0.01)
    assert noise.cell_phase_noise_dbc(10e-12, 160e-15, 2.5e10, 3.5, 1e9, 3) - reference == pytest.approx(-6.02, abs=0.01)
    assert noise.cell_phase_noise_dbc(10e-12, 80e-15, 2.5e10, 3.5, 1e9, 3, offset=2e6) - reference == pytest.approx(-6.02, abs=0.01)
    assert noise.cell_phase_noise_dbc(10e-12, 80e-15, 2.5e10, 3.5, 1e9, 6) - reference == pytest.approx(3.01, abs=0.01)


def test_gamma_rms_meets_the_closed_form():
    eta, stages, frequency, swing = 0.75, 3, 1e9, 3.5
    slew = eta * stages / math.pi * 2 * math.pi * frequency * swing
    closed = math.sqrt(2 * math.pi ** 2 / 3) / (eta * stages) ** 1.5
    print(f"eta 0.75 and 3 stages give Gamma_rms {closed:.4f}")
    assert noise.gamma_rms(slew, swing, frequency) == pytest.approx(closed, rel=1e-9)
    assert noise.gamma_rms(slew, swing, frequency) == pytest.approx(0.7600, abs=1e-4)


def test_bad_quantity_fails():
    with pytest.raises(ValueError):
        noise.cell_phase_noise_dbc(10e-12, 0.0, 2.5e10, 3.5, 1e9, 3)
    with pytest.raises(ValueError):
        noise.cell_phase_noise_dbc(10e-12, 80e-15, -2.5e10, 3.5, 1e9, 3)


def test_power_sum_in_both_orders():
    print("-80 and -90 dBc/Hz add to -79.59 dBc/Hz")
    assert noise.power_sum_dbc(-80.0, -90.0) == pytest.approx(-79.586, abs=0.001)
    assert noise.power_sum_dbc(-90.0, -80.0) == pytest.approx(-79.586, abs=0.001)
    assert noise.power_sum_dbc(-100.0, -100.0) == pytest.approx(-96.990, abs=0.001)
    with pytest.raises(ValueError):
        noise.power_sum_dbc()


def test_ring_edges_of_a_sine():
    print("outputs 0.6 +/- 0.8 V at 1 GHz: crossing 0.6 V, swing 3.2 V, slew 10.05 V/ns")
    edges = noise.ring_edges(sine_ring())
    assert edges["level"] == pytest.approx(0.6, abs=1e-6)
    assert edges["swing"] == pytest.approx(3.2, rel=1e-4)
    assert edges["slew"] == pytest.approx(2 * 0.8 * 2 * math.pi * 1e9, rel=1e-4)
    assert edges["vbp"] == pytest.approx(0.52)


def test_ring_edges_fail_on_a_stopped_ring_or_a_missing_vector():
    waves = sine_ring()
    stopped = dict(waves, **{"v(xdut.ringn)": waves["v(xdut.ringp)"] - 0.1})
    with pytest.raises(RuntimeError):
        noise.ring_edges(stopped)
    del waves["v(xdut.xcore.vbp)"]
    with pytest.raises(ValueError):
        noise.ring_edges(waves)


def test_cell_noise_read_out():
    density, capacitance, devices = noise.cell_noise(LOG, 1e9)
    print(f"5 pA/rtHz, {capacitance * 1e15:.2f} fF")
    assert density == pytest.approx(5e-12)
    assert capacitance == pytest.approx(80e-15, rel=1e-6)
    assert devices == pytest.approx({"xcell.xmpp": 16e-24, "xcell.xmip": 9e-24, "xload.xmip": 0.0})


@pytest.mark.parametrize("broken", [
    LOG.replace("onoise_spectrum = 5.0000000000e-12", ""),
    LOG.replace("onoise_spectrum = 5.0000000000e-12", "onoise_spectrum = 5.00000x0e-12"),
    LOG.replace("onoise_spectrum = 5.0000000000e-12", "onoise_spectrum = nan"),
    LOG.replace("onoise_spectrum = 5.0000000000e-12", "onoise_spectrum = 0.0"),
    LOG.replace("imag(admittance) = -5.026548246e-04", ""),
    LOG.replace("imag(admittance) = -5.026548246e-04", "imag(admittance) = 5.026548246e-04"),
    LOG.replace("nfet_01v8 = 3.0000000000e-12", "nfet_01v8 = 1.0000000000e-12"),
    "",
])
def test_missing_or_garbled_noise_fails(broken):
    with pytest.raises(RuntimeError):
        noise.cell_noise(broken, 1e9)


def test_converter_inputs_on_both_outputs():
    lines = noise.input_lines(NETLIST)
    print("\n".join(lines))
    assert len(lines) == 4
    assert [line.split()[2] for line in lines] == ["outp", "outp", "outn", "outn"]
    assert lines[0].split()[1:5] == ["vss", "outp", "vss", "vss"]
    assert lines[1].split()[1:5] == ["vdd", "outp", "vdd", "vdd"]


def test_stage_count():
    assert noise.stages(NETLIST) == 3
    with pytest.raises(ValueError):
        noise.stages(NETLIST.replace("delay_cell", "other_cell"))


def test_wiring_means():
    ground_and_pair, pair = noise.wiring(CORE)
    print(f"mean node {ground_and_pair:.2f} fF, mean pair {pair:.2f} fF")
    assert pair == pytest.approx(4.0)
    assert ground_and_pair == pytest.approx((18 * 2 + 18 * 2 + 18 * 2) / 6)


def test_white_density_on_a_power_law():
    frequencies = numpy.logspace(5, 10, 11)
    spectrum = {"frequency": frequencies, "onoise_spectrum": 1e-9 / numpy.sqrt(frequencies)}
    assert noise.white_density(spectrum, 2e8) == pytest.approx(1e-9 / math.sqrt(2e8), rel=1e-9)
    with pytest.raises(ValueError):
        noise.white_density(spectrum, 2e10)
