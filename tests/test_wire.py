# ============================================================================
# test_wire.py    hot-wire response and reference edges of the loop model
# ============================================================================

import math

import numpy as np
import pytest

from model import wire

DT = 1e-8


def stepped(current, thermal_phase, start, ambient=27.0, substeps=200):
    """Mean rise in each sample by plain small steps, for comparison."""
    tau = wire.time_constant(thermal_phase)
    step = DT / substeps
    rise, means = start, []
    for level in current:
        total = 0.0
        for _ in range(substeps):
            power = level**2 * wire.resistance(rise, ambient)
            after = rise + (power * wire.RTH - rise) * step / tau
            total += (rise + after) / 2
            rise = after
        means.append(total / substeps)
    return np.array(means), rise


# ----------------------------------------------------------------------------
# Rise under a sampled current
# ----------------------------------------------------------------------------

def test_time_constant_places_the_pole():
    # 45 degrees puts the pole at the drive frequency, 60 degrees at f / tan 60
    assert wire.time_constant(45.0) == pytest.approx(1 / (2 * math.pi * wire.F_DRIVE))
    assert wire.time_constant(60.0) == pytest.approx(math.sqrt(3) / (2 * math.pi * wire.F_DRIVE))


@pytest.mark.parametrize("bad", [0.0, 90.0, -45.0, float("nan")])
def test_thermal_phase_out_of_range_fails(bad):
    with pytest.raises(ValueError):
        wire.time_constant(bad)


def test_settled_rise_with_its_own_heating():
    # 3 mA through 110 ohm with 10 C/mW: 9.9 C without feedback, and the
    # 0.4 %/C feedback divides it by 1 - 0.0396.
    response = wire.response(np.full(20000, 3e-3), 45.0, 27.0, 2e-8)
    assert response.periodic_start() == pytest.approx(9.9 / (1 - 0.0396), rel=1e-9)
    assert response.mean(0.0)[-1] == pytest.approx(9.9 / (1 - 0.0396), rel=1e-3)


def test_step_response_follows_the_slowed_time_constant():
    current = np.full(4000, 3e-3)
    response = wire.response(current, 45.0, 27.0, DT)
    slowed = wire.time_constant(45.0) / (1 - 0.0396)
    settled = 9.9 / (1 - 0.0396)
    assert response.end(0.0) == pytest.approx(settled * (1 - math.exp(-4000 * DT / slowed)), rel=1e-9)


def test_response_matches_small_steps_from_any_start():
    rng = np.random.default_rng(3)
    current = rng.choice([0.5e-3, 1.0e-3, 3.0e-3, 3.5e-3], size=60)
    response = wire.response(current, 30.0, 85.0, DT)
    for start in (0.0, 7.5):
        means, end = stepped(current, 30.0, start, ambient=85.0)
        assert np.allclose(response.mean(start), means, rtol=0, atol=2e-6)
        assert response.end(start) == pytest.approx(end, abs=2e-6)


def test_periodic_start_returns_at_the_end():
    current = np.where(np.arange(1440) < 720, 3.5e-3, 1.0e-3)
    response = wire.response(current, 45.0, 27.0, 1 / (wire.F_DRIVE * 1440))
    start = response.periodic_start()
    assert response.end(start) == pytest.approx(start, rel=1e-12)
    rise = response.mean(start)
    assert rise.min() == pytest.approx(start, abs=0.02)
    assert 5 < rise.mean() < 10


def test_sense_step_changes_the_slope_of_the_rise():
    # Without feedback, a slot at 1 mA and one at 0.5 mA differ in rise by
    # (1 - 0.25) mA2 x R0 x Rth x slot / tau: 0.17 C for 3.6 us at 45 degrees.
    slot = 360
    current = np.tile(np.repeat([1.0e-3, 0.5e-3], slot), 4)
    response = wire.response(current, 45.0, 27.0, DT)
    rise = response.mean(response.periodic_start())
    first = rise[3 * slot - 1] - rise[2 * slot - 1]
    second = rise[4 * slot - 1] - rise[3 * slot - 1]
    expected = (1.0e-3**2 - 0.5e-3**2) * wire.R0 * wire.RTH * slot * DT / wire.time_constant(45.0)
    assert first - second == pytest.approx(expected, rel=0.05)
    assert first > second


def test_thermal_runaway_fails():
    with pytest.raises(ValueError, match="runs away"):
        wire.response(np.array([1e-3, 20e-3]), 45.0, 27.0, DT)


def test_empty_sample_length_fails():
    with pytest.raises(ValueError, match="sample length"):
        wire.response(np.array([1e-3]), 45.0, 27.0, 0.0)


def test_ambient_scales_the_rise_through_r0():
    current = np.full(100, 2.5e-3)
    cold = wire.response(current, 45.0, -20.0, DT).periodic_start()
    hot = wire.response(current, 45.0, 85.0, DT).periodic_start()
    gain = 1 - 2.5e-3**2 * wire.R0 * wire.ALPHA * wire.RTH
    assert hot - cold == pytest.approx(2.5e-3**2 * wire.R0 * wire.ALPHA * 105 * wire.RTH / gain, rel=1e-9)


# ----------------------------------------------------------------------------
# Reference edges
# ----------------------------------------------------------------------------

def test_reference_edges():
    phase = np.array([0.0, 135.2, 135.3, 314.9, 315.3]) / 360
    assert list(wire.reference(45.25, phase)) == [1, 1, -1, -1, 1]


def test_falling_tick():
    assert wire.falling_tick(45.25) == 541
    assert wire.falling_tick(49.75) == 559


def test_tick_delay_inverts_falling_tick():
    assert wire.tick_delay(544) == 46.0
    assert wire.falling_tick(wire.tick_delay(560)) == 560
