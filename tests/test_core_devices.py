"""Tests of the core's device roles in schematic and extracted netlists."""

import pytest

from bukit import spice

EXTRACTED = """
.subckt vco_core vdd vring vss en vctrl ngate outp outn
X0 vring vring vring vring sky130_fd_pr__pfet_01v8 w=7 l=0.25
X1 xring_ring1p vbp vring vring sky130_fd_pr__pfet_01v8 w=7 l=0.25
X2 vring vbp outn vring sky130_fd_pr__pfet_01v8 w=7 l=0.25
X3 vbp vbp vring vring sky130_fd_pr__pfet_01v8 w=7 l=0.25
X4 xbias_pgate vctrl xbias_source vss sky130_fd_pr__nfet_01v8 w=5 l=1
X5 vss ngate vbp vss sky130_fd_pr__nfet_01v8 w=5 l=1
X6 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X7 xbias_pdiode xbias_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15
.ends
.subckt cmos_conv vdd vring vss en inp inn out
.ends
"""

SCHEMATIC = """
.subckt vtoi vdd vring vss en vctrl vbp ngate
.ends
.subckt vco_core vdd vring vss en vctrl ngate outp outn
Xbias vdd vring vss en vctrl vbp ngate vtoi
.ends
"""


def test_extracted_roles_by_connection():
    print("roles of an extracted core, with one load finger's drain and source swapped")
    roles = spice.core_devices(EXTRACTED)
    assert roles["loads"] == ["@m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8", "@m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8"]
    assert roles["load_ring1p"] == ["@m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8"]
    assert roles["converter"] == ["@m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8"]
    assert roles["mirror"] == ["@m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8"]
    assert roles["ring1p"] == "v(xdut.xcore.xring_ring1p)"


def test_diode_and_dummy_are_no_loads():
    roles = spice.core_devices(EXTRACTED)
    assert not any(".x0." in probe or ".x3." in probe or ".x7." in probe for probe in roles["loads"])


def test_schematic_roles_by_name():
    roles = spice.core_devices(SCHEMATIC)
    assert len(roles["loads"]) == 6
    assert roles["converter"] == ["@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8"]


def test_load_on_vdd_is_no_ring_load():
    print("a vbp-gated PMOS on vdd rather than vring is not taken for a ring load")
    text = EXTRACTED.replace("X2 vring vbp outn vring", "X2 vdd vbp outn vdd")
    roles = spice.core_devices(text)
    assert roles["loads"] == ["@m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8"]


def test_extracted_core_without_a_role_fails():
    text = EXTRACTED.replace("X4 xbias_pgate vctrl", "X4 xbias_pgate xbias_other")
    with pytest.raises(ValueError):
        spice.core_devices(text)


def test_extracted_core_without_the_mirror_fails():
    print("a mirror whose gate is not the ngate port is not found, and the roles fail")
    text = EXTRACTED.replace("X5 vss ngate vbp", "X5 vss xbias_ngate vbp")
    with pytest.raises(ValueError):
        spice.core_devices(text)
