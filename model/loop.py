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
from scipy.signal import lfilter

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
SINKS      = ("d1", "d2", "a", "b", "c")
POLARITIES = (1, -1)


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
    sinks: dict = None               # A, measured sink currents by name, in place of the codes
    bias_step: float = 0.0           # every bias current with the drive off over drive on, less one
    gm_bias_gain: float = 0.0        # relative change of Gm over that of its bias current
    drive_step: float = 0.0          # S, drive sink current per volt of output step, just after it
    drive_recovery: float = 150e-9   # s, time constant of that current's return

    def bias_level(self):
        """Bias currents in each sample, relative to their drive-on value.

        The drive sinks dump their current into vdda while the drive is off,
        and the bench's reference current follows vdda.
        """
        return np.where(DRIVE, 1.0, 1.0 + self.bias_step)

    def transconductance(self):
        """Gm in each sample."""
        return np.where(DRIVE, self.gm_on, self.gm_off * (1 + self.gm_bias_gain * self.bias_step))

    def currents(self):
        if self.sinks is None:
            levels = {name: sink_current(wire.I_DRIVE, self.codes[name]) for name in ("d1", "d2")}
            levels |= {name: sink_current(wire.I_SENSE, self.codes[name]) for name in ("a", "b", "c")}
        else:
            levels = {name: float(self.sinks[name]) for name in SINKS}
        drive = {"d1": levels["d1"] * (1 + self.drive_mismatch / 2), "d2": levels["d2"] * (1 - self.drive_mismatch / 2)}
        sense = {name: levels[name] for name in ("a", "b", "c")}
        return drive, sense


# ----------------------------------------------------------------------------
# Front end: wires, sinks, baseline resistors and gm input
# ----------------------------------------------------------------------------

@dataclass
class FrontEnd:
    """Both wires over one period at one thermal phase, for each sense polarity.

    Each wire is heated by the current that it carries in every sample, the
    sense steps included. The wire's thermal pole lies near the sense clock's
    fifteenth subharmonic, so the rise ripples by several tenths of a kelvin
    from slot to slot in step with the sense clock, and the sense clock
    demodulates that ripple along with the signal.

    A period's rise depends on the rise that it starts from, which the
    previous period leaves. The defaults are the starts of a loop that
    alternates the polarity, as it does while it stays on one reference.
    """

    readout: Readout
    thermal_phase: float

    def __post_init__(self):
        drive, sense = self.readout.currents()
        level = self.readout.bias_level()
        a, b, c = (sense[name] * level for name in ("a", "b", "c"))
        ambient = self.readout.ambient
        self.drive, self.sense = drive, {"a": a, "b": b, "c": c}
        self.state, self.current1, self.current2, self.response1, self.response2 = {}, {}, {}, {}, {}
        for polarity in POLARITIES:
            state = (1 + polarity * SENSE) / 2
            self.state[polarity] = state
            self.current1[polarity] = drive["d1"] * DRIVE + a * state + b
            self.current2[polarity] = drive["d2"] * DRIVE + a * (1 - state) + c
            self.response1[polarity] = wire.response(self.current1[polarity], self.thermal_phase, ambient, DT)
            self.response2[polarity] = wire.response(self.current2[polarity], self.thermal_phase, ambient, DT)
        self.start1 = alternating_start(self.response1)
        self.start2 = alternating_start(self.response2)
        self.recovery1, self.recovery2 = {}, {}
        for polarity in POLARITIES:
            edges = np.diff(self.state[polarity], prepend=self.state[polarity][0])
            r1 = wire.resistance(self.response1[polarity].mean(self.start1[polarity]).mean(), ambient) + PAD
            r2 = wire.resistance(self.response2[polarity].mean(self.start2[polarity]).mean(), ambient) + PAD
            self.recovery1[polarity] = drive_recovery(-r1 * a * edges, self.readout)
            self.recovery2[polarity] = drive_recovery(r2 * a * edges, self.readout)
        self.rise1 = self.response1[1].mean(self.start1[1])
        self.rise2 = self.response2[1].mean(self.start2[1])
        self.r1 = wire.resistance(self.rise1, ambient) + PAD
        self.r2 = wire.resistance(self.rise2, ambient) + PAD

    def gm_input(self, polarity, start1=None, start2=None):
        """v(s1) - v(s2) over the period, for sense polarity +1 or -1."""
        start1 = self.start1[polarity] if start1 is None else start1
        start2 = self.start2[polarity] if start2 is None else start2
        ambient = self.readout.ambient
        r1 = wire.resistance(self.response1[polarity].mean(start1), ambient) + PAD
        r2 = wire.resistance(self.response2[polarity].mean(start2), ambient) + PAD
        state = self.state[polarity]
        rp = self.readout.rp
        wire1 = self.current1[polarity] + self.recovery1[polarity]
        wire2 = self.current2[polarity] + self.recovery2[polarity]
        s1 = -r1 * wire1 - rp * self.sense["b"] * (1 - state)
        s2 = -r2 * wire2 - rp * self.sense["c"] * state
        return s1 - s2 + self.readout.gm_offset

    def start_slopes(self, polarity):
        """Change of the gm input per kelvin of each wire's starting rise."""
        per_kelvin = wire.R0 * wire.ALPHA
        wire1 = self.current1[polarity] + self.recovery1[polarity]
        wire2 = self.current2[polarity] + self.recovery2[polarity]
        return (-per_kelvin * self.response1[polarity].mean_slope * wire1,
                per_kelvin * self.response2[polarity].mean_slope * wire2)

    def end(self, polarity, start1, start2):
        """Rise of both wires at the end of a period, from their starts."""
        return self.response1[polarity].end(start1), self.response2[polarity].end(start2)

    def demodulated(self):
        """gm input demodulated by the sense clock alone: baseline plus signal."""
        return (self.gm_input(1) - self.gm_input(-1)) / 2 * SENSE

    def thermal_noise(self):
        """Wires' and rsil's thermal noise density at the gm input, V/rtHz."""
        kelvin = self.readout.ambient + 273.15
        wires = (kelvin + self.rise1.mean()) * self.r1.mean() + (kelvin + self.rise2.mean()) * self.r2.mean()
        return math.sqrt(4 * BOLTZMANN * (wires + kelvin * 2 * self.readout.rp))


def drive_recovery(steps, readout):
    """Drive sink current after the steps of its output in each sample.

    Sink A moves each wire's lower end by tens of millivolts at every sense
    edge. The drive sink's current follows such a step at first and returns
    with its recovery time, which outlasts the blank. The wire's heating by
    this current of about a microampere is left out.
    """
    decay = math.exp(-DT / readout.drive_recovery)
    return lfilter([readout.drive_step], [1.0, -decay], steps) * DRIVE


def alternating_start(responses):
    """Starting rise of each polarity's period in a loop that alternates them."""
    plus, minus = responses[1], responses[-1]
    start = (minus.end_slope * plus.end_offset + minus.end_offset) / (1 - minus.end_slope * plus.end_slope)
    return {1: start, -1: plus.end(start)}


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
    and reference and opens at every blank. Each charge holds for the wires'
    alternating starts, and changes with their actual starts by the slopes.
    """

    def __init__(self, front, delays):
        readout = front.readout
        self.front = front
        self.delays = tuple(delays)
        self.gm = readout.transconductance()
        self.charge, self.slope1, self.slope2 = {}, {}, {}
        for index, delay in enumerate(self.delays):
            chop = reference(delay) * OPEN
            for polarity in POLARITIES:
                weight = self.gm * SENSE * polarity * chop * DT
                per_kelvin1, per_kelvin2 = front.start_slopes(polarity)
                self.charge[index, polarity] = weight * front.gm_input(polarity)
                self.slope1[index, polarity] = weight * per_kelvin1
                self.slope2[index, polarity] = weight * per_kelvin2
        self.head, self.tail = split(self.charge)
        self.head1, self.tail1 = split(self.slope1)
        self.head2, self.tail2 = split(self.slope2)

    def parts(self, key, rise1, rise2):
        """Charge before the strobe and from the strobe on, for a period that
        starts from the given rise of each wire."""
        offset1 = rise1 - self.front.start1[key[1]]
        offset2 = rise2 - self.front.start2[key[1]]
        return (self.head[key] + self.head1[key] * offset1 + self.head2[key] * offset2,
                self.tail[key] + self.tail1[key] * offset1 + self.tail2[key] * offset2)

    def trace(self, key, rise1, rise2):
        """Charge in each sample of that period."""
        offset1 = rise1 - self.front.start1[key[1]]
        offset2 = rise2 - self.front.start2[key[1]]
        return self.charge[key] + self.slope1[key] * offset1 + self.slope2[key] * offset2

    def period_charge(self, index):
        """Mean charge of one period with a reference, over both polarities."""
        return 0.5 * sum(self.head[index, polarity] + self.tail[index, polarity] for polarity in POLARITIES)

    def state_step(self, index, polarity=None):
        """Step of int_p - int_n over one period, in volts, each side moving by charge / C_int."""
        if polarity is None:
            return 2 * self.period_charge(index) / self.front.readout.c_int
        return 2 * (self.head[index, polarity] + self.tail[index, polarity]) / self.front.readout.c_int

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

    def run(self, periods, threshold=0.0, paired=True, noise=0.0, rng=None, swing=False, history=None,
            forced=None, states=None, carried=True):
        """Count the periods on the higher reference in one conversion.

        The wires start cold at power-down release, and each period starts
        from the rise that the previous one left. The integrator starts from
        reset at the strobe of the second period. The first counted period
        takes the lower reference; each decision selects the reference of the
        next period. With pairing, every reference keeps its own polarity bit
        and flips it on each use. forced replaces the decisions, and states
        receives the integrator charge at each strobe. Without carried, every
        period takes the alternating starts, as if the wires forgot the
        previous period.
        """
        if periods < 1:
            raise ValueError(f"a conversion needs at least one period, not {periods!r}")
        if forced is not None and len(forced) < periods:
            raise ValueError(f"{len(forced)} forced decisions for {periods} periods")
        front = self.front
        bits = [0, 1]
        index, polarity = 0, 1
        charge, count, peak = 0.0, 0, 0.0
        rise1, rise2 = 0.0, 0.0
        for period in range(periods + RESET_PERIODS):
            key = (index, 1 if polarity else -1)
            if not carried:
                rise1, rise2 = front.start1[key[1]], front.start2[key[1]]
            head, tail = self.parts(key, rise1, rise2)
            if period == RESET_PERIODS - 1:
                charge = tail
            elif period >= RESET_PERIODS:
                if swing:
                    trace = self.trace(key, rise1, rise2)
                    peak = max(peak, float(np.max(np.abs(charge + np.cumsum(trace)))))
                extra = rng.normal(0.0, noise) if noise else 0.0
                if forced is None:
                    decision = charge + head + extra > threshold
                else:
                    decision = bool(forced[period - RESET_PERIODS])
                if states is not None:
                    states.append(charge + head)
                charge += head + tail + extra
                count += index
                if history is not None:
                    history.append(key)
            rise1, rise2 = front.end(key[1], rise1, rise2)

            # end of period
            if period >= RESET_PERIODS:
                index = int(decision)
            if paired:
                polarity = bits[index]
                bits[index] ^= 1
            else:
                polarity ^= 1
        return (count, peak) if swing else count


def split(charges):
    """Sums of each charge before the strobe and from the strobe on."""
    head = {key: float(value[HEAD].sum()) for key, value in charges.items()}
    tail = {key: float(value[~HEAD].sum()) for key, value in charges.items()}
    return head, tail


def null_delay(thermal_phase, readout=None):
    """Reference delay psi that nulls the loop's own demodulated charge.

    The default readout is the ideal one at 27 C, and the wires take the
    starts of a loop that stays on this reference. A square wave's null lies
    a few degrees past the thermal phase, inside the bracket searched.
    """
    front = FrontEnd(readout or Readout(), thermal_phase)

    def charge(delay):
        return Detector(front, (delay,)).period_charge(0)

    return brentq(charge, thermal_phase - 10, thermal_phase + 20, xtol=1e-6)


def tracked(pair, count, periods):
    """Tracked phase from the count on the higher reference of a pair."""
    low, high = pair
    return low + (high - low) * count / periods
