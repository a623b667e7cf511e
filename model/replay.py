# ============================================================================
# replay.py    loop model on the decisions of a transistor loop run
# ============================================================================

"""Replays the decisions of a transistor loop run through the loop model and
prints the mean step of int_p - int_n from one strobe to the next under each
reference, as doc/run_record.rst takes them from the transistor traces.

Usage: python3 -m model.replay
"""

import sys

import numpy as np

from model import loop, wire

# ----------------------------------------------------------------------------
# Runs of commit 8451aef: every sink at code 32, C_int 170 pF
# ----------------------------------------------------------------------------

# Block figures at code 32 from signoff sim of benches/gm_dc.spice,
# benches/model_parts.spice, benches/sinks.spice and benches/gm_bias.spice
# (doc/run_record.rst, section 3.4). C_int is 170 pF scaled by the corner's
# measured cmim.
C_INT = 170.04e-12

CORNERS = {
    "tt": dict(ambient=27.0, gm_off=0.28752e-3, gm_on=0.28756e-3, rp=111.97, c_int=C_INT,
               sinks={"d1": 2.5485e-3, "d2": 2.5485e-3, "a": 0.50999e-3, "b": 0.50999e-3, "c": 0.50999e-3},
               bias_step=-2303e-6, gm_bias_gain=0.42566, drive_step=21.302e-6, drive_recovery=153.50e-9),
    "ss_cold": dict(ambient=-20.0, gm_off=0.30657e-3, gm_on=0.30659e-3, rp=108.95, c_int=C_INT * 274.95 / 250.01,
                    sinks={"d1": 2.5330e-3, "d2": 2.5330e-3, "a": 0.50678e-3, "b": 0.50678e-3, "c": 0.50678e-3},
                    bias_step=-2454.9e-6, gm_bias_gain=0.39819, drive_step=21.531e-6, drive_recovery=142.55e-9),
    "ff_hot": dict(ambient=85.0, gm_off=0.26526e-3, gm_on=0.26532e-3, rp=113.95, c_int=C_INT * 225.06 / 250.01,
                   sinks={"d1": 2.5628e-3, "d2": 2.5628e-3, "a": 0.51293e-3, "b": 0.51293e-3, "c": 0.51293e-3},
                   bias_step=-2123.7e-6, gm_bias_gain=0.46075, drive_step=20.366e-6, drive_recovery=170.83e-9),
}

# decisions of each run's trace, first strobe first
RUNS = (
    ("tt", 45.0, "101101010101010"),
    ("tt", 44.0, "10010010001001001000100100"),
    ("tt", 46.0, "111101110111011101"),
    ("ss_cold", 45.0, "101101101110110110111"),
    ("ff_hot", 45.0, "111001"),
)

TICKS = (541, 559)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def mean_steps(states, decisions):
    """Mean step from one strobe to the next after a 0 and after a 1.

    The decision at a strobe selects the reference of the next period, so
    the step that follows it is counted under that reference.
    """
    states = np.asarray(states, dtype=float)
    decisions = np.asarray(decisions[:len(states) - 1])
    if states.size < 3 or not set(decisions.tolist()) <= {0, 1}:
        raise ValueError("need at least three states and decisions of 0 and 1")
    steps = np.diff(states)
    if not (decisions == 0).any() or not (decisions == 1).any():
        raise ValueError("both references must be used to estimate the tracked phase")
    return float(steps[decisions == 0].mean()), float(steps[decisions == 1].mean())


def estimate(low_step, high_step, pair=(43.0, 47.0)):
    """Tracked phase at which the mean steps of the two references cancel."""
    if not low_step > 0 > high_step:
        raise ValueError(f"steps {low_step:+.3g} and {high_step:+.3g} do not straddle zero")
    return pair[0] + (pair[1] - pair[0]) * low_step / (low_step - high_step)


def replay(readout, thermal_phase, decisions, ticks=TICKS):
    """Mean steps in volts of int_p - int_n, replayed and with alternating starts."""
    detector = loop.Detector(loop.FrontEnd(readout, thermal_phase), [wire.tick_delay(tick) for tick in ticks])
    states = []
    detector.run(len(decisions), forced=decisions, states=states)
    replayed = mean_steps([2 * state / readout.c_int for state in states], decisions)
    alternating = {key: detector.state_step(*key) for key in ((0, 1), (0, -1), (1, 1), (1, -1))}
    return replayed, alternating


def main():
    print("run            s43 (mV)  s47 (mV)  estimate   alternating s43 +1/-1, s47 +1/-1 (mV)")
    for corner, phase, bits in RUNS:
        readout = loop.Readout(**CORNERS[corner])
        (low, high), alternating = replay(readout, phase, [int(bit) for bit in bits])
        steps = " ".join(f"{alternating[key] * 1e3:+.2f}" for key in ((0, 1), (0, -1), (1, 1), (1, -1)))
        print(f"{corner:8s} {phase:4.0f}   {low * 1e3:+7.2f}   {high * 1e3:+7.2f}   {estimate(low, high):7.2f}"
              f"   {steps}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
