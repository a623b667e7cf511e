# ============================================================================
# wire.py    hot-wire response and reference delays of the loop
# ============================================================================

"""Periodic temperature of the bench hot wire and the square-wave references
that null its demodulated signal."""

import math

import numpy as np
from scipy.optimize import brentq

R0 = 110.0
ALPHA = 0.004
RTH = 10e3
F_CLOCK = 13.3344e6
TICKS = 1440
F_DRIVE = F_CLOCK / TICKS
I_DRIVE = 2.5e-3
I_SENSE = 0.5e-3

# Sense current in one wire for the two sense states: sink A adds its 0.5 mA
# to the wire's own baseline sink in one state and leaves it in the other.
SENSE_LEVELS = (2 * I_SENSE, I_SENSE)


def resistance(rise, ambient=27.0):
    return R0 * (1 + ALPHA * (ambient + rise - 27))


def wire_period(thermal_phase, ambient=27.0, steps=TICKS * 8, drive=I_DRIVE, sense=SENSE_LEVELS):
    """Wire rise over one steady-state drive period, sampled uniformly.

    The sense current alternates 15 times faster than the drive, so it enters
    as its mean square over the two sense states, added to the drive current
    in the same wire. With I2R feedback the rise obeys a linear equation in
    each half period, which is solved exactly.
    """
    if not 0 < thermal_phase < 90:
        raise ValueError(f"thermal phase {thermal_phase!r} lies outside 0 to 90 degrees")
    if steps <= 0 or steps % 2:
        raise ValueError(f"steps must be a positive even number, not {steps!r}")
    f_pole = F_DRIVE / math.tan(math.radians(thermal_phase))
    tau = 1.0 / (2 * math.pi * f_pole)
    half = 0.5 / F_DRIVE

    # settled rise and time constant, drive on and off
    settled, constant = [], []
    for level in (drive, 0.0):
        square = float(np.mean([(level + current) ** 2 for current in sense]))
        gain = 1 - square * R0 * ALPHA * RTH
        if gain <= 0:
            raise ValueError(f"the wire runs away thermally at {math.sqrt(square) * 1e3:.2f} mA")
        settled.append(square * resistance(0.0, ambient) * RTH / gain)
        constant.append(tau / gain)

    # periodic start value
    decay_on = math.exp(-half / constant[0])
    decay_off = math.exp(-half / constant[1])
    start = (settled[1] * (1 - decay_off) + decay_off * settled[0] * (1 - decay_on)) / (1 - decay_on * decay_off)
    middle = settled[0] + (start - settled[0]) * decay_on

    phase = (np.arange(steps) + 0.5) / steps
    time = phase / F_DRIVE
    on = phase < 0.5
    trace = np.where(
        on,
        settled[0] + (start - settled[0]) * np.exp(-time / constant[0]),
        settled[1] + (middle - settled[1]) * np.exp(-(time - half) / constant[1]),
    )
    return phase, trace


def reference(delay_deg, phase):
    """+1 for [0, psi + 90) and [psi + 270, 360) degrees, else -1."""
    degrees = phase * 360.0
    return np.where((degrees < delay_deg + 90) | (degrees >= delay_deg + 270), 1.0, -1.0)


def demodulated(delay_deg, phase, rise):
    return float(np.mean((rise - rise.mean()) * reference(delay_deg, phase)))


def null_delay(thermal_phase, ambient=27.0):
    """Reference delay psi, in degrees, that nulls the demodulated signal."""
    phase, rise = wire_period(thermal_phase, ambient)
    return brentq(demodulated, thermal_phase - 20, thermal_phase + 20, args=(phase, rise), xtol=1e-6)


def falling_tick(delay_deg):
    return round((delay_deg + 90) / 360 * TICKS)


def tick_delay(tick):
    """Reference delay, in degrees, of a falling edge at a whole tick."""
    return tick * 360.0 / TICKS - 90


if __name__ == "__main__":
    for angle in (43.0, 47.0):
        delay = null_delay(angle)
        tick = falling_tick(delay)
        print(f"reference {angle:g} deg: psi = {delay:.3f} deg, falling edge at tick {tick}, "
              f"rounding {tick_delay(tick) - delay:+.3f} deg")
