# ============================================================================
# test_loop.py    front end, chopper and delta-sigma loop of the model
# ============================================================================

import math

import numpy as np
import pytest

from model import loop, wire

TICK_TIME = loop.PERIOD / wire.TICKS
OPEN_SHARE = (loop.SLOT_TICKS - loop.BLANK_TICKS) / loop.SLOT_TICKS


class SineFront:
    """gm input whose sense-demodulated part falls with a sinusoidal rise."""

    def __init__(self, phase, amplitude=1e-3, baseline=0.0, gm=0.25e-3):
        self.readout = loop.Readout(gm_on=gm, gm_off=gm, noise_on=0.0, noise_off=0.0)
        self.signal = baseline - amplitude * np.sin(2 * math.pi * loop.PHASE - math.radians(phase))

    def gm_input(self, polarity):
        return polarity * loop.SENSE * self.signal

    def thermal_noise(self):
        return 0.0


# ----------------------------------------------------------------------------
# Sinks and front end
# ----------------------------------------------------------------------------

def test_sink_codes():
    assert loop.sink_current(0.5e-3, 32) == pytest.approx(0.5e-3)
    assert loop.sink_current(0.5e-3, 33) == pytest.approx(0.502e-3)
    assert loop.sink_current(2.5e-3, 0) == pytest.approx(2.5e-3 * 218 / 250)
    with pytest.raises(ValueError):
        loop.sink_current(0.5e-3, 64)


def test_baseline_is_sense_current_times_rp_less_wire():
    front = loop.FrontEnd(loop.Readout(rp=120.0), 45.0)
    demodulated = front.demodulated()
    expected = wire.I_SENSE * (120.0 - (front.r1 + front.r2) / 2)
    assert np.allclose(demodulated, expected, rtol=0, atol=1e-9)
    higher = loop.FrontEnd(loop.Readout(rp=121.0), 45.0).demodulated()
    assert np.mean(higher - demodulated) == pytest.approx(wire.I_SENSE, rel=1e-6)


def test_signal_falls_as_the_wire_heats():
    front = loop.FrontEnd(loop.Readout(), 45.0)
    demodulated = front.demodulated()
    hottest = np.argmax(front.rise1)
    coolest = np.argmin(front.rise1)
    swing = demodulated[coolest] - demodulated[hottest]
    assert swing == pytest.approx(wire.I_SENSE * wire.R0 * wire.ALPHA * np.ptp(front.rise1), rel=1e-6)


def test_symmetric_wires_leave_no_common_term():
    front = loop.FrontEnd(loop.Readout(), 45.0)
    common = (front.gm_input(1) + front.gm_input(-1)) / 2
    assert np.max(np.abs(common)) < 1e-12


def test_thermal_noise_of_wires_and_rsil():
    front = loop.FrontEnd(loop.Readout(rp=112.0), 45.0)
    # four resistors of about 113 ohm near 300 K
    assert front.thermal_noise() * 1e9 == pytest.approx(2.75, abs=0.03)


# ----------------------------------------------------------------------------
# Chopper and detector
# ----------------------------------------------------------------------------

def test_reference_at_a_whole_tick_is_the_square_wave():
    delay = wire.tick_delay(544)
    assert np.array_equal(loop.reference(delay), wire.reference(delay, loop.PHASE))
    assert loop.reference(delay).sum() == 0


def test_reference_edge_between_samples_is_weighted():
    sample = 360.0 / loop.STEPS
    reference = loop.reference(wire.tick_delay(544) + sample / 4)
    edge = 544 * loop.SUBTICKS
    assert reference[edge] == pytest.approx(-0.5)
    assert reference[edge - 1] == 1 and reference[edge + 1] == -1


def test_period_charge_of_a_sine():
    front = SineFront(45.0)
    for delay, sign in ((50.0, -1), (40.0, 1)):
        charge = loop.Detector(front, (delay,)).period_charge(0)
        expected = 0.25e-3 * 1e-3 * loop.PERIOD * 2 / math.pi * math.sin(math.radians(45.0 - delay)) * OPEN_SHARE
        assert charge == pytest.approx(expected, rel=0.01)
        assert np.sign(charge) == sign


def test_baseline_sums_to_zero_over_a_period():
    detector = loop.Detector(SineFront(45.0, amplitude=0.0, baseline=10e-3), (wire.tick_delay(544),))
    assert detector.period_charge(0) == pytest.approx(0.0, abs=1e-20)


def test_null_delay_nulls_the_loop_charge():
    delay = loop.null_delay(43.0)
    front = loop.FrontEnd(loop.Readout(), 43.0)
    assert abs(loop.Detector(front, (delay,)).period_charge(0)) < 1e-18
    assert abs(delay - wire.null_delay(43.0)) < 0.15


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_stuck_decisions_count_integrated_references():
    detector = loop.Detector(SineFront(45.0), (43.0, 47.0))
    assert detector.run(32, threshold=math.inf) == 0
    assert detector.run(32, threshold=-math.inf) == 31


def test_loop_tracks_the_middle_and_both_sides(monkeypatch):
    # Blanking moves a sine's null by about a tenth of a degree, so it is
    # left out here, and a sine's square-wave null lies at its own phase.
    monkeypatch.setattr(loop, "OPEN", np.ones(loop.STEPS, dtype=bool))
    for phase, expected in ((45.0, 45.0), (44.0, 44.0), (46.5, 46.5)):
        detector = loop.Detector(SineFront(phase), (43.0, 47.0))
        reading = loop.tracked((43, 47), detector.run(4096), 4096)
        assert reading == pytest.approx(expected, abs=0.01)


def test_balance_matches_the_long_run():
    detector = loop.Detector(SineFront(44.3), (43.0, 47.0))
    assert detector.run(4096) / 4096 == pytest.approx(detector.balance(), abs=1e-3)


def test_references_that_miss_the_signal_fail():
    with pytest.raises(ValueError, match="straddle"):
        loop.Detector(SineFront(50.0), (43.0, 47.0)).balance()


def test_tracked_phase():
    assert loop.tracked((43, 47), 16, 32) == 45.0
    assert loop.tracked((61, 65), 8, 32) == 62.0


def test_polarity_flips_on_each_use_of_a_reference():
    history = []
    loop.Detector(SineFront(44.6), (43.0, 47.0)).run(64, history=history)
    assert history[0] == (0, 1)
    for index in (0, 1):
        uses = [polarity for reference, polarity in history if reference == index]
        assert len(uses) > 10
        assert all(first == -second for first, second in zip(uses, uses[1:]))


def test_unpaired_polarity_alternates_with_the_period():
    history = []
    loop.Detector(SineFront(44.6), (43.0, 47.0)).run(64, paired=False, history=history)
    polarities = [polarity for _, polarity in history]
    assert all(first == -second for first, second in zip(polarities, polarities[1:]))


def test_swing_of_a_baseline():
    # From the strobe to the falling edge of tick 544 the chopper is closed
    # for 91 ticks of the previous period and 520 of this one.
    front = SineFront(45.0, amplitude=0.0, baseline=10e-3)
    delay = wire.tick_delay(544)
    _, peak = loop.Detector(front, (delay, delay)).run(8, swing=True)
    assert peak == pytest.approx(0.25e-3 * 10e-3 * 611 * TICK_TIME, rel=1e-6)


def test_noise_matches_the_referred_resolution():
    front = SineFront(45.0)
    detector = loop.Detector(front, (43.0, 47.0))
    periods, runs = 256, 300
    sigma = 0.1 * math.sqrt(periods) * detector.slope((43, 47))
    rng = np.random.default_rng(7)
    readings = [loop.tracked((43, 47), detector.run(periods, noise=sigma, rng=rng), periods) for _ in range(runs)]
    assert np.std(readings) == pytest.approx(0.1, rel=0.15)


def test_noise_charge_of_white_input_noise():
    front = SineFront(45.0)
    front.readout = loop.Readout(gm_on=0.25e-3, gm_off=0.25e-3, noise_on=10e-9, noise_off=10e-9)
    charge = loop.Detector(front, (43.0,)).noise_charge()
    assert charge == pytest.approx(0.25e-3 * 10e-9 * math.sqrt(loop.PERIOD * OPEN_SHARE / 2), rel=1e-6)


def test_no_periods_fails():
    with pytest.raises(ValueError):
        loop.Detector(SineFront(45.0), (43.0, 47.0)).run(0)
