# ============================================================================
# plot_datasheet.py    datasheet plots of the model curve and gm noise
# ============================================================================

"""Writes doc/datasheet_curve.png and doc/datasheet_noise.png.

Usage: python3 doc/plot_datasheet.py [RUN_FOLDER] [DOC_FOLDER]

RUN_FOLDER (default build/datasheet, as make datasheet_plots leaves it) must
hold commit.txt and two signoff sim runs at tt:
  model/spec/model/tt/   the model bench: its block deck logs (gm_dc.log,
                         noise.log, comparator.log, model_parts.log),
                         header.spice and command.log
  noise/spec/noise_spectrum/tt/noise_spectrum.txt
                         the .noise sweep of benches/noise_spectrum.spice
The trim codes come from benches/trim.spice. Needs matplotlib.
"""

import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, budget, loop  # noqa: E402

MODEL_RUN = pathlib.Path("model/spec/model/tt")
NOISE_RUN = pathlib.Path("noise/spec/noise_spectrum/tt")
SPECTRUM_COLUMNS = ["frequency", "drive_off_nv", "drive_on_nv"]
CHOP_HZ = 13.3344e6 / 96
NOISE_LIMIT_NV = 12.0
CURVE_LIMIT_DEG = 0.25


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_corner(header):
    """Corner name and temperature from the header.spice of a signoff run."""
    lines = header.splitlines()
    name = lines[0][1:].strip() if lines and lines[0].startswith("*") else ""
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", header, re.MULTILINE)
    if not name or len(temps) != 1:
        raise PlotError("header.spice names no corner or no single .temp")
    try:
        return name, float(temps[0])
    except ValueError:
        raise PlotError(f"header.spice: .temp reads {temps[0]!r}") from None


def read_readout(folder):
    """The model bench's readout at its corner, from its block deck logs."""
    folder = pathlib.Path(folder)
    blocks = {}
    for name, (_, names) in bench.DECKS.items():
        try:
            blocks.update(bench.read_figures(read_text(folder / f"{name}.log"), names, name))
        except bench.BenchError as error:
            raise PlotError(str(error)) from None
    corner, temperature = read_corner(read_text(folder / "header.spice"))
    _, codes = bench.design_values(ROOT)
    try:
        readout = bench.corner_readout(blocks, temperature, codes)
    except bench.BenchError as error:
        raise PlotError(str(error)) from None
    return corner, readout


def printed_figure(log, name):
    """One figure that a bench printed as name = number."""
    values = [match.group(2) for match in map(bench.FIGURE.match, log.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise PlotError(f"the log holds {len(values)} lines of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{name} reads {values[0]!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{name} reads {values[0]}")
    return value


def read_spectrum(path):
    """Frequency and the drive-off and drive-on input noise, nV/rtHz."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != SPECTRUM_COLUMNS:
        raise PlotError(f"{path}: the first line must name {' '.join(SPECTRUM_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) and value > 0 for value in row):
            raise PlotError(f"{path}, line {number}: {line.strip()!r} is not three positive numbers")
        rows.append(row)
    data = np.array(rows)
    if len(rows) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: needs at least two rows at rising frequencies")
    return data[:, 0], data[:, 1], data[:, 2]


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log-log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise PlotError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


# ----------------------------------------------------------------------------
# Model curve
# ----------------------------------------------------------------------------

def first_order(ratios):
    """Thermal phase atan(f_drive / f_pole), in degrees."""
    return np.degrees(np.arctan(ratios))


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def curve_errors(readout, ratios, periods, references=None):
    """Tracked phase less atan(f_drive / f_pole) at each ratio, in degrees.

    Each point runs on its own 4-degree pair, as the model's curve figure
    does, and keeps the comparator offset sign with the larger error.
    """
    references = references or budget.References()
    errors = []
    for ratio, phase in zip(ratios, first_order(ratios)):
        centre = round(phase)
        pair = (centre - budget.CURVE_SPAN / 2, centre + budget.CURVE_SPAN / 2)
        unit = budget.detector(readout, phase, references.pair(pair))
        readings = [loop.tracked(pair, unit.run(periods, threshold), periods) - phase
                    for threshold in budget.thresholds(readout)]
        errors.append(worst_signed(readings))
    return np.array(errors)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def save(figure, path, source):
    figure.savefig(path, metadata={"Software": "doc/plot_datasheet.py",
                                   "Comment": f"Generated by doc/plot_datasheet.py from {source}"})
    size = pathlib.Path(path).stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")


def plot_curve(path, corner, readout, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = budget.CURVE_RATIOS
    references = budget.References()
    long_errors = curve_errors(readout, ratios, budget.OSR, references)
    short_errors = curve_errors(readout, ratios, budget.SHORT, references)
    ideal = first_order(ratios)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=90,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(ratios, ideal, color="k", lw=1.0, label="atan(f_drive / f_pole)")
    top.plot(ratios, ideal + long_errors, ".", color="C0", ms=2.5, label="loop model, OSR 16384")
    top.set_ylabel("tracked phase (deg)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(True, which="both", lw=0.3)

    bottom.plot(ratios, long_errors, color="C0", lw=0.9,
                label=f"OSR 16384, worst {np.max(np.abs(long_errors)):.3f} deg")
    bottom.plot(ratios, short_errors, color="C1", lw=0.7,
                label=f"32 periods, worst {np.max(np.abs(short_errors)):.3f} deg")
    for sign in (1, -1):
        bottom.axhline(sign * CURVE_LIMIT_DEG, color="C3", lw=0.8, ls="--")
    bottom.set_xscale("log")
    bottom.set_xticks([0.5, 0.7, 1, 1.4, 2])
    bottom.set_xticklabels(["0.5", "0.7", "1", "1.4", "2"])
    bottom.minorticks_off()
    bottom.set_xlabel("f_drive / f_pole")
    bottom.set_ylabel("error (deg)")
    bottom.legend(loc="lower left", fontsize=7)
    bottom.grid(True, lw=0.3)

    source = f"the loop model on the block figures of the model bench at {corner}, schematic, commit {commit}"
    figure.suptitle(f"Loop model at {corner}, block figures from the schematic, commit {commit}", fontsize=9)
    figure.tight_layout()
    save(figure, path, source)
    plt.close(figure)
    return float(np.max(np.abs(long_errors)))


def plot_noise(path, frequency, drive_off, drive_on, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    at_chop = max(density_at(frequency, drive_off, CHOP_HZ), density_at(frequency, drive_on, CHOP_HZ))

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    axes.loglog(frequency, drive_off, color="C0", lw=1.0, label="drive off (input at vdda - 0.15 V)")
    axes.loglog(frequency, drive_on, color="C1", lw=1.0, ls="--", label="drive on (input at vdda - 0.5 V)")
    axes.axhline(NOISE_LIMIT_NV, color="C3", lw=0.8, ls="--", label="specification, 12 nV/rtHz")
    axes.axvline(CHOP_HZ, color="0.4", lw=0.8, ls=":")
    axes.annotate(f"138.9 kHz: {at_chop:.2f} nV/rtHz", (CHOP_HZ, at_chop), xytext=(8, 24),
                  textcoords="offset points", fontsize=8, arrowprops={"arrowstyle": "-", "lw": 0.6})
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gm input noise (nV/rtHz)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"gm input noise at tt, .noise estimate on the schematic, commit {commit}", fontsize=9)
    figure.tight_layout()
    save(figure, path, f"a .noise sweep of benches/noise_spectrum.spice at tt, schematic, commit {commit}")
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) > 2:
        raise PlotError("usage: plot_datasheet.py [RUN_FOLDER] [DOC_FOLDER]")
    run = pathlib.Path(argv[0]) if argv else ROOT / "build" / "datasheet"
    doc = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    commit = " ".join(read_text(run / "commit.txt").split())
    if not commit:
        raise PlotError(f"{run / 'commit.txt'} is empty")

    corner, readout = read_readout(run / MODEL_RUN)
    if corner != "tt":
        raise PlotError(f"the model run is at {corner}, not tt")
    frequency, drive_off, drive_on = read_spectrum(run / NOISE_RUN / "noise_spectrum.txt")

    worst = plot_curve(doc / "datasheet_curve.png", corner, readout, commit)
    printed = printed_figure(read_text(run / MODEL_RUN / "command.log"), "curve_error_deg")
    if abs(worst - printed) > 1e-5 * max(printed, 1.0):
        raise PlotError(f"the plotted curve's worst error, {worst:.6g} deg, is not the bench's {printed:.6g} deg")
    plot_noise(doc / "datasheet_noise.png", frequency, drive_off, drive_on, commit)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
