# ============================================================================
# agreement.py    loop model against the transistor loop on tracked phase
# ============================================================================

"""Runs the block decks and the whole-macro loop deck at the corner that
signoff gives, and prints the tracked phase of each over the loop deck's 32
counted periods and their difference.

Usage (through signoff): python3 -m model.agreement
"""

import os
import pathlib
import re
import sys

from model import bench, budget, loop, wire

ROOT = bench.ROOT
LOOP_DECK = ROOT / "benches" / "loop.spice"
COSIM = ROOT / "tb" / "heiss_cosim.sv"
PERIODS = 32
THERMAL_PHASE = budget.NOMINAL


# ----------------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------------

def reference_ticks(text):
    """Falling ticks of the two references that the co-simulated controller uses."""
    ticks = []
    for phase in budget.PAIR:
        match = re.search(rf"\bfall{phase:g}\s*=\s*\d+'d(\d+)\s*;", text)
        if not match:
            raise bench.BenchError(f"no fall{phase:g} tick in the co-simulation wrapper")
        ticks.append(int(match.group(1)))
    if not ticks[0] < ticks[1]:
        raise bench.BenchError(f"reference ticks {ticks} are not in order")
    return tuple(ticks)


def loop_deck(text, header, netlist, root=ROOT):
    """The loop deck with the corner's cells and its own files found from anywhere."""
    benches = root / "benches"

    def absolute(match):
        path = match.group(2)
        return match.group(1) + (path if os.path.isabs(path) else str(benches / path))

    text = re.sub(r"^(\.include\s+)(\S+)", absolute, text, flags=re.MULTILINE | re.IGNORECASE)
    text = text.replace("$ROOT", str(root))
    return bench.compose(text, header, netlist)


def transistor_phase(log):
    figures = bench.read_figures(log, ("n47", "converted", "overrange"), "loop")
    if figures["converted"] < 0.5:
        raise bench.BenchError("loop: the conversion did not finish")
    if figures["overrange"] > 0.5:
        raise bench.BenchError("loop: the controller flagged overrange")
    count = round(figures["n47"])
    if abs(count - figures["n47"]) > 0.01 or not 0 <= count <= PERIODS:
        raise bench.BenchError(f"loop: n47 reads {figures['n47']:g}")
    return count, loop.tracked(budget.PAIR, count, PERIODS)


# ----------------------------------------------------------------------------
# Model on the same references
# ----------------------------------------------------------------------------

def model_phase(readout, ticks):
    """Count and tracked phase of one model conversion from reset, comparator
    threshold at zero, on the controller's reference ticks."""
    delays = [wire.tick_delay(tick) for tick in ticks]
    count = budget.detector(readout, THERMAL_PHASE, delays).run(PERIODS)
    return count, loop.tracked(budget.PAIR, count, PERIODS)


def main(environ=os.environ):
    header, netlist, folder, temperature = bench.signoff_environment(environ)
    ticks = reference_ticks(COSIM.read_text())
    _, readout = bench.corner_blocks(header, netlist, folder, temperature)
    model_count, model = model_phase(readout, ticks)

    log = bench.simulate("loop", loop_deck(LOOP_DECK.read_text(), header, netlist), folder)
    count, transistors = transistor_phase(log)

    print(f"transistor_n47 = {count:d}")
    print(f"transistor_phase_deg = {transistors:.6g}")
    print(f"model_n47 = {model_count:d}")
    print(f"model_phase_deg = {model:.6g}")
    print(f"agreement_deg = {abs(model - transistors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)
