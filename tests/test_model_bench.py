# ============================================================================
# test_model_bench.py    decks, logs and design values of the model bench
# ============================================================================

import os
import pathlib
import stat

import pytest

from model import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

BLOCKS = {
    "gm_ms": 0.28752, "gm_on_ms": 0.28756, "gm_rout_mohm": 1860.0,
    "noise_off_nv": 10.13, "noise_on_nv": 10.11,
    "comp_errors": 0.0, "comp_offset_signed_mv": -0.201,
    "rp_ohm": 111.97, "cint_pf": 170.1,
    "sink_d1_ma": 2.5487, "sink_d2_ma": 2.5480, "sink_a_ma": 0.51001, "sink_b_ma": 0.50594, "sink_c_ma": 0.50590,
    "bias_step_ppm": -2303.0, "gm_bias_gain": 0.4257, "drive_step_us": 21.3, "drive_recovery_ns": 153.5,
}


# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------

def test_design_values_of_the_macro():
    params, codes = bench.design_values()
    assert params == {"rp_w": "6u", "rp_l": "95u", "cint_w": "408.2u", "cint_l": "408.2u"}
    assert set(codes) == {"d1", "d2", "a", "b", "c"}


INTEGRATOR = """
XC1  vgp    outn   cap_cmim   w=336.7u l=336.7u $ 170 pF
XC2  vgn    outp   cap_cmim   w=336.7u l=336.7u $ 170 pF
XC3  vcm    vss    cap_cmim   w=36.5u  l=36.5u
"""


def test_integrator_cap():
    assert bench.integrator_cap(INTEGRATOR) == ("336.7", "336.7")


def test_integrator_cap_missing_or_unequal_fails():
    with pytest.raises(bench.BenchError, match="two equal"):
        bench.integrator_cap(INTEGRATOR.replace("XC2", "*XC2"))
    with pytest.raises(bench.BenchError, match="two equal"):
        bench.integrator_cap(INTEGRATOR.replace("w=336.7u l=336.7u $ 170 pF\nXC2", "w=300u l=336.7u\nXC2"))


def test_baseline_resistor():
    text = "XRp1  hw1 s1 vss  rsil w=6u l=95u    $ 15.8 squares\nXRp2  hw2 s2 vss  rsil w=6u l=95u\n"
    assert bench.baseline_resistor(text) == ("6", "95")
    with pytest.raises(bench.BenchError):
        bench.baseline_resistor(text.replace("l=95u\n", "l=96u\n"))


def test_deck_parameters():
    sizes = {"rp_w": "6u", "rp_l": "95u", "cint_w": "408.2u", "cint_l": "408.2u"}
    codes = {"d1": 27, "d2": 26, "a": 27, "b": 30, "c": 31}
    assert bench.deck_params("model_parts", sizes, codes) == sizes
    assert bench.deck_params("sinks", sizes, codes) == {"code_d1": 27, "code_d2": 26, "code_a": 27, "code_b": 30,
                                                         "code_c": 31}
    assert bench.deck_params("gm_dc", sizes, codes) is None


def test_trim_codes():
    text = "".join(f".param code_{name} = {code}\n" for name, code in
                   (("d1", 32), ("d2", 31), ("a", 32), ("b", 40), ("c", 32)))
    assert bench.trim_codes(text) == {"d1": 32, "d2": 31, "a": 32, "b": 40, "c": 32}
    with pytest.raises(bench.BenchError, match="missing: c"):
        bench.trim_codes(text.replace(".param code_c = 32\n", ""))
    with pytest.raises(bench.BenchError, match="6-bit"):
        bench.trim_codes(text.replace("code_b = 40", "code_b = 64"))


# ----------------------------------------------------------------------------
# Decks and logs
# ----------------------------------------------------------------------------

def test_compose_keeps_the_title_first():
    deck = bench.compose("gm bench\nVdda vdda 0 {vdd}\n.end\n", "/h.spice", "/n.spice", {"rp_w": "6u"})
    assert deck.splitlines()[:4] == ["gm bench", ".include /h.spice", ".include /n.spice", ".param rp_w=6u"]
    assert deck.endswith(".end\n")


def test_compose_without_a_title_fails():
    with pytest.raises(bench.BenchError, match="title"):
        bench.compose("* no title\n.end\n", "/h.spice", "/n.spice")


def test_read_figures_of_a_log():
    log = (CASES / "model_gm_dc.log").read_text()
    figures = bench.read_figures(log, ("gm_ms", "gm_on_ms", "gm_rout_mohm"), "gm_dc")
    assert figures == {"gm_ms": 0.28751588992, "gm_on_ms": 0.28756173475, "gm_rout_mohm": 1859.9808219}
    assert bench.failures(log) == []


def test_log_without_the_figure_fails():
    log = (CASES / "model_noise_missing.log").read_text()
    assert bench.read_figures(log, ("noise_off_nv",), "noise")["noise_off_nv"] == pytest.approx(10.126487279)
    with pytest.raises(bench.BenchError, match="noise_on_nv"):
        bench.read_figures(log, ("noise_off_nv", "noise_on_nv"), "noise")


@pytest.mark.parametrize("line", ["gm_ms = 2.87e-01x", "gm_ms = nan", "gm_ms = ", "gm_ms = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(bench.BenchError, match="gm_ms"):
        bench.read_figures(f"{line}\n", ("gm_ms",), "gm_dc")


def test_failed_measure_is_found():
    found = bench.failures((CASES / "model_comparator_failed.log").read_text())
    assert any("out of interval" in line for line in found)
    assert bench.failures("comp_errors = 0\nNote: Dynamic gmin stepping completed\n") == []


# ----------------------------------------------------------------------------
# ngspice runs, with a stand-in simulator
# ----------------------------------------------------------------------------

def stand_in(folder, body):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


def test_simulate_returns_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, "echo 'rp_ohm = 1.12e+02'\n"))
    log = bench.simulate("model_parts", "title\n.end\n", tmp_path)
    assert bench.read_figures(log, ("rp_ohm",), "model_parts") == {"rp_ohm": 112.0}
    assert (tmp_path / "model_parts.sp").read_text() == "title\n.end\n"


def test_simulate_fails_on_an_error_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, "echo 'Error: measure  tflip  when(WHEN) : out of interval'\n"))
    with pytest.raises(bench.BenchError, match="out of interval"):
        bench.simulate("comparator", "title\n.end\n", tmp_path)


def test_simulate_fails_on_the_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, "echo 'rp_ohm = 1'\nexit 1\n"))
    with pytest.raises(bench.BenchError, match="code 1"):
        bench.simulate("model_parts", "title\n.end\n", tmp_path)


def test_missing_environment_fails():
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.main({})


# ----------------------------------------------------------------------------
# Readout of a corner
# ----------------------------------------------------------------------------

def test_block_figures_in_si_units():
    readout = bench.corner_readout(BLOCKS, 85.0, {"d1": 32, "d2": 32, "a": 32, "b": 32, "c": 32})
    assert readout.ambient == 85.0
    assert readout.gm_off == pytest.approx(0.28752e-3)
    assert readout.gm_on == pytest.approx(0.28756e-3)
    assert readout.gm_rout == pytest.approx(1.86e9)
    assert readout.noise_off == pytest.approx(10.13e-9)
    assert readout.noise_on == pytest.approx(10.11e-9)
    assert readout.comparator_offset == pytest.approx(-0.201e-3)
    assert readout.c_int == pytest.approx(170.1e-12)
    assert readout.rp == pytest.approx(111.97)
    drive, sense = readout.currents()
    assert drive == pytest.approx({"d1": 2.5487e-3, "d2": 2.5480e-3})
    assert sense == pytest.approx({"a": 0.51001e-3, "b": 0.50594e-3, "c": 0.50590e-3})
    assert readout.bias_step == pytest.approx(-2.303e-3)
    assert readout.gm_bias_gain == pytest.approx(0.4257)
    assert readout.drive_step == pytest.approx(21.3e-6)
    assert readout.drive_recovery == pytest.approx(153.5e-9)


def test_comparator_that_errs_fails():
    with pytest.raises(bench.BenchError, match="wrong decisions"):
        bench.corner_readout(dict(BLOCKS, comp_errors=1.0), 27.0, {})


def test_negative_gm_fails():
    with pytest.raises(bench.BenchError, match="gm_ms"):
        bench.corner_readout(dict(BLOCKS, gm_ms=-0.28), 27.0, {})


def test_sink_without_current_fails():
    with pytest.raises(bench.BenchError, match="sink_b_ma"):
        bench.corner_readout(dict(BLOCKS, sink_b_ma=0.0), 27.0, {})


@pytest.mark.parametrize("name, value", [("drive_step_us", -1.0), ("drive_recovery_ns", 0.0), ("gm_bias_gain", -0.4)])
def test_sink_dynamics_of_the_wrong_sign_fail(name, value):
    with pytest.raises(bench.BenchError, match=name):
        bench.corner_readout(dict(BLOCKS, **{name: value}), 27.0, {})


def test_whole_bench_with_a_stand_in(tmp_path, monkeypatch, capsys):
    lines = "".join(f"echo '{name} = {value}'\n" for name, value in BLOCKS.items())
    monkeypatch.setenv("PATH", stand_in(tmp_path, lines))
    environ = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_TEMP": "27"}
    monkeypatch.setattr(bench.budget, "CURVE_RATIOS", [0.5, 1.0, 2.0])
    bench.main(environ)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gm_ms"]) == pytest.approx(0.28752)
    assert printed["fall43_tick"] == "541" and printed["fall47_tick"] == "558"
    assert float(printed["sink_d1_ma"]) == pytest.approx(2.5487)
    assert 0.2 < float(printed["resolution_mdeg"]) < 1.0
    assert 0 < float(printed["curve_error_deg"]) < 0.25
    for name in bench.DECKS:
        assert (tmp_path / f"{name}.sp").exists()
