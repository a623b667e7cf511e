# ============================================================================
# budget.py    tracked-phase error terms and resolution of the loop
# ============================================================================

import dataclasses
import math

import numpy as np

from model import loop, wire

PAIR    = (43.0, 47.0)
NOMINAL = 45.0
SHORT   = 32        # periods of a tracked-phase figure
OSR     = 16384

# drive frequency over the thermal pole, for the phase-versus-frequency curve
CURVE_RATIOS = np.geomspace(0.5, 2.0, 201)
CURVE_SPAN   = 4

# mismatch left to pairing: the failing case of the design review (DR-1)
REVIEW_DRIVE_MISMATCH = 1e-3
REVIEW_GM_OFFSET      = 100e-6
PAIRING_PERIODS       = 1024


# ----------------------------------------------------------------------------
# Reference delays
# ----------------------------------------------------------------------------

def at_tick(delay):
    return wire.tick_delay(wire.falling_tick(delay))


class References:
    """Reference delays by thermal phase, solved once each per run."""

    def __init__(self):
        self.exact = {}

    def delay(self, thermal_phase, rounded=True):
        if thermal_phase not in self.exact:
            self.exact[thermal_phase] = loop.null_delay(thermal_phase)
        value = self.exact[thermal_phase]
        return at_tick(value) if rounded else value

    def pair(self, pair, rounded=True):
        return tuple(self.delay(phase, rounded) for phase in pair)


# ----------------------------------------------------------------------------
# Readouts
# ----------------------------------------------------------------------------

def mean_gm(readout):
    return (readout.gm_on + readout.gm_off) / 2


def flat_gm(readout):
    """The same readout with Gm held between drive on and off."""
    gm = mean_gm(readout)
    return dataclasses.replace(readout, gm_on=gm, gm_off=gm)


def ideal(readout):
    """Flat Gm and bias, no offsets, mismatch or sink recovery, at the corner's
    temperature and baseline."""
    return dataclasses.replace(flat_gm(readout), comparator_offset=0.0, gm_offset=0.0, drive_mismatch=0.0,
                               bias_step=0.0, drive_step=0.0)


def thresholds(readout):
    """Comparator threshold in charge, of either sign.

    The bench gives the offset's size and sign at the comparator's pins; which
    integrator side that sign favours is not modelled, so both are tried.
    """
    charge = readout.c_int * abs(readout.comparator_offset) / 2
    return (charge, -charge) if charge else (0.0,)


# ----------------------------------------------------------------------------
# Tracked phase
# ----------------------------------------------------------------------------

def detector(readout, thermal_phase, delays):
    return loop.Detector(loop.FrontEnd(readout, thermal_phase), delays)


def long_run(readout, thermal_phase, pair, delays):
    """Tracked phase of a long conversion with the wires' alternating starts."""
    low, high = pair
    return low + (high - low) * detector(readout, thermal_phase, delays).balance()


def conversion(readout, thermal_phase, pair, delays, periods=OSR, carried=True):
    """Tracked phase of one conversion from reset."""
    count = detector(readout, thermal_phase, delays).run(periods, carried=carried)
    return loop.tracked(pair, count, periods)


def worst_error(readout, phases, pair, delays, periods=SHORT, carried=True):
    """Worst tracked-phase error of one conversion from reset over a sweep."""
    worst = 0.0
    for phase in phases:
        unit = detector(readout, phase, delays)
        for threshold in thresholds(readout):
            error = loop.tracked(pair, unit.run(periods, threshold, carried=carried), periods) - phase
            worst = max(worst, abs(error))
    return worst


def sweep(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def resolution_mdeg(readout, references, periods=OSR):
    """Noise of the tracked phase, rms, referred through the phase slope.

    Counts the gm's and the wires' noise only; the sinks' current noise is
    not modelled."""
    unit = detector(readout, NOMINAL, references.pair(PAIR))
    return unit.noise_charge() / (math.sqrt(periods) * unit.slope(PAIR)) * 1e3


def curve_error_deg(readout, references, periods=OSR, ratios=None):
    """Worst error from atan(f_drive / f_pole), each point on its own 4-degree pair."""
    worst = 0.0
    for ratio in CURVE_RATIOS if ratios is None else ratios:
        phase = math.degrees(math.atan(ratio))
        centre = round(phase)
        pair = (centre - CURVE_SPAN / 2, centre + CURVE_SPAN / 2)
        worst = max(worst, worst_error(readout, [phase], pair, references.pair(pair), periods))
    return worst


def pairing_deg(readout, references, paired=True):
    """Tracked-phase shift from the review's drive mismatch and gm offset.

    The wires forget each previous period here, since a mismatch that moves
    the bit pattern also moves the history term, which history_deg holds.
    """
    clean = ideal(readout)
    skewed = dataclasses.replace(clean, drive_mismatch=REVIEW_DRIVE_MISMATCH, gm_offset=REVIEW_GM_OFFSET)
    delays = references.pair(PAIR)
    worst = 0.0
    for phase in sweep(44.5, 45.5, 0.02):
        counts = [detector(unit, phase, delays).run(PAIRING_PERIODS, paired=paired, carried=False)
                  for unit in (clean, skewed)]
        worst = max(worst, abs(counts[1] - counts[0]) * (PAIR[1] - PAIR[0]) / PAIRING_PERIODS)
    return worst


def figures(readout, references=None):
    references = references or References()
    exact = references.pair(PAIR, rounded=False)
    rounded = references.pair(PAIR)
    flat = ideal(readout)
    nominal = detector(readout, NOMINAL, rounded)
    front = nominal.front
    slope = nominal.slope(PAIR)
    demodulated = front.demodulated()
    result = {}

    # reference delays at whole ticks (DR-12)
    for phase, delay in zip(PAIR, exact):
        name = f"{phase:g}"
        result[f"psi{name}_deg"] = delay
        result[f"fall{name}_tick"] = wire.falling_tick(delay)
        result[f"rounding{name}_deg"] = at_tick(delay) - delay

    # signal and noise
    result["rise_mean_c"] = float(front.rise1.mean())
    result["rise_ripple_c"] = float(np.ptp(front.rise1))
    result["baseline_mv"] = float(demodulated.mean()) * 1e3
    result["signal_mv"] = float(2 * abs(np.fft.rfft(demodulated)[1]) / demodulated.size) * 1e3
    result["phase_slope_uv_per_deg"] = slope / (mean_gm(readout) * loop.PERIOD) * 1e6
    result["thermal_noise_nv"] = front.thermal_noise() * 1e9
    result["resolution_mdeg"] = resolution_mdeg(readout, references)

    # error terms of the budget
    short_sweep = sweep(44.0, 46.0, 0.01)
    result["quantization_deg"] = worst_error(flat, short_sweep, PAIR, exact, carried=False)
    result["rounding_deg"] = max(
        abs(long_run(flat, phase, PAIR, rounded) - long_run(flat, phase, PAIR, exact))
        for phase in sweep(43.5, 46.5, 0.25))
    result["gm_step_deg"] = abs(long_run(readout, NOMINAL, PAIR, rounded)
                                - long_run(flat_gm(readout), NOMINAL, PAIR, rounded))
    result["bias_step_deg"] = abs(long_run(readout, NOMINAL, PAIR, rounded)
                                  - long_run(dataclasses.replace(readout, bias_step=0.0), NOMINAL, PAIR, rounded))
    result["recovery_deg"] = abs(long_run(readout, NOMINAL, PAIR, rounded)
                                 - long_run(dataclasses.replace(readout, drive_step=0.0), NOMINAL, PAIR, rounded))
    result["comparator_deg"] = thresholds(readout)[0] / (SHORT * slope)
    result["pairing_deg"] = pairing_deg(readout, references)
    result["ota_leak_mdeg_per_mv"] = 1e-3 / (2 * readout.gm_rout) * loop.PERIOD / slope * 1e3

    # The wires keep the previous period's last slots, so a conversion moves
    # wherever the bit pattern repeats a polarity across the period boundary.
    long_sweep = sweep(43.5, 46.5, 0.25)
    converted = {phase: conversion(readout, phase, PAIR, rounded) for phase in long_sweep}
    result["history_deg"] = max(
        abs(converted[phase] - conversion(readout, phase, PAIR, rounded, carried=False)) for phase in long_sweep)

    # whole model
    result["long_error_deg"] = max(abs(converted[phase] - phase) for phase in long_sweep)
    result["tracked_error_deg"] = worst_error(readout, short_sweep, PAIR, rounded)
    result["curve_error_deg"] = curve_error_deg(readout, references)
    result["curve_error_short_deg"] = curve_error_deg(readout, references, SHORT)
    _, peak = nominal.run(SHORT, swing=True)
    result["swing_v"] = peak / readout.c_int
    return result
