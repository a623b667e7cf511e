# ============================================================================
# wire.py    hot-wire response and reference edges of the loop
# ============================================================================

"""Temperature of the bench hot wire under any current waveform, and the
square-wave references that demodulate it."""

import math
from dataclasses import dataclass

import numpy as np

R0 = 110.0
ALPHA = 0.004
RTH = 10e3
F_CLOCK = 13.3344e6
TICKS = 1440
F_DRIVE = F_CLOCK / TICKS
I_DRIVE = 2.5e-3
I_SENSE = 0.5e-3


def resistance(rise, ambient=27.0):
    return R0 * (1 + ALPHA * (ambient + rise - 27))


def time_constant(thermal_phase):
    """Thermal time constant of a wire whose pole lies at f_drive / tan(phase)."""
    if not 0 < thermal_phase < 90:
        raise ValueError(f"thermal phase {thermal_phase!r} lies outside 0 to 90 degrees")
    return math.tan(math.radians(thermal_phase)) / (2 * math.pi * F_DRIVE)


# ----------------------------------------------------------------------------
# Rise under a sampled current
# ----------------------------------------------------------------------------

@dataclass
class Response:
    """Rise of one wire over a run of samples, affine in its starting rise.

    mean_slope and mean_offset give the mean rise in each sample, and
    end_slope and end_offset the rise at the end of the run.
    """

    mean_slope: np.ndarray
    mean_offset: np.ndarray
    end_slope: float
    end_offset: float

    def mean(self, start):
        return self.mean_slope * start + self.mean_offset

    def end(self, start):
        return self.end_slope * start + self.end_offset

    def periodic_start(self):
        """Starting rise that the run returns to at its end."""
        return self.end_offset / (1 - self.end_slope)


def response(current, thermal_phase, ambient, dt):
    """Rise of a wire whose current is held through each sample of length dt.

    The wire's own power I2R feeds back into its rise, so in each sample the
    rise relaxes exponentially towards its settled value there, and each
    sample is solved exactly.
    """
    if dt <= 0:
        raise ValueError(f"the sample length must be positive, not {dt!r}")
    tau = time_constant(thermal_phase)
    square = np.asarray(current, dtype=float) ** 2
    gain = 1 - square * R0 * ALPHA * RTH
    if np.any(gain <= 0):
        raise ValueError(f"the wire runs away thermally at {math.sqrt(square.max()) * 1e3:.2f} mA")
    settled = square * resistance(0.0, ambient) * RTH / gain
    rate = gain * dt / tau
    decay = np.exp(-rate)

    # rise at each sample's start, r[n + 1] = decay[n] r[n] + (1 - decay[n]) settled[n]
    product = np.concatenate(([1.0], np.cumprod(decay)))
    offset = product * np.concatenate(([0.0], np.cumsum((1 - decay) * settled / product[1:])))

    # mean over each sample of its exponential
    weight = -np.expm1(-rate) / rate
    return Response(
        mean_slope=product[:-1] * weight,
        mean_offset=settled + (offset[:-1] - settled) * weight,
        end_slope=float(product[-1]),
        end_offset=float(offset[-1]),
    )


# ----------------------------------------------------------------------------
# Reference edges
# ----------------------------------------------------------------------------

def reference(delay_deg, phase):
    """+1 for [0, psi + 90) and [psi + 270, 360) degrees, else -1."""
    degrees = phase * 360.0
    return np.where((degrees < delay_deg + 90) | (degrees >= delay_deg + 270), 1.0, -1.0)


def falling_tick(delay_deg):
    return round((delay_deg + 90) / 360 * TICKS)


def tick_delay(tick):
    """Reference delay, in degrees, of a falling edge at a whole tick."""
    return tick * 360.0 / TICKS - 90
