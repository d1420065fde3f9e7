"""Tests of the en-low supply current read-out."""

import numpy
import pytest

from bukit import standby, wave


def write_standby(path, current, stop=400e-9, step=100e-12):
    time = numpy.arange(0, stop, step)
    with open(path, "w") as file:
        file.write("time i(vsupply) v(clk)\n")
        for moment, value in zip(time, current(time)):
            file.write(f"{moment:.12e} {value:.12e} 0.0\n")


def test_mean_over_the_last_quarter(tmp_path):
    print("a supply current that settles from 1 mA to 40 uA")
    write_standby(tmp_path / "standby.dat", lambda time: -(40e-6 + 960e-6 * numpy.exp(-time / 10e-9)))
    waves = wave.read_wrdata(tmp_path / "standby.dat")
    assert -standby.mean_current(waves["time"], waves["i(vsupply)"]) == pytest.approx(40e-6, rel=1e-3)


def test_early_current_is_not_taken():
    time = numpy.linspace(0, 400e-9, 4001)
    current = numpy.where(time < 200e-9, 1e-3, 20e-6)
    assert standby.mean_current(time, current) == pytest.approx(20e-6, rel=1e-3)


def test_too_few_points_fail():
    time = numpy.linspace(0, 400e-9, 12)
    with pytest.raises(ValueError):
        standby.mean_current(time, numpy.ones_like(time))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        standby.main()


def test_missing_current_fails(tmp_path, monkeypatch):
    (tmp_path / "standby.dat").write_text("time v(clk)\n0 0\n1e-9 0\n2e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        standby.main()
