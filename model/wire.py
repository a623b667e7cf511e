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


def wire_period(thermal_phase, ambient=27.0, steps=TICKS * 8, periods=40):
    """Wire rise over one steady-state drive period, sampled uniformly."""
    if not 0 < thermal_phase < 90:
        raise ValueError(f"thermal phase {thermal_phase!r} lies outside 0 to 90 degrees")
    f_pole = F_DRIVE / math.tan(math.radians(thermal_phase))
    cth = 1.0 / (2 * math.pi * f_pole * RTH)
    dt = 1.0 / (F_DRIVE * steps)
    phase = (np.arange(steps) + 0.5) / steps
    drive = np.where(phase < 0.5, I_DRIVE, 0.0)

    # Each wire carries 1.0 mA and 0.5 mA of sense current in alternate slots.
    sense_power = 0.5 * (1e-3**2 + 0.5e-3**2)
    rise = 0.0
    trace = np.empty(steps)
    decay = math.exp(-dt / (RTH * cth))
    for _ in range(periods):
        for index in range(steps):
            resistance = R0 * (1 + ALPHA * (ambient + rise - 27))
            power = drive[index] ** 2 * resistance + sense_power * resistance
            rise = power * RTH + (rise - power * RTH) * decay
            trace[index] = rise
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


if __name__ == "__main__":
    for angle in (43.0, 47.0):
        delay = null_delay(angle)
        tick = falling_tick(delay)
        print(f"reference {angle:g} deg: psi = {delay:.3f} deg, falling edge at tick {tick}, "
              f"rounding {tick * 360 / TICKS - 90 - delay:+.3f} deg")
