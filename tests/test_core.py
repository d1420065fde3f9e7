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
