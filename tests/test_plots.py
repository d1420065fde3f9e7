import pytest

from bukit import plots


def write_wave(path, value):
    path.write_text(f" time v(clk)\n 0 {value}\n 1e-9 {value}\n")


def test_model_curve_in_ghz_at_1v8(tmp_path):
    print("reading a model run")
    (tmp_path / "model_run.log").write_text(
        "law 0.9000 1.800 7.800000e+08\nlaw 0.9000 1.700 7.700000e+08\nclock 0.9 1.8 7.8e8\nlaw 0.9050 1.800 7.900000e+08\n")
    (tmp_path / "command.log").write_text(
        "core at vctrl 0.65 V, vdd 1.80 V: 0.2733 GHz, mirror 66.29 uA\n"
        "core at vctrl 1.15 V, vdd 1.70 V: 1.2700 GHz, mirror 416.00 uA\n"
        "core at vctrl 0.60 V, vdd 1.80 V: 0.0000 GHz, mirror 40.05 uA\n")
    law, core = plots.model_curve(tmp_path)
    assert law == [(0.9, 0.78), (0.905, 0.79)]
    assert core == [(0.65, 0.2733)]


def test_supply_curve(tmp_path):
    (tmp_path / "command.log").write_text("pushing at tt\nvdd 1.70 V: 0.99500 GHz\nvdd 1.90 V: 1.00100 GHz\n")
    assert plots.supply_curve(tmp_path) == [(1.7, 0.995), (1.9, 1.001)]


def test_last_trim_by_number(tmp_path):
    for number, value in ((2, 0.2), (10, 1.0), (9, 0.9)):
        write_wave(tmp_path / f"trim{number}.dat", value)
    assert plots.last_trim(tmp_path)["v(clk)"][0] == 1.0


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        plots.supply_curve(tmp_path)
    (tmp_path / "command.log").write_text("vdd 1.70 V 0.995 GHz\n")
    with pytest.raises(ValueError):
        plots.supply_curve(tmp_path)
    with pytest.raises(ValueError):
        plots.last_trim(tmp_path)
