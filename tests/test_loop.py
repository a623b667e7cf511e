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

    start1 = start2 = {1: 0.0, -1: 0.0}

    def gm_input(self, polarity):
        return polarity * loop.SENSE * self.signal

    def start_slopes(self, polarity):
        return np.zeros(loop.STEPS), np.zeros(loop.STEPS)

    def end(self, polarity, start1, start2):
        return 0.0, 0.0

    def thermal_noise(self):
        return 0.0


def stepped_gm_input(front, polarity, start1, start2, substeps=4):
    """v(s1) - v(s2) from the bench's circuit, each wire stepped on its own."""
    readout = front.readout
    drive, sense = readout.currents()
    sense = {name: current * np.where(loop.DRIVE, 1.0, 1.0 + readout.bias_step) for name, current in sense.items()}
    state = (1 + polarity * loop.SENSE) / 2
    wire1 = drive["d1"] * loop.DRIVE + sense["a"] * state + sense["b"]
    wire2 = drive["d2"] * loop.DRIVE + sense["a"] * (1 - state) + sense["c"]
    tau = wire.time_constant(front.thermal_phase)
    step = loop.DT / substeps
    rises = []
    for current, rise in ((wire1, start1), (wire2, start2)):
        means = np.empty(loop.STEPS)
        for index, level in enumerate(current):
            total = 0.0
            for _ in range(substeps):
                after = rise + (level**2 * wire.resistance(rise, readout.ambient) * wire.RTH - rise) * step / tau
                total += (rise + after) / 2
                rise = after
            means[index] = total / substeps
        rises.append(means)
    r1 = wire.resistance(rises[0], readout.ambient) + loop.PAD
    r2 = wire.resistance(rises[1], readout.ambient) + loop.PAD

    # drive sinks' recovery after each sense edge inside the drive pulse
    decay = math.exp(-loop.DT / readout.drive_recovery)
    recovery1, recovery2 = np.zeros(loop.STEPS), np.zeros(loop.STEPS)
    level1 = level2 = 0.0
    for index in range(1, loop.STEPS):
        step = (state[index] - state[index - 1]) * sense["a"][index]
        level1 = level1 * decay - readout.drive_step * r1.mean() * step
        level2 = level2 * decay + readout.drive_step * r2.mean() * step
        if loop.DRIVE[index]:
            recovery1[index], recovery2[index] = level1, level2

    s1 = -r1 * (wire1 + recovery1) - readout.rp * sense["b"] * (1 - state)
    s2 = -r2 * (wire2 + recovery2) - readout.rp * sense["c"] * state
    return s1 - s2


# ----------------------------------------------------------------------------
# Sinks and front end
# ----------------------------------------------------------------------------

def test_sink_codes():
    assert loop.sink_current(0.5e-3, 32) == pytest.approx(0.5e-3)
    assert loop.sink_current(0.5e-3, 33) == pytest.approx(0.502e-3)
    assert loop.sink_current(2.5e-3, 0) == pytest.approx(2.5e-3 * 218 / 250)
    with pytest.raises(ValueError):
        loop.sink_current(0.5e-3, 64)


def test_gm_input_matches_the_circuit_stepped_in_time():
    readout = loop.Readout(ambient=85.0, rp=118.0, bias_step=-0.02, drive_step=20e-6, drive_recovery=150e-9,
                           sinks={"d1": 2.56e-3, "d2": 2.54e-3, "a": 0.51e-3, "b": 0.5e-3, "c": 0.52e-3})
    front = loop.FrontEnd(readout, 45.0)
    for polarity, starts in ((1, (front.start1[1], front.start2[1])), (-1, (2.0, 0.5))):
        expected = stepped_gm_input(front, polarity, *starts)
        assert np.max(np.abs(front.gm_input(polarity, *starts) - expected)) < 2e-7


def test_drive_sinks_recover_after_each_sense_edge():
    # At the end of the blank after an edge into state 1, wire 1's drive sink
    # still draws y e^(-2 ticks / tau) times the step of its output less, and
    # wire 2's more, which lifts v(s1) - v(s2) by a y e^(-2 / tau) (r1^2 + r2^2).
    plain = loop.FrontEnd(loop.Readout(), 45.0)
    slow = loop.FrontEnd(loop.Readout(drive_step=20e-6, drive_recovery=150e-9), 45.0)
    blank_end = (2 * loop.SLOT_TICKS + loop.BLANK_TICKS) * loop.SUBTICKS
    assert loop.SENSE[blank_end] == 1
    lift = slow.gm_input(1)[blank_end] - plain.gm_input(1)[blank_end]
    r1 = np.mean(plain.r1)
    r2 = np.mean(plain.r2)
    elapsed = (loop.BLANK_TICKS * loop.SUBTICKS + 0.5) * loop.DT
    expected = wire.I_SENSE * 20e-6 * math.exp(-elapsed / 150e-9) * (r1**2 + r2**2)
    assert lift == pytest.approx(expected, rel=0.03)

    # none while the drive sinks dump their current
    late = (loop.HALF_TICKS + 3 * loop.SLOT_TICKS + loop.BLANK_TICKS) * loop.SUBTICKS
    assert slow.gm_input(1)[late] == pytest.approx(plain.gm_input(1)[late], abs=1e-12)


def test_bias_step_scales_the_sense_currents_with_the_drive_off():
    plain = loop.FrontEnd(loop.Readout(rp=121.0), 45.0)
    sagged = loop.FrontEnd(loop.Readout(rp=121.0, bias_step=-0.01), 45.0)
    off = ~loop.DRIVE
    ratio = sagged.demodulated()[off].mean() / plain.demodulated()[off].mean()
    assert ratio == pytest.approx(0.99, abs=1e-3)
    assert np.allclose(sagged.sense["a"][loop.DRIVE], plain.sense["a"][loop.DRIVE])


def test_transconductance_follows_the_bias_with_the_drive_off():
    readout = loop.Readout(gm_on=0.3e-3, gm_off=0.29e-3, bias_step=-0.01, gm_bias_gain=0.4)
    gm = readout.transconductance()
    assert gm[0] == pytest.approx(0.3e-3)
    assert gm[-1] == pytest.approx(0.29e-3 * (1 - 0.004))


def test_baseline_is_sense_current_times_rp_less_wire():
    front = loop.FrontEnd(loop.Readout(rp=120.0), 45.0)
    demodulated = front.demodulated()
    higher = loop.FrontEnd(loop.Readout(rp=121.0), 45.0).demodulated()
    assert np.max(np.abs(higher - demodulated - wire.I_SENSE)) < 1e-12

    # Less the sense clock's own heating ripple, which the sense clock
    # demodulates to some tens of microvolts.
    ripple = demodulated.mean() - wire.I_SENSE * (120.0 - np.mean(front.r1 + front.r2) / 2)
    assert -50e-6 < ripple < -5e-6


def test_sense_ripple_follows_each_wire():
    # With polarity +1, wire 1 carries sink A in the even slots and wire 2 in
    # the odd ones. Against the drive-on slope common to both, the rise gained
    # in slot 2 over slot 3 differs by the step in I2R times Rth and the
    # slot's share of the time constant, with opposite signs in the two wires.
    front = loop.FrontEnd(loop.Readout(), 45.0)
    per_slot = loop.SLOT_TICKS * loop.SUBTICKS
    ends = [per_slot * slot - 1 for slot in (2, 3, 4)]
    step1 = np.diff(front.rise1[ends])[0] - np.diff(front.rise1[ends])[1]
    step2 = np.diff(front.rise2[ends])[0] - np.diff(front.rise2[ends])[1]
    ripple = (step1 - step2) / 2
    square = (wire.I_DRIVE + 2 * wire.I_SENSE) ** 2 - (wire.I_DRIVE + wire.I_SENSE) ** 2
    resistance = wire.resistance(front.rise1[ends[0]:ends[2]].mean())
    slot_time = per_slot * loop.DT
    expected = square * resistance * wire.RTH * slot_time / wire.time_constant(45.0)
    assert ripple == pytest.approx(expected, rel=0.03)


def test_signal_falls_as_the_wires_heat():
    # The slot means of the demodulated signal follow the wires' rise.
    front = loop.FrontEnd(loop.Readout(), 45.0)
    per_slot = loop.SLOT_TICKS * loop.SUBTICKS
    demodulated = front.demodulated().reshape(-1, per_slot).mean(axis=1)
    rise = ((front.rise1 + front.rise2) / 2).reshape(-1, per_slot).mean(axis=1)
    slope = np.polyfit(rise, demodulated, 1)[0]
    assert slope == pytest.approx(-wire.I_SENSE * wire.R0 * wire.ALPHA, rel=0.02)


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
    assert wire.falling_tick(delay) == 541
    assert wire.falling_tick(loop.null_delay(47.0)) == 558


def test_state_step_is_twice_the_charge_over_c_int():
    front = SineFront(45.0)
    front.readout = loop.Readout(gm_on=0.25e-3, gm_off=0.25e-3, c_int=200e-12)
    detector = loop.Detector(front, (40.0,))
    assert detector.state_step(0) == pytest.approx(2 * detector.period_charge(0) / 200e-12, rel=1e-12)
    assert detector.state_step(0) > 0
    assert detector.state_step(0, 1) == pytest.approx(detector.state_step(0, -1), rel=1e-12)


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


def test_too_few_forced_decisions_fail():
    with pytest.raises(ValueError, match="forced"):
        loop.Detector(SineFront(45.0), (43.0, 47.0)).run(8, forced=[1, 0])


# ----------------------------------------------------------------------------
# Wires carried from period to period
# ----------------------------------------------------------------------------

def replayed_states(front, delays, decisions):
    """Integrator charge at each strobe, each period from the exact gm input
    at the rise that the previous period left."""
    detector = loop.Detector(front, delays)
    rise1 = rise2 = 0.0
    bits, index, polarity = {0: 0, 1: 1}, 0, 1
    sequence = []
    for period in range(len(decisions) + loop.RESET_PERIODS):
        sequence.append((index, polarity, rise1, rise2))
        rise1, rise2 = front.end(polarity, rise1, rise2)
        if period >= loop.RESET_PERIODS:
            index = decisions[period - loop.RESET_PERIODS]
        polarity = 1 if bits[index] else -1
        bits[index] ^= 1
    charge, states = 0.0, []
    for period, (index, polarity, rise1, rise2) in enumerate(sequence):
        chop = loop.reference(delays[index]) * loop.OPEN * loop.SENSE * polarity
        current = detector.gm * front.gm_input(polarity, rise1, rise2) * chop * loop.DT
        if period == loop.RESET_PERIODS - 1:
            charge = current[~loop.HEAD].sum()
        elif period >= loop.RESET_PERIODS:
            states.append(charge + current[loop.HEAD].sum())
            charge += current.sum()
    return states


def test_run_carries_the_wires_from_period_to_period():
    front = loop.FrontEnd(loop.Readout(gm_on=0.29e-3, gm_off=0.29e-3, rp=113.0), 45.0)
    delays = (wire.tick_delay(541), wire.tick_delay(559))
    decisions = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1]
    states = []
    loop.Detector(front, delays).run(len(decisions), forced=decisions, states=states)
    assert np.allclose(states, replayed_states(front, delays, decisions), rtol=1e-9, atol=1e-20)


def test_a_repeated_polarity_lowers_the_charge():
    # A period that follows one of its own polarity starts with the wires as
    # the same last slot left them. At 45 degrees with these references its
    # charge falls by about a fifth against one that follows the other
    # polarity, and by the same amount for either polarity.
    front = loop.FrontEnd(loop.Readout(gm_on=0.29e-3, gm_off=0.29e-3), 45.0)
    detector = loop.Detector(front, (wire.tick_delay(541), wire.tick_delay(559)))
    for polarity in (1, -1):
        key = (0, polarity)
        flipped = sum(detector.parts(key, front.start1[polarity], front.start2[polarity]))
        repeated = sum(detector.parts(key, *front.end(polarity, front.start1[polarity], front.start2[polarity])))
        assert flipped == pytest.approx(detector.head[key] + detector.tail[key], rel=1e-12)
        assert flipped > 0
        assert 0.1 < (flipped - repeated) / flipped < 0.35


def test_trace_sums_to_the_parts():
    front = loop.FrontEnd(loop.Readout(), 45.0)
    detector = loop.Detector(front, (wire.tick_delay(541),))
    head, tail = detector.parts((0, -1), 3.0, 0.2)
    trace = detector.trace((0, -1), 3.0, 0.2)
    assert trace[loop.HEAD].sum() == pytest.approx(head, rel=1e-12)
    assert trace[~loop.HEAD].sum() == pytest.approx(tail, rel=1e-12)
