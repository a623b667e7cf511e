# ============================================================================
# test_wire.py    reference delays of the loop model
# ============================================================================

import math

import numpy as np
import pytest

from model import wire


def test_sine_nulls_at_its_own_phase():
    phase = (np.arange(14400) + 0.5) / 14400
    for lag in (30.0, 45.0, 60.0):
        rise = np.sin(2 * math.pi * phase - math.radians(lag))
        assert abs(wire.demodulated(lag, phase, rise)) < 1e-4
        assert wire.demodulated(lag + 5, phase, rise) > 0
        assert wire.demodulated(lag - 5, phase, rise) < 0


def test_reference_edges():
    phase = np.array([0.0, 135.2, 135.3, 314.9, 315.3]) / 360
    assert list(wire.reference(45.25, phase)) == [1, 1, -1, -1, 1]


def test_falling_tick():
    assert wire.falling_tick(45.25) == 541
    assert wire.falling_tick(49.75) == 559


def test_square_wave_delays_lie_past_the_thermal_phase():
    low, high = wire.null_delay(43.0), wire.null_delay(47.0)
    assert 43.0 < low < 47.0
    assert 47.0 < high < 51.0
    assert 3.5 < high - low < 4.5


@pytest.mark.parametrize("bad", [0.0, 90.0, -45.0, float("nan")])
def test_thermal_phase_out_of_range_fails(bad):
    with pytest.raises(ValueError):
        wire.wire_period(bad)


def test_drive_and_sense_currents_heat_together(monkeypatch):
    # Without I2R feedback the mean rise is Rth R0 times the mean square
    # current: drive and sense add in the wire before they are squared.
    monkeypatch.setattr(wire, "ALPHA", 0.0)
    _, rise = wire.wire_period(45.0)
    on = ((3.5e-3) ** 2 + (3.0e-3) ** 2) / 2
    off = ((1.0e-3) ** 2 + (0.5e-3) ** 2) / 2
    assert rise.mean() == pytest.approx(wire.RTH * wire.R0 * (on + off) / 2, rel=1e-4)


def test_mean_rise_balances_the_mean_power():
    phase, rise = wire.wire_period(45.0, ambient=85.0)
    current = np.where(phase < 0.5, wire.I_DRIVE, 0.0)
    square = np.mean([(current + level) ** 2 for level in wire.SENSE_LEVELS], axis=0)
    power = square * wire.resistance(rise, 85.0)
    assert rise.mean() == pytest.approx(wire.RTH * power.mean(), rel=1e-3)


def test_exact_period_matches_time_stepping():
    steps = 1440
    phase, exact = wire.wire_period(60.0, steps=steps)
    f_pole = wire.F_DRIVE / math.tan(math.radians(60.0))
    tau = 1 / (2 * math.pi * f_pole)
    dt = 1 / (wire.F_DRIVE * steps)
    rise, stepped = 0.0, np.empty(steps)
    for _ in range(40):
        for index in range(steps):
            current = wire.I_DRIVE if phase[index] < 0.5 else 0.0
            square = np.mean([(current + level) ** 2 for level in wire.SENSE_LEVELS])
            target = square * wire.resistance(rise) * wire.RTH
            rise = target + (rise - target) * math.exp(-dt / tau)
            stepped[index] = rise
    assert np.max(np.abs(stepped - exact)) < 0.05
    assert np.ptp(exact) > 5


def test_ambient_scales_the_waveform_only():
    cold = wire.wire_period(45.0, ambient=-20.0)[1]
    hot = wire.wire_period(45.0, ambient=85.0)[1]
    ratio = wire.resistance(0.0, 85.0) / wire.resistance(0.0, -20.0)
    assert np.allclose(hot, cold * ratio)


def test_thermal_runaway_fails():
    with pytest.raises(ValueError, match="runs away"):
        wire.wire_period(45.0, drive=20e-3)


def test_odd_steps_fail():
    with pytest.raises(ValueError, match="even"):
        wire.wire_period(45.0, steps=1441)


def test_tick_delay_inverts_falling_tick():
    assert wire.tick_delay(544) == 46.0
    assert wire.falling_tick(wire.tick_delay(560)) == 560
