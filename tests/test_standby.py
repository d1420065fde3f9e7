"""Tests of the en-low supply current read-out."""

import numpy
import pytest

from bukit import standby, trim, wave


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
    assert -standby.late_mean(waves["time"], waves["i(vsupply)"]) == pytest.approx(40e-6, rel=1e-3)


def test_early_current_is_not_taken():
    time = numpy.linspace(0, 400e-9, 4001)
    current = numpy.where(time < 200e-9, 1e-3, 20e-6)
    assert standby.late_mean(time, current) == pytest.approx(20e-6, rel=1e-3)


def test_too_few_points_fail():
    time = numpy.linspace(0, 400e-9, 12)
    with pytest.raises(ValueError):
        standby.late_mean(time, numpy.ones_like(time))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        standby.main()


def test_missing_current_fails(tmp_path, monkeypatch):
    (tmp_path / "standby.dat").write_text("time v(clk)\n0 0\n1e-9 0\n2e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        standby.main()


def write_full(path, leak, stop=400e-9, step=100e-12):
    time = numpy.arange(0, stop, step)
    stages = [trim.stage_probe(device).lower() for device in trim.VDD_STAGES]
    with open(path, "w") as file:
        file.write(" ".join(["time", "i(vsupply)", "v(clk)", "v(xdut.vring)", *stages]) + "\n")
        for moment in time:
            currents = [leak if name == trim.stage_probe("xmpb2").lower() else 1e-12 for name in stages]
            file.write(" ".join(f"{value:.12e}" for value in [moment, -300e-6, 0.0, 1.6, *currents]) + "\n")


def test_converter_stages_with_en_low(tmp_path, monkeypatch, capsys):
    print("a predriver on vdd leaking 3 nA beside six stages at 1 pA each")
    write_full(tmp_path / "standby.dat", 3e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert standby.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["idd_ua"]) == pytest.approx(300, rel=1e-6)
    assert float(printed["conv_vdd_standby_ua"]) == pytest.approx(0.003006, rel=1e-3)
    assert float(printed["vring_v"]) == pytest.approx(1.6, abs=1e-4)


def test_missing_stage_probe_fails(tmp_path, monkeypatch):
    write_full(tmp_path / "standby.dat", 3e-9)
    lines = (tmp_path / "standby.dat").read_text().splitlines()
    (tmp_path / "standby.dat").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no vector"):
        standby.main()
