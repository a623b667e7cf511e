# ============================================================================
# plot_loop.py    integrator outputs and decisions of one loop run
# ============================================================================

"""Writes doc/loop_tt.png from the loop_trace file that benches/loop.spice
leaves in its run folder.

Usage: python3 doc/plot_loop.py RUN_FOLDER [PNG]
"""

import sys

import numpy as np

PERIOD = 1440 / 13.3344e6
WAKE = 4.1373e-6


def read_trace(path):
    """Columns of wrdata: time and value for each of int_p, int_n, strobe, dout."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{path}: expected 8 columns, found {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def decisions(time, strobe, dout, vcore):
    """dout 1 us after each rising strobe edge, as the controller samples it."""
    high = strobe > vcore / 2
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    picked = []
    for index in rises:
        when = time[index] + 1e-6
        picked.append((when, np.interp(when, time, dout) > vcore / 2))
    return picked


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_loop.py RUN_FOLDER [PNG]")
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/loop_tt.png"
    time, int_p, int_n, strobe, dout = read_trace(sys.argv[1].rstrip("/") + "/loop_trace")
    vcore = float(np.max(strobe))
    if vcore <= 0:
        sys.exit("the trace holds no strobe")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    periods = (time - WAKE) / PERIOD
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 4.5), dpi=90)
    top.plot(periods, int_p, lw=0.6, label="int_p")
    top.plot(periods, int_n, lw=0.6, label="int_n")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(periods, (int_p - int_n) * 1e3, lw=0.6, color="k")
    for when, bit in decisions(time, strobe, dout, vcore):
        bottom.plot((when - WAKE) / PERIOD, 0, "^" if bit else "v", color="C3" if bit else "C0", ms=4)
    bottom.set_ylabel("int_p - int_n (mV)")
    bottom.set_xlabel("drive periods after power-down release")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
