"""Tests of the count bench measurement."""

import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bukit import count

VDD = 1.8
PERIOD = 100e-9
GATE_RISE = 300.5e-9
GATE_FALL = 700.5e-9
FRAME_START = 1000.5e-9
STOP = 2.4e-6
NAMES = ["time", "v(clk)", "v(scan_out)", "v(gate)", "v(ref_clk)"]


def clock_corners(first, period, stop, edge):
    """Corners of a 50% clock rising at first, low before it."""
    starts = numpy.arange(first, stop, period)
    time = numpy.stack([starts, starts + edge, starts + period / 2, starts + period / 2 + edge], axis=1).ravel()
    values = numpy.tile([0.0, VDD, VDD, 0.0], len(starts))
    return numpy.concatenate([[0.0], time]), numpy.concatenate([[0.0], values])


def step_corners(changes, edge=50e-12):
    """Corners of a logic signal from (time, level) changes, low at time 0."""
    time, values, previous = [0.0], [0.0], 0.0
    for change, level in changes:
        time += [change, change + edge]
        values += [previous, level]
        previous = level
    time.append(10e-6)
    values.append(previous)
    return numpy.array(time), numpy.array(values)


def waves(clock_period, bits, gate=True, stop=STOP):
    """Bench waveforms: the clock runs from 250 ns to 1 us, the frame starts at 1000.5 ns."""
    clock = clock_corners(250e-9, clock_period, 1e-6, 20e-12)
    reference = clock_corners(0.0, PERIOD, 3e-6, 1e-9)
    delay = 60e-12
    gate_changes = [(GATE_RISE + delay, VDD), (GATE_FALL + delay, 0.0)] if gate else []
    scan_changes = [(FRAME_START + index * PERIOD + delay, VDD * int(bit)) for index, bit in enumerate(bits)]
    scan_changes.append((FRAME_START + len(bits) * PERIOD + delay, 0.0))
    signals = [clock, step_corners(scan_changes), step_corners(gate_changes), reference]
    time = numpy.unique(numpy.concatenate([signal[0] for signal in signals]))
    time = time[(time >= 250e-9) & (time <= stop)]
    return [time] + [numpy.interp(time, *signal) for signal in signals]


def write(path, columns, names=NAMES):
    with open(path, "w") as file:
        file.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            file.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def frame_bits(value, valid=1):
    return "1" + format(value, "08b") + str(valid) + "0"


def run(folder, monkeypatch, capsys):
    """(exit code, figures) of the post script in folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = count.main()
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    return code, figures


@pytest.mark.parametrize("clock_period, scanned, error", [
    (1.037e-9, 48, 0),
    (1.037e-9, 49, 1),
    (1.037e-9, 46, 2),
    (0.51e-9, 98, 0),
    (0.51e-9, 49, 49),
])
def test_count_error_against_measured_frequency(tmp_path, monkeypatch, capsys, clock_period, scanned, error):
    print(f"clock {1e-9 / clock_period:.4f} GHz, scanned count {scanned}")
    write(tmp_path / "count.dat", waves(clock_period, frame_bits(scanned)))
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["f_ghz"] == pytest.approx(1e-9 / clock_period, abs=2e-5)
    assert figures["count"] == scanned
    assert figures["valid"] == 1
    assert figures["count_error"] == error
    assert figures["stop_ns"] == pytest.approx(2050.5, abs=0.1)


def test_invalid_frame_is_a_failed_measurement(tmp_path, monkeypatch, capsys):
    print("frame with valid 0")
    write(tmp_path / "count.dat", waves(1.037e-9, frame_bits(48, valid=0)))
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["valid"] == 0
    assert figures["count_error"] >= 1000


def test_expected_count_is_floor_of_f_times_50_ns():
    assert count.expected_count(1.0e9) == 50
    assert count.expected_count(0.99999e9) == 49
    assert count.expected_count(2.6e9) == 130


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "truncated", "no gate", "no start bit", "no stop bit"])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, case):
    print(f"count bench output: {case}")
    path = tmp_path / "count.dat"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        write(path, waves(1.037e-9, frame_bits(48)))
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "truncated":
        write(path, waves(1.037e-9, frame_bits(48), stop=1.95e-6))
    elif case == "no gate":
        write(path, waves(1.037e-9, frame_bits(48), gate=False))
    elif case == "no start bit":
        write(path, waves(1.037e-9, "0" * 11))
    elif case == "no stop bit":
        write(path, waves(1.037e-9, frame_bits(48)[:-1] + "1"))
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "count_error" not in figures


def test_module_exit_code(tmp_path):
    print("python3 -m bukit.count on an empty folder")
    result = subprocess.run([sys.executable, "-m", "bukit.count"], cwd=Path(__file__).parent.parent,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "count_error" not in result.stdout
