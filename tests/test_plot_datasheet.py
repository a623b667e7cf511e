# ============================================================================
# test_plot_datasheet.py    inputs and curve of the datasheet plots
# ============================================================================

import dataclasses
import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

from model import budget, loop

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot)

# block figures near those of ff_hot, with a comparator offset large enough to matter
HOT = loop.Readout(ambient=85.0, gm_off=0.26526e-3, gm_on=0.26532e-3, noise_off=11.6e-9, noise_on=11.6e-9,
                   gm_rout=1.7e9, comparator_offset=1.5e-3, c_int=250e-12, rp=114.0)


@pytest.fixture(scope="module")
def references():
    return budget.References()


# ----------------------------------------------------------------------------
# Noise spectrum
# ----------------------------------------------------------------------------

def test_spectrum_columns():
    frequency, drive_off, drive_on = plot.read_spectrum(CASES / "datasheet_spectrum.txt")
    assert frequency.tolist() == [1e2, 1e4, 1e6]
    assert drive_off.tolist() == [100.0, 10.0, 10.0]
    assert drive_on.tolist() == [90.0, 9.0, 9.5]


def test_density_interpolates_on_log_axes():
    frequency, drive_off, drive_on = plot.read_spectrum(CASES / "datasheet_spectrum.txt")
    assert plot.density_at(frequency, drive_off, 1e3) == pytest.approx(math.sqrt(1000), rel=1e-9)
    assert plot.density_at(frequency, drive_on, 1e5) == pytest.approx(math.sqrt(9.0 * 9.5), rel=1e-9)
    assert plot.density_at(frequency, drive_off, 1e4) == pytest.approx(10.0)
    with pytest.raises(plot.PlotError, match="outside"):
        plot.density_at(frequency, drive_off, 2e6)


def test_garbled_spectrum_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="line 3"):
        plot.read_spectrum(CASES / "datasheet_spectrum_garbled.txt")

    good = (CASES / "datasheet_spectrum.txt").read_text().splitlines()
    cases = {
        "header": ["frequency drive_on_nv drive_off_nv", *good[1:]],
        "negative": [good[0], good[1], good[2].replace("1.0000000000e+01", "-1.0000000000e+01"), good[3]],
        "short": [good[0], good[1], good[2][:30], good[3]],
        "falling": [good[0], good[2], good[1], good[3]],
        "single": good[:2],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(plot.PlotError):
            plot.read_spectrum(path)
    with pytest.raises(plot.PlotError, match="cannot read"):
        plot.read_spectrum(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def test_readout_from_the_model_run():
    corner, readout = plot.read_readout(CASES / "datasheet_model_tt")
    assert corner == "tt"
    assert readout.ambient == 27.0
    assert readout.gm_off == pytest.approx(0.28751589e-3)
    assert readout.gm_on == pytest.approx(0.28756173e-3)
    assert readout.noise_off == pytest.approx(10.126487e-9)
    assert readout.comparator_offset == pytest.approx(0.201e-3)
    assert readout.c_int == pytest.approx(250.006e-12)
    assert readout.rp == pytest.approx(111.966, rel=1e-5)


def test_broken_model_run_fails(tmp_path):
    def copy(name):
        folder = tmp_path / name
        shutil.copytree(CASES / "datasheet_model_tt", folder)
        return folder

    folder = copy("missing")
    (folder / "noise.log").unlink()
    with pytest.raises(plot.PlotError, match="noise.log"):
        plot.read_readout(folder)

    folder = copy("garbled")
    text = (folder / "gm_dc.log").read_text()
    (folder / "gm_dc.log").write_text(text.replace("gm_on_ms = 2.8756173475e-01", "gm_on_ms = 2.87x"))
    with pytest.raises(plot.PlotError, match="gm_on_ms"):
        plot.read_readout(folder)

    folder = copy("comparator")
    (folder / "comparator.log").write_text("comp_errors = 2\ncomp_offset_signed_mv = 0.201\n")
    with pytest.raises(plot.PlotError, match="wrong decisions"):
        plot.read_readout(folder)

    folder = copy("header")
    (folder / "header.spice").write_text("* tt\n.param vdd=3.3\n")
    with pytest.raises(plot.PlotError, match="temp"):
        plot.read_readout(folder)


def test_printed_figure():
    log = (CASES / "datasheet_model_tt" / "command.log").read_text()
    assert plot.printed_figure(log, "curve_error_deg") == 0.130145
    assert plot.printed_figure(log, "curve_error_short_deg") == 0.175349
    with pytest.raises(plot.PlotError, match="0 lines"):
        plot.printed_figure(log, "resolution_mdeg")
    with pytest.raises(plot.PlotError, match="2 lines"):
        plot.printed_figure(log + log, "curve_error_deg")
    with pytest.raises(plot.PlotError, match="reads"):
        plot.printed_figure("curve_error_deg = nan\n", "curve_error_deg")


def test_missing_commit_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="commit.txt"):
        plot.main([str(tmp_path), str(tmp_path)])


# ----------------------------------------------------------------------------
# Model curve
# ----------------------------------------------------------------------------

def test_first_order_curve():
    assert plot.first_order(np.array([0.5, 1.0, 2.0])) == pytest.approx([26.5651, 45.0, 63.4349], abs=1e-4)


def test_worst_keeps_its_sign_in_either_order():
    assert plot.worst_signed([0.1, -0.2]) == -0.2
    assert plot.worst_signed([-0.2, 0.1]) == -0.2
    assert plot.worst_signed([0.2, -0.1]) == 0.2
    assert plot.worst_signed([-0.1, 0.2]) == 0.2


def test_curve_matches_the_model_figure(references):
    ratios = np.array([0.5, 0.8, 1.0, 1.6, 2.0])
    errors = plot.curve_errors(HOT, ratios, budget.SHORT, references)
    assert np.max(np.abs(errors)) == pytest.approx(
        budget.curve_error_deg(HOT, references, budget.SHORT, ratios), abs=1e-12)

    # tracked phase less the curve, not its opposite, at 1.6 times the pole
    phase = math.degrees(math.atan(1.6))
    pair = (56.0, 60.0)
    unit = budget.detector(HOT, phase, references.pair(pair))
    readings = [loop.tracked(pair, unit.run(budget.SHORT, threshold), budget.SHORT) - phase
                for threshold in budget.thresholds(HOT)]
    assert errors[3] < -0.05
    assert errors[3] == pytest.approx(min(readings), abs=1e-12)


def test_curve_follows_the_comparator_offset(references):
    ratios = np.array([1.0])
    still = plot.curve_errors(dataclasses.replace(HOT, comparator_offset=0.0), ratios, budget.SHORT, references)
    offset = plot.curve_errors(dataclasses.replace(HOT, comparator_offset=40e-3), ratios, budget.SHORT, references)
    assert abs(offset[0]) > abs(still[0]) + 0.1
