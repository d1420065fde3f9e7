"""Tests of the headroom bench measurement."""

import numpy
import pytest

from bukit import headroom, spice

CASES = spice.ROOT / "tests" / "cases" / "headroom"
DEVICES = {
    "mirror": ["@m.xdut.xcore.xbias.xmnm.msky130_fd_pr__nfet_01v8"],
    "converter": ["@m.xdut.xcore.xbias.xmd.msky130_fd_pr__nfet_01v8"],
    "load_ring1p": ["@m.xdut.xcore.xring.xstage1.xmpp.msky130_fd_pr__pfet_01v8"],
    "ring1p": "v(xdut.xcore.xring.ring1p)",
}


def swing(low, high, rail=1.5, settle=5e-9, stop=30e-9):
    """A 1 GHz output at the rail until settle, then between low and high."""
    time = numpy.linspace(0, stop, 3001)
    middle, amplitude = (low + high) / 2, (high - low) / 2
    values = numpy.where(time < settle, rail, middle + amplitude * numpy.sin(2 * numpy.pi * 1e9 * time))
    return time, values, numpy.full_like(time, rail), numpy.full_like(time, -0.2)


def test_load_margin_known_answer():
    print("load margin of a 0.9 to 1.5 V swing under a 1.5 V rail with VDSAT 0.2 V")
    time, output, rail, vdsat = swing(0.9, 1.5)
    assert headroom.load_margin(time, output, rail, vdsat) == pytest.approx(0.1, abs=2e-3)


def test_load_margin_follows_the_middle_not_the_peak():
    print("a lower swing leaves more VSD to the load")
    time, high, rail, vdsat = swing(0.9, 1.5)
    _, low, _, _ = swing(0.5, 1.1)
    difference = headroom.load_margin(time, low, rail, vdsat) - headroom.load_margin(time, high, rail, vdsat)
    assert difference == pytest.approx(0.4, abs=4e-3)


def test_load_margin_reads_the_rail_at_the_crossings():
    print("a rail that peaks at every crossing gives the peak, not its mean")
    time, output, _, vdsat = swing(0.9, 1.5)
    rail = 1.5 + 0.02 * numpy.cos(4 * numpy.pi * 1e9 * time)
    assert headroom.load_margin(time, output, rail, vdsat) == pytest.approx(0.12, abs=2e-3)


def test_load_margin_refuses_a_stopped_ring():
    print("a ring that does not swing after settling fails")
    time, _, rail, vdsat = swing(0.9, 1.5)
    with pytest.raises(ValueError):
        headroom.load_margin(time, numpy.full_like(time, 1.2), rail, vdsat)


def test_running_margin_takes_magnitudes_after_settling():
    print("a PMOS margin from negative VDS and VDSAT, with other values before settling")
    time = numpy.linspace(0, 30e-9, 301)
    vds = numpy.where(time < 20e-9, -0.5, -0.19)
    vdsat = numpy.full_like(time, -0.15)
    assert headroom.running_margin(time, vds, vdsat) == pytest.approx(0.04, abs=1e-6)
    print("a margin below VDSAT stays negative")
    assert headroom.running_margin(time, vdsat, vds) == pytest.approx(-0.04, abs=1e-6)


def test_running_margin_needs_a_window():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        headroom.running_margin(time, time, time)


@pytest.mark.parametrize("log", ["feed_dc_mv = 1.8\n", "mirror_dc_mv = 1.8\nmirror_dc_mv = 1.7\n"])
def test_printed_needs_exactly_one_value(log):
    print("a figure missing from the log, or echoed twice, fails")
    assert headroom.printed("feed_dc_mv = 1.8\n", "feed_dc_mv") == 1.8
    with pytest.raises(ValueError):
        headroom.printed(log, "mirror_dc_mv")


def test_report_on_the_written_case():
    print("the bench's read-out on tests/cases/headroom")
    margins, levels = headroom.report(CASES, DEVICES)
    assert margins["feed"] == pytest.approx(40.0, abs=0.5)
    assert margins["mirror"] == pytest.approx(80.0, abs=0.5)
    assert margins["degenerated"] == pytest.approx(200.0, abs=0.5)
    assert margins["load"] == pytest.approx(120.0, abs=0.5)
    assert levels["vring_v"] == pytest.approx(1.5, abs=1e-3)
    assert levels["vbp_v"] == pytest.approx(0.1, abs=1e-6)
    assert levels["vring_drift_mv"] == pytest.approx(0.0, abs=0.5)


def test_report_fails_without_the_waveform(tmp_path):
    print("a missing waveform fails the read-out")
    with pytest.raises(ValueError):
        headroom.report(tmp_path, DEVICES)


def test_report_fails_on_another_node():
    with pytest.raises(ValueError):
        headroom.report(CASES, {**DEVICES, "ring1p": "v(xdut.xcore.xring_ring1p)"})


def test_report_fails_on_a_garbled_waveform(tmp_path):
    print("a waveform cut off in a row fails the read-out")
    text = (CASES / "headroom.dat").read_text().splitlines()
    (tmp_path / "headroom.dat").write_text("\n".join(text[:100] + [text[100][:20]] + text[101:]) + "\n")
    with pytest.raises(ValueError):
        headroom.report(tmp_path, DEVICES)
