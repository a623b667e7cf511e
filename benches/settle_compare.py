# ============================================================================
# settle_compare.py    loop settings against the tight run
# ============================================================================

"""Reads the settle and settle_tight run logs and prints the largest
difference of the integrator state at the first three decisions, in percent
of one count, and the number of decisions that differ.

Usage: python3 benches/settle_compare.py SETTLE_LOG TIGHT_LOG
"""

import re
import sys

NAMES = ("state1_mv", "state2_mv", "state3_mv")


def read_states(text, where):
    """The three integrator states printed by settle_run.spice, in mV."""
    states = []
    for name in NAMES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{where}: {name} printed {len(found)} times")
        try:
            states.append(float(found[0]))
        except ValueError:
            raise ValueError(f"{where}: {name} reads {found[0]!r}") from None
    return states


def compare(fast, tight):
    """Error in percent of one count, decisions differing, one count in mV.

    At 45 degrees, midway between the references, each period moves the
    state by about half a count, so one count is the sum of the tight run's
    two steps from one decision to the next."""
    count = abs(tight[1] - tight[0]) + abs(tight[2] - tight[1])
    if count == 0:
        raise ValueError("the tight run's state does not move between decisions")
    error = max(abs(a - b) for a, b in zip(fast, tight))
    differing = sum((a > 0) != (b > 0) for a, b in zip(fast, tight))
    return error / count * 100, differing, count


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: settle_compare.py SETTLE_LOG TIGHT_LOG")
    try:
        fast, tight = (read_states(open(path).read(), path) for path in sys.argv[1:])
        error_pct, differing, count = compare(fast, tight)
    except (OSError, ValueError) as error:
        sys.exit(f"settle_compare: {error}")
    print(f"fast_states_mv = {fast[0]:.4f} {fast[1]:.4f} {fast[2]:.4f}")
    print(f"tight_states_mv = {tight[0]:.4f} {tight[1]:.4f} {tight[2]:.4f}")
    print(f"count_mv = {count:.4f}")
    print(f"settle_error_pct = {error_pct:.3f}")
    print(f"decisions_differing = {differing}")


if __name__ == "__main__":
    main()
