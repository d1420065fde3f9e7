"""Tests of the divider bench's ratio."""

import numpy
import pytest

from bukit import divider

VDD = 1.8
CLOCK = 2.0e9
STOP = 30e-9
STEP = 5e-12
TIME = numpy.arange(0, STOP, STEP)


def square(time, frequency, delay=0.0):
    """A 50% clock from 0 to VDD with 20 ps edges, low before delay."""
    phase = (time - delay) * frequency % 1.0
    edge = 20e-12 * frequency
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - 0.5) / edge, 0, 1)
    return numpy.where(time < delay, 0.0, VDD * (rising - falling))


def write_clocks(path, clk, clk_div8):
    with open(path, "w") as file:
        file.write("time v(clk) v(clk_div8)\n")
        for row in zip(TIME, clk, clk_div8):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")



def ratio(path):
    clock, divided = divider.measure(path, VDD)
    return clock / divided if clock > 0 and divided > 0 else 0.0


def test_divide_by_8_gives_8(tmp_path):
    print("a 2 GHz clk and its divided clock, 150 ps behind")
    path = tmp_path / "divider.dat"
    write_clocks(path, square(TIME, CLOCK), square(TIME, CLOCK / 8, delay=150e-12))
    clock, divided = divider.measure(path, VDD)
    assert clock == pytest.approx(CLOCK, rel=1e-3)
    assert divided == pytest.approx(CLOCK / 8, rel=1e-3)
    assert clock / divided == pytest.approx(8, abs=0.01)


def test_slowest_clock_reads_over_one_period(tmp_path):
    print("a 1.1 GHz clk, so that only two clk_div8 edges fall after 10 ns")
    path = tmp_path / "divider.dat"
    slow = 1.1e9
    write_clocks(path, square(TIME, slow), square(TIME, slow / 8, delay=16e-9 - 16 / slow))
    assert ratio(path) == pytest.approx(8, abs=0.01)


def test_divide_by_4_is_caught(tmp_path):
    print("a divided clock at clk / 4")
    path = tmp_path / "divider.dat"
    write_clocks(path, square(TIME, CLOCK), square(TIME, CLOCK / 4, delay=150e-12))
    assert ratio(path) == pytest.approx(4, abs=0.01)
    assert not 7.9 <= ratio(path) <= 8.1


def test_swapped_clocks_give_an_eighth(tmp_path):
    print("clk and clk_div8 swapped")
    path = tmp_path / "divider.dat"
    write_clocks(path, square(TIME, CLOCK / 8, delay=150e-12), square(TIME, CLOCK))
    assert ratio(path) == pytest.approx(1 / 8, rel=0.01)
    assert not 7.9 <= ratio(path) <= 8.1


def test_stopped_divider_reads_zero(tmp_path):
    print("clk_div8 stuck low")
    path = tmp_path / "divider.dat"
    write_clocks(path, square(TIME, CLOCK), numpy.zeros_like(TIME))
    clock, divided = divider.measure(path, VDD)
    assert clock == pytest.approx(CLOCK, rel=1e-3)
    assert divided == 0.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        divider.measure(tmp_path / "absent.dat", VDD)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "divider.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        divider.measure(path, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "divider.dat"
    path.write_text("time v(clk) v(clk_div8)\n0 0 0\n1e-9 1.8 x\n")
    with pytest.raises(ValueError):
        divider.measure(path, VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_clocks(tmp_path / "divider.dat", square(TIME, CLOCK), square(TIME, CLOCK / 8, delay=150e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert divider.main() == 0
    printed = capsys.readouterr().out
    assert "ratio = 8.0000" in printed
    assert "div8_ghz = 0.25000" in printed
