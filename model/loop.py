# ============================================================================
# loop.py    first-order phase-domain delta-sigma loop
# ============================================================================

"""Sense front end, merged chopper, integrator and comparator of heiss-phase
over whole drive periods, with the controller's timing and polarity pairing."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import brentq

from model import wire

# ----------------------------------------------------------------------------
# Controller timing, in ticks of 0.25 degrees
# ----------------------------------------------------------------------------

SUBTICKS      = 8
STEPS         = wire.TICKS * SUBTICKS
HALF_TICKS    = wire.TICKS // 2
SLOT_TICKS    = 48
HALF_SLOTS    = 15
BLANK_TICKS   = 2
STROBE_TICK   = 1347
RESET_PERIODS = 2

PERIOD = 1.0 / wire.F_DRIVE
DT     = PERIOD / STEPS

TICK  = np.arange(STEPS) // SUBTICKS
PHASE = (np.arange(STEPS) + 0.5) / STEPS
DRIVE = TICK < HALF_TICKS
OPEN  = (TICK % SLOT_TICKS) >= BLANK_TICKS
HEAD  = TICK < STROBE_TICK

# sense pattern for polarity +1: +1 in even slots of each half period
SENSE = np.where(((TICK // SLOT_TICKS) % HALF_SLOTS) % 2 == 0, 1.0, -1.0)

# ----------------------------------------------------------------------------
# Bench and design values
# ----------------------------------------------------------------------------

PAD        = 0.5     # bench bond resistance under each wire
SINK_UNITS = 250     # a sink's units at code 32, its nominal current
SINK_BASE  = 218     # units that every code keeps


def sink_current(nominal, code):
    if not 0 <= code <= 63 or code != int(code):
        raise ValueError(f"trim code {code!r} is not a 6-bit code")
    return nominal * (SINK_BASE + code) / SINK_UNITS


@dataclass
class Readout:
    """Block figures and design values of the readout at one corner."""

    ambient: float = 27.0
    gm_off: float = 0.24e-3          # S, input common mode with the drive off
    gm_on: float = 0.24e-3           # S, with the drive on
    noise_off: float = 10.4e-9       # V/rtHz at the gm input, drive off
    noise_on: float = 10.4e-9        # V/rtHz, drive on
    gm_rout: float = 1e9             # ohm, each gm output
    comparator_offset: float = 0.0   # V, differential at the comparator input
    c_int: float = 170e-12           # F, each side
    rp: float = 112.0                # ohm, each baseline resistor
    gm_offset: float = 0.0           # V, input-referred
    drive_mismatch: float = 0.0      # D1 over D2, less one
    codes: dict = field(default_factory=lambda: {"d1": 32, "d2": 32, "a": 32, "b": 32, "c": 32})

    def currents(self):
        drive = {name: sink_current(wire.I_DRIVE, self.codes[name]) for name in ("d1", "d2")}
        drive["d1"] *= 1 + self.drive_mismatch / 2
        drive["d2"] *= 1 - self.drive_mismatch / 2
        sense = {name: sink_current(wire.I_SENSE, self.codes[name]) for name in ("a", "b", "c")}
        return drive, sense


# ----------------------------------------------------------------------------
# Front end: wires, sinks, baseline resistors and gm input
# ----------------------------------------------------------------------------

@dataclass
class FrontEnd:
    """Both wires over one period at one thermal phase."""

    readout: Readout
    thermal_phase: float

    def __post_init__(self):
        drive, sense = self.readout.currents()
        a, b, c = sense["a"], sense["b"], sense["c"]
        ambient = self.readout.ambient
        _, self.rise1 = wire.wire_period(self.thermal_phase, ambient, STEPS, drive["d1"], (a + b, b))
        _, self.rise2 = wire.wire_period(self.thermal_phase, ambient, STEPS, drive["d2"], (c, a + c))
        self.r1 = wire.resistance(self.rise1, ambient) + PAD
        self.r2 = wire.resistance(self.rise2, ambient) + PAD
        self.drive, self.sense = drive, sense

    def gm_input(self, polarity):
        """v(s1) - v(s2) over the period, for sense polarity +1 or -1."""
        sigma = polarity * SENSE
        state = (1 + sigma) / 2
        a, b, c = self.sense["a"], self.sense["b"], self.sense["c"]
        rp = self.readout.rp
        wire1 = self.drive["d1"] * DRIVE + a * state + b
        wire2 = self.drive["d2"] * DRIVE + a * (1 - state) + c
        s1 = -self.r1 * wire1 - rp * b * (1 - state)
        s2 = -self.r2 * wire2 - rp * c * state
        return s1 - s2 + self.readout.gm_offset

    def demodulated(self):
        """gm input demodulated by the sense clock alone: baseline plus signal."""
        return (self.gm_input(1.0) - self.gm_input(-1.0)) / 2 * SENSE

    def thermal_noise(self):
        """Wires' and rsil's thermal noise density at the gm input, V/rtHz."""
        kelvin = self.readout.ambient + 273.15
        wires = (kelvin + self.rise1.mean()) * self.r1.mean() + (kelvin + self.rise2.mean()) * self.r2.mean()
        return math.sqrt(4 * BOLTZMANN * (wires + kelvin * 2 * self.readout.rp))


# ----------------------------------------------------------------------------
# Integrated charge of one period
# ----------------------------------------------------------------------------

def reference(delay_deg):
    """Reference square wave at psi, averaged over each sample.

    An edge between two samples weights its sample by the share on either
    side, so the charge moves smoothly with psi and a null can be solved.
    """
    first = (delay_deg + 90) / 360 * STEPS
    second = (delay_deg + 270) / 360 * STEPS
    start = np.arange(STEPS)
    low = np.clip(np.minimum(start + 1, second) - np.maximum(start, first), 0.0, 1.0)
    return 1.0 - 2.0 * low


class Detector:
    """Charge that each reference and polarity puts on the integrator.

    delays holds the reference delay psi, in degrees, of the lower and the
    higher reference. The chopper multiplies the gm output current by sense
    and reference and opens at every blank.
    """

    def __init__(self, front, delays):
        readout = front.readout
        self.front = front
        self.delays = tuple(delays)
        self.gm = np.where(DRIVE, readout.gm_on, readout.gm_off)
        self.charge = {}
        for index, delay in enumerate(self.delays):
            chop = reference(delay) * OPEN
            for polarity in (1, -1):
                current = self.gm * front.gm_input(polarity) * SENSE * polarity * chop
                self.charge[index, polarity] = current * DT
        self.head = {key: float(value[HEAD].sum()) for key, value in self.charge.items()}
        self.tail = {key: float(value[~HEAD].sum()) for key, value in self.charge.items()}

    def period_charge(self, index):
        """Mean charge of one period with a reference, over both polarities."""
        return 0.5 * (self.head[index, 1] + self.tail[index, 1] + self.head[index, -1] + self.tail[index, -1])

    def balance(self):
        """Share of periods on the higher reference in a long conversion."""
        low, high = self.period_charge(0), self.period_charge(1)
        span = low - high
        if not span > 0 or low < -1e-6 * span or high > 1e-6 * span:
            raise ValueError(f"the references do not straddle the signal: {low:.3e} C and {high:.3e} C a period")
        return min(max(low / span, 0.0), 1.0)

    def slope(self, pair):
        """Charge of one period per degree of tracked phase."""
        return (self.period_charge(0) - self.period_charge(1)) / (pair[1] - pair[0])

    def noise_charge(self):
        """Noise charge of one period, rms, from the input noise while the chopper is closed."""
        readout = self.front.readout
        gm_noise = np.where(DRIVE, readout.noise_on, readout.noise_off)
        density = gm_noise**2 + self.front.thermal_noise() ** 2
        return math.sqrt(float(np.sum(self.gm**2 * density * OPEN)) * DT / 2)

    def run(self, periods, threshold=0.0, paired=True, noise=0.0, rng=None, swing=False, history=None):
        """Count the periods on the higher reference in one conversion.

        The integrator starts from reset at the strobe of the second period.
        The first counted period takes the lower reference; each decision
        selects the reference of the next period. With pairing, every
        reference keeps its own polarity bit and flips it on each use.
        """
        if periods < 1:
            raise ValueError(f"a conversion needs at least one period, not {periods!r}")
        bits = [0, 1]
        index, polarity = 0, 1
        charge, count, peak = 0.0, 0, 0.0
        for period in range(periods + RESET_PERIODS):
            key = (index, 1 if polarity else -1)
            if period == RESET_PERIODS - 1:
                charge = self.tail[key]
            elif period >= RESET_PERIODS:
                if swing:
                    peak = max(peak, float(np.max(np.abs(charge + np.cumsum(self.charge[key])))))
                extra = rng.normal(0.0, noise) if noise else 0.0
                decision = charge + self.head[key] + extra > threshold
                charge += self.head[key] + self.tail[key] + extra
                count += index
                if history is not None:
                    history.append(key)

            # end of period
            if period >= RESET_PERIODS:
                index = int(decision)
            if paired:
                polarity = bits[index]
                bits[index] ^= 1
            else:
                polarity ^= 1
        return (count, peak) if swing else count


def null_delay(thermal_phase, readout=None):
    """Reference delay psi that nulls the loop's own demodulated charge.

    The default readout is the ideal one at 27 C. Blanking removes two
    ticks at every slot boundary, which moves this null by up to a tenth of
    a degree from the null of a plain square wave.
    """
    front = FrontEnd(readout or Readout(), thermal_phase)
    start = wire.null_delay(thermal_phase, front.readout.ambient)

    def charge(delay):
        return Detector(front, (delay,)).period_charge(0)

    return brentq(charge, start - 1, start + 1, xtol=1e-6)


def tracked(pair, count, periods):
    """Tracked phase from the count on the higher reference of a pair."""
    low, high = pair
    return low + (high - low) * count / periods
