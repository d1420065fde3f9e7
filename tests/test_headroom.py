"""Tests of the headroom bench measurement."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bukit import headroom

CASES = Path(__file__).parent / "cases" / "headroom"
ROOT = Path(__file__).parent.parent


def swing(low, high, settle=5e-9, stop=20e-9):
    """A 1 GHz output at the supply until settle, then between low and high."""
    time = numpy.linspace(0, stop, 2001)
    middle, amplitude = (low + high) / 2, (high - low) / 2
    values = numpy.where(time < settle, 1.8, middle + amplitude * numpy.sin(2 * numpy.pi * 1e9 * time))
    return time, values


def test_load_margin_known_answer():
    print("load margin of a 1.0 to 1.6 V swing at 1.8 V with VDSAT 0.2 V")
    time, values = swing(1.0, 1.6)
    assert headroom.load_margin(time, values, 1.8, 0.2) == pytest.approx(0.3, abs=2e-3)


def test_load_margin_follows_the_middle_not_the_peak():
    print("a lower swing leaves more VSD to the load")
    time, high = swing(1.0, 1.6)
    time, low = swing(0.6, 1.2)
    assert headroom.load_margin(time, low, 1.8, 0.2) - headroom.load_margin(time, high, 1.8, 0.2) == pytest.approx(0.4, abs=4e-3)


def test_load_margin_refuses_a_stopped_ring():
    print("a ring that does not swing after settling fails")
    time = numpy.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        headroom.load_margin(time, numpy.full_like(time, 1.2), 1.8, 0.2)


@pytest.mark.parametrize("log", ["supply_v = 1.8\n", "supply_v = 1.8\nsupply_v = 1.7\n"])
def test_printed_needs_exactly_one_value(log):
    print("a figure missing from the log, or echoed twice, fails")
    assert headroom.printed("supply_v = 1.8\n", "supply_v") == 1.8
    with pytest.raises(ValueError):
        headroom.printed(log, "load_vdsat_v")
    if log.count("supply_v") == 2:
        with pytest.raises(ValueError):
            headroom.printed(log, "supply_v")


NODE = "v(xdut.xcore.xring.ring1p)"


def test_report_on_the_written_case():
    print("the bench's read-out on tests/cases/headroom")
    assert headroom.report(CASES, (CASES / "run.log").read_text(), NODE) == pytest.approx(300.0, abs=0.5)


def test_report_fails_without_the_waveform(tmp_path):
    print("a missing waveform fails the read-out")
    with pytest.raises(ValueError):
        headroom.report(tmp_path, (CASES / "run.log").read_text(), NODE)


def test_report_fails_on_another_node():
    with pytest.raises(ValueError):
        headroom.report(CASES, (CASES / "run.log").read_text(), "v(xdut.xcore.xring_ring1p)")
