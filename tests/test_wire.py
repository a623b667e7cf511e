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
