"""Tests of the core bench's frequency read-out."""

import math

import numpy
import pytest

from bukit import core


def write_core(path, frequency, stop=20e-9, step=2e-12, sign=1):
    time = numpy.arange(0, stop, step)
    swing = 0.8 * numpy.sin(2 * math.pi * frequency * time)
    with open(path, "w") as file:
        file.write("time v(outp) v(outn)\n")
        for row in zip(time, 0.9 + sign * swing, 0.9 - sign * swing):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_known_frequency(tmp_path):
    print("a 1.3 GHz core output")
    write_core(tmp_path / "core.dat", 1.3e9)
    assert core.core_ghz(tmp_path / "core.dat") == pytest.approx(1.3, rel=1e-3)


def test_half_frequency_is_not_read_as_full(tmp_path):
    write_core(tmp_path / "core.dat", 0.65e9)
    assert core.core_ghz(tmp_path / "core.dat") == pytest.approx(0.65, rel=1e-3)


def test_swapped_outputs_give_the_same_frequency(tmp_path):
    write_core(tmp_path / "core.dat", 1.1e9, sign=-1)
    assert core.core_ghz(tmp_path / "core.dat") == pytest.approx(1.1, rel=1e-3)


def test_still_core_reads_zero(tmp_path):
    write_core(tmp_path / "core.dat", 0.0)
    assert core.core_ghz(tmp_path / "core.dat") == 0.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        core.core_ghz(tmp_path / "core.dat")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "core.dat").write_text("time v(outp)\n0 1\n1e-9 0\n")
    with pytest.raises(ValueError):
        core.core_ghz(tmp_path / "core.dat")


def test_wiring_sums_every_capacitor_on_a_node():
    print("wiring of ring1p from two capacitors, one to another ring node")
    netlist = "Cw0 xring_ring1p vss 1.5e-15\nCw1 xring_ring1p xring_ring1n 2e-15\nX1 a b c d model\n"
    totals = core.wiring_ff(netlist)
    assert totals["xring_ring1p"] == pytest.approx(3.5)
    assert totals["xring_ring1n"] == pytest.approx(2.0)
    assert totals["outp"] == 0.0


def test_wiring_without_capacitors_fails():
    with pytest.raises(ValueError):
        core.wiring_ff("X1 a b c d model\n")


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        core.wiring_ff("Cw0 outp vss 1.5f.x\n")


NETLIST = """* vco_core, extracted by Magic
.subckt vco_core vdd vss en vctrl outp outn
X0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=2.09
X1 outn outp vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.42 ps=3.28 w=3 l=0.15
X2 vdd vbp outp vdd sky130_fd_pr__pfet_01v8 ad=0.98 pd=7.28
+ as=0.98 ps=7.28 w=7 l=0.35
C0 outp vss 1.5e-15
.ends vco_core

.subckt cmos_conv vdd vss en inp inn out
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 out inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends cmos_conv
"""


def test_device_count_takes_mos_and_resistors_of_the_core_only():
    print("three devices in vco_core, one on a continuation line, two more in another cell")
    assert core.device_count(NETLIST) == 3


def test_device_count_of_the_other_cell():
    assert core.device_count(NETLIST, "cmos_conv") == 2


def test_device_count_without_the_core_fails():
    with pytest.raises(ValueError):
        core.device_count(NETLIST.replace("vco_core", "other_core"))


def test_device_count_of_an_unclosed_core_fails():
    with pytest.raises(ValueError):
        core.device_count(NETLIST.split(".ends vco_core")[0])


def test_device_count_of_a_hierarchical_core_fails():
    print("a schematic core calls subcircuits and can't be counted")
    with pytest.raises(ValueError):
        core.device_count(NETLIST.replace("X0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=2.09",
                                          "Xbias vdd vss en vctrl vbp vtoi"))
