# ============================================================================
# events.py    writes events.spice, breakpoints ahead of controller edges
# ============================================================================

"""ngspice stops with "timestep too small" when a co-simulation output edge
lands inside a long analog step. A dummy source with a corner 5 ns ahead of
every edge the controller can make keeps the steps short there. Further
corners every nanosecond through the 5 ns ramp hold the step at 1 ns while
the level shifters switch: left alone the step doubled up to 2 ns there, and
a failed Newton step at the latch's flip never recovers.

Usage: python3 benches/events.py > benches/events.spice
"""

import math
import sys

HALF_PERIOD_PS = 37497          # tb/heiss_cosim.sv
START_NS = 2000                 # +start_ns of the loop benches
COSIM_DELAY_PS = 2_000_000      # delay of the d_cosim model
LEAD_PS = 5000
RAMP_CORNERS_PS = range(0, 7000, 1000)
TICKS = 1440
SLOT = 48
PERIODS = 35
FALLS = (541, 559)              # reference edges of tb/heiss_cosim.sv
STROBE = (1347, 1392)


def first_tick_ps():
    """Time of the tick-0 outputs: start is raised on the first falling clock
    edge after START_NS, taken on the next rising edge, and the outputs of
    tick 0 leave on the rising edge after that."""
    clock = 2 * HALF_PERIOD_PS
    start_edge = math.ceil(START_NS * 1000 / clock) * clock
    return start_edge + HALF_PERIOD_PS + clock


def edge_ticks():
    ticks = set()
    for slot in range(TICKS // SLOT):
        for offset in (0, 2):
            ticks.add((slot * SLOT + offset) % TICKS)
    for fall in FALLS:
        ticks.update((fall, fall + TICKS // 2))
    ticks.update(STROBE)
    return sorted(ticks)


def corners():
    clock = 2 * HALF_PERIOD_PS
    origin = first_tick_ps() + COSIM_DELAY_PS
    offsets = (-LEAD_PS, *RAMP_CORNERS_PS)
    return [origin + (period * TICKS + tick) * clock + offset
            for period in range(PERIODS) for tick in edge_ticks() for offset in offsets]


def deck(times):
    points = [f"{time}p {index % 2}" for index, time in enumerate(times)]
    lines = [
        "* events.spice, written by benches/events.py; do not edit",
        "Vevents  events 0 pwl(0 0 1u 0",
    ]
    lines += ["+ " + " ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    lines += ["+ )", "Revents  events 0 1meg"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck(corners()))
