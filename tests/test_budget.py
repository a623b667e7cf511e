# ============================================================================
# test_budget.py    error terms, resolution and curve of the model
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

from model import budget, loop, wire

# block figures near those of ff_hot: Gm step of 226 ppm, baseline near -12.8 mV
HOT = loop.Readout(ambient=85.0, gm_off=0.26526e-3, gm_on=0.26532e-3, noise_off=11.6e-9, noise_on=11.6e-9,
                   gm_rout=1.7e9, comparator_offset=0.2e-3, c_int=153e-12, rp=114.0)


@pytest.fixture(scope="module")
def references():
    return budget.References()


def test_delays_round_to_the_nearest_tick(references):
    assert budget.at_tick(46.045) == 46.0
    assert budget.at_tick(50.13) == 50.25
    exact = references.pair(budget.PAIR, rounded=False)
    assert references.pair(budget.PAIR) == tuple(budget.at_tick(delay) for delay in exact)
    assert 45.2 < exact[0] < 45.5 and 49.4 < exact[1] < 49.7


def test_thresholds_of_both_signs():
    readout = dataclasses.replace(HOT, c_int=170e-12, comparator_offset=-1e-3)
    assert budget.thresholds(readout) == pytest.approx((85e-15, -85e-15))
    assert budget.thresholds(dataclasses.replace(readout, comparator_offset=0.0)) == (0.0,)


def test_resolution_matches_a_noisy_loop(references):
    readout = dataclasses.replace(HOT, noise_on=0.3e-6, noise_off=0.3e-6)
    periods = 256
    expected = budget.resolution_mdeg(readout, references, periods) * 1e-3
    detector = budget.detector(readout, budget.NOMINAL, references.pair(budget.PAIR))
    rng = np.random.default_rng(11)
    readings = [loop.tracked(budget.PAIR, detector.run(periods, noise=detector.noise_charge(), rng=rng), periods)
                for _ in range(300)]
    assert 0.05 < expected < 0.2
    assert np.std(readings) == pytest.approx(expected, rel=0.15)


def slope_and_baseline(readout, references):
    detector = budget.detector(readout, budget.NOMINAL, references.pair(budget.PAIR))
    slope = detector.slope(budget.PAIR) / (budget.mean_gm(readout) * loop.PERIOD)
    return detector, slope, float(detector.front.demodulated().mean())


def test_resolution_by_hand(references):
    readout = dataclasses.replace(HOT, gm_on=HOT.gm_off, noise_on=10e-9, noise_off=10e-9)
    detector, slope, _ = slope_and_baseline(readout, references)
    total = math.hypot(10e-9, detector.front.thermal_noise())
    open_share = 46 / 48
    hand = total * math.sqrt(open_share / (2 * 16384 / wire.F_DRIVE)) / slope
    assert budget.resolution_mdeg(readout, references) == pytest.approx(hand * 1e3, rel=1e-3)


def test_gm_step_times_baseline(references):
    readout = dataclasses.replace(HOT, gm_off=0.25e-3 * (1 - 5e-4), gm_on=0.25e-3 * (1 + 5e-4))
    delays = references.pair(budget.PAIR)
    shift = (budget.long_run(readout, budget.NOMINAL, budget.PAIR, delays)
             - budget.long_run(budget.flat_gm(readout), budget.NOMINAL, budget.PAIR, delays))

    # The drive-on half holds 350 closed ticks of net reference at tick 544,
    # so a negative baseline with Gm higher in drive reads low.
    _, slope, baseline = slope_and_baseline(readout, references)
    hand = baseline * 1e-3 * 350 / 1440 / slope
    assert shift == pytest.approx(hand, rel=0.08)
    assert shift < -0.15


def test_bias_step_times_baseline(references):
    readout = dataclasses.replace(HOT, bias_step=-2.5e-3, gm_bias_gain=0.45)
    delays = references.pair(budget.PAIR)
    shift = (budget.long_run(readout, budget.NOMINAL, budget.PAIR, delays)
             - budget.long_run(dataclasses.replace(readout, bias_step=0.0), budget.NOMINAL, budget.PAIR, delays))

    # With the drive off, the sense currents and Gm both fall with the bias.
    # At tick 541 the drive-off half holds 344 closed ticks more of reference
    # -1 than of +1, so a negative baseline reads low.
    _, slope, baseline = slope_and_baseline(readout, references)
    hand = -2.5e-3 * (1 + 0.45) * baseline * -344 / 1440 / slope
    assert shift == pytest.approx(hand, rel=0.08)
    assert shift < -0.5


def test_comparator_term_against_the_loop(references):
    readout = dataclasses.replace(budget.ideal(HOT), comparator_offset=20e-3)
    delays = references.pair(budget.PAIR)
    threshold = budget.thresholds(readout)[0]
    shifts = []
    for phase in budget.sweep(44.0, 46.0, 0.01):
        detector = budget.detector(readout, phase, delays)
        counts = [detector.run(budget.SHORT, value, carried=False) for value in (threshold, 0.0)]
        shifts.append((counts[0] - counts[1]) * 4 / budget.SHORT)
    slope = budget.detector(readout, budget.NOMINAL, delays).slope(budget.PAIR)
    expected = threshold / (budget.SHORT * slope)
    assert 0.05 < expected < 0.3
    assert -np.mean(shifts) == pytest.approx(expected, rel=0.1)


def test_rounding_shifts_the_tracked_phase(references):
    readout = budget.ideal(HOT)
    exact = references.pair(budget.PAIR, rounded=False)
    later = tuple(delay + 0.1 for delay in exact)
    shift = budget.long_run(readout, 45.0, budget.PAIR, later) - budget.long_run(readout, 45.0, budget.PAIR, exact)
    assert shift == pytest.approx(-0.1 * 4 / (exact[1] - exact[0]), rel=0.05)


def test_quantization_of_32_periods(references):
    readout = budget.ideal(HOT)
    worst = budget.worst_error(readout, budget.sweep(44.0, 46.0, 0.01), budget.PAIR,
                               references.pair(budget.PAIR, rounded=False), carried=False)
    assert worst == pytest.approx(0.085, abs=0.006)


def test_worst_error_in_either_order(references):
    delays = references.pair(budget.PAIR)
    phases = [44.05, 44.2, 45.6]
    forward = budget.worst_error(HOT, phases, budget.PAIR, delays)
    backward = budget.worst_error(HOT, phases[::-1], budget.PAIR, delays)
    single = [budget.worst_error(HOT, [phase], budget.PAIR, delays) for phase in phases]
    assert forward == backward == max(single)
    assert len(set(single)) == 3


def test_curve_worst_in_either_order(references):
    ratios = [0.5, 1.0, 2.0]
    forward = budget.curve_error_deg(HOT, references, budget.SHORT, ratios)
    backward = budget.curve_error_deg(HOT, references, budget.SHORT, ratios[::-1])
    single = [budget.curve_error_deg(HOT, references, budget.SHORT, [ratio]) for ratio in ratios]
    assert forward == backward == max(single)
    assert len(set(single)) == 3


def test_curve_follows_the_first_order_phase(references):
    # At the pole the transducer sits at 45 degrees, between 43 and 47, and at
    # twice the pole at 63.4 degrees, between 61 and 65. Each point of the
    # curve is the conversion on its own pair.
    readout = budget.ideal(HOT)
    for ratio, pair in ((1.0, (43, 47)), (2.0, (61, 65))):
        phase = math.degrees(math.atan(ratio))
        error = budget.conversion(readout, phase, pair, references.pair(pair)) - phase
        assert budget.curve_error_deg(readout, references, ratios=[ratio]) == pytest.approx(abs(error), abs=1e-9)


def test_pairing_removes_the_dead_zone(references):
    readout = budget.ideal(HOT)
    assert budget.pairing_deg(readout, references) < 0.02
    assert budget.pairing_deg(readout, references, paired=False) > 0.2


def test_figures_at_ff_hot(references):
    figures = budget.figures(HOT, references)
    delays = references.pair(budget.PAIR)
    shift = (budget.long_run(HOT, budget.NOMINAL, budget.PAIR, delays)
             - budget.long_run(budget.flat_gm(HOT), budget.NOMINAL, budget.PAIR, delays))
    assert figures["gm_step_deg"] == pytest.approx(abs(shift))
    assert figures["resolution_mdeg"] == pytest.approx(budget.resolution_mdeg(HOT, references))
    assert figures["curve_error_deg"] < figures["curve_error_short_deg"]
    assert figures["fall43_tick"] == 541 and figures["fall47_tick"] == 558
    assert figures["baseline_mv"] == pytest.approx(-12.8, abs=0.5)
    assert figures["signal_mv"] == pytest.approx(1.41, abs=0.03)
    assert figures["phase_slope_uv_per_deg"] == pytest.approx(14.7, abs=0.3)
    # Gm times the residual baseline from the strobe to the falling edge
    assert figures["swing_v"] == pytest.approx(0.265e-3 * 12.8e-3 * 611 * loop.PERIOD / 1440 / 153e-12, rel=0.1)
