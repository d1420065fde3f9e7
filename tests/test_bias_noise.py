"""Tests of the bias-noise arithmetic and the noise log read-out."""

import math

import pytest

from bukit import bias_noise

NETLIST = """
.subckt delay_cell vdd vss vbp rst inp inn outp outn
XMPP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.25 nf=8
XMPN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.25 nf=8
XMIP outn inp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
.ends delay_cell
.subckt vco_ring vdd vss vbp enb outp outn
Xstage1 vdd vss vbp enb outn outp ring1p ring1n delay_cell
Xstage2 vdd vss vbp vss ring1p ring1n ring2p ring2n delay_cell
Xstage3 vdd vss vbp vss ring2p ring2n outp outn delay_cell
.ends vco_ring
.subckt vtoi vdd vring vss en vctrl vbp ngate
XMD pgate vctrl source vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16
XR1 source rbottom vss sky130_fd_pr__res_high_po w=1.41 l=2
.ends vtoi
"""

LOG = """
i(vmiddle) = 3.000000e-03
onoise.m.xbias.xmd.msky130_fd_pr__nfet_01v8 = 3.000000e-10
onoise.m.xbias.xmd.msky130_fd_pr__nfet_01v8.1overf = 2.000000e-10
onoise_r.xbias.xr1.rbody = 3.000000e-11
onoise_r.xbias.xr1.rbody_thermal = 3.000000e-11
onoise_r.xbias.xr1.rhead = 4.000000e-11
onoise.m.xload1.msky130_fd_pr__pfet_01v8 = 1.000000e-11
"""


def test_phase_noise_of_known_frequency_noise():
    print("65 nV/rtHz through 2.3 GHz/V is 150 Hz/rtHz, -79.5 dBc/Hz at 1 MHz")
    assert bias_noise.phase_noise_dbc(2.3e9, 65e-9) == pytest.approx(10 * math.log10((2.3e9 * 65e-9) ** 2 / 2e12), abs=1e-9)
    assert bias_noise.phase_noise_dbc(2.3e9, 65e-9) == pytest.approx(-79.52, abs=0.01)


def test_twice_the_noise_is_six_db_worse():
    assert bias_noise.phase_noise_dbc(2.3e9, 130e-9) - bias_noise.phase_noise_dbc(2.3e9, 65e-9) == pytest.approx(6.02, abs=0.01)


def test_gain_sign_and_size():
    print("gain from 0.95 and 1.05 GHz at 25 mV either side")
    assert bias_noise.gain(0.95e9, 1.05e9) == pytest.approx(2.0e9)
    assert bias_noise.gain(1.05e9, 0.95e9) < 0


def test_gain_fails_where_the_ring_stopped():
    with pytest.raises(RuntimeError):
        bias_noise.gain(0.0, 1.05e9)


def test_contributions_add_in_power_per_device():
    devices = bias_noise.contributions(bias_noise.printed(LOG))
    assert devices["xbias.xmd"] == pytest.approx(9e-20)
    assert devices["xbias.xr1"] == pytest.approx(9e-22 + 16e-22)
    assert set(devices) == {"xbias.xmd", "xbias.xr1", "xload1"}


def test_silent_resistor_fails():
    devices = bias_noise.contributions(bias_noise.printed(LOG.replace("3.000000e-11", "0").replace("4.000000e-11", "0")))
    with pytest.raises(RuntimeError):
        bias_noise.check_devices(devices, ["xmd", "xr1"])


def test_missing_device_fails():
    devices = bias_noise.contributions(bias_noise.printed(LOG))
    with pytest.raises(RuntimeError):
        bias_noise.check_devices(devices, ["xmd", "xr1", "xmpd"])


def test_six_loads_from_three_stages():
    lines = bias_noise.load_lines(NETLIST)
    print("\n".join(lines))
    assert len(lines) == 6
    print("every load sits on the rail vring, not on vdd")
    assert all(line.split()[1:5] == ["middle", "vbp", "vring", "vring"] for line in lines)
    assert all("w=56" in line and "l=0.25" in line for line in lines)


def test_netlist_without_the_cell_fails():
    with pytest.raises(ValueError):
        bias_noise.load_lines(NETLIST.replace("delay_cell", "other_cell"))
