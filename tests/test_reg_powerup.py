"""Tests of the power-up measurement of the ring regulator."""

import numpy
import pytest

from bukit import reg_powerup


def powerup(level=1.6, vdd=1.8, ring=True, enable=12e-6):
    """The kept window of a power-up run: vring held at level, then a 1 GHz ring from 2 ns after enable."""
    time = numpy.linspace(11.9e-6, 12.02e-6, 240001)
    difference = numpy.zeros_like(time)
    if ring:
        after = time >= enable + 2e-9
        difference[after] = 0.8 * numpy.sin(2 * numpy.pi * 1e9 * (time[after] - enable - 2e-9))
    return {"time": time, "v(vdd)": numpy.full_like(time, vdd), "v(xdut.vring)": numpy.full_like(time, level),
            "v(xdut.ringp)": 0.9 + difference / 2, "v(xdut.ringn)": 0.9 - difference / 2}


@pytest.mark.parametrize("level, error", [(1.6, 0.0), (1.6 * 0.97, -3.0), (1.6 * 1.015, 1.5)])
def test_level_at_enable_known_answer(level, error):
    print(f"vring at {level:.4f} V under 1.8 V reads {error} % off its level")
    assert reg_powerup.report(powerup(level))["level_pct"] == pytest.approx(error, abs=1e-6)


def test_started_ring_reaches_its_swing():
    print("a ring that starts 2 ns after enable reaches full swing near 2 ns")
    figures = reg_powerup.report(powerup())
    assert figures["latched"] == 0
    assert 1.5 < figures["swing_ns"] < 3.0


def test_ring_that_never_starts_is_flagged():
    print("a ring that stays still after enable is latched and reads 100 ns")
    figures = reg_powerup.report(powerup(ring=False))
    assert figures["latched"] == 1
    assert figures["swing_ns"] == 100.0


def test_level_refuses_an_instant_outside_the_run():
    print("an enable outside the kept window fails")
    waves = powerup()
    with pytest.raises(ValueError):
        reg_powerup.level_at(waves["time"], waves["v(xdut.vring)"], waves["v(vdd)"], 13e-6)
