# ============================================================================
# test_agreement.py    loop deck, counts and figures of the agreement bench
# ============================================================================

import os
import pathlib
import stat

import pytest

from model import agreement, bench, loop

ROOT = pathlib.Path(__file__).resolve().parents[1]

BLOCKS = {
    "gm_ms": 0.28734, "gm_on_ms": 0.28738, "gm_rout_mohm": 1860.0,
    "noise_off_nv": 10.13, "noise_on_nv": 10.11,
    "comp_errors": 0.0, "comp_offset_signed_mv": -0.201,
    "rp_ohm": 111.97, "cint_pf": 250.0,
    "sink_d1_ma": 2.4826, "sink_d2_ma": 2.4826, "sink_a_ma": 0.4967, "sink_b_ma": 0.50277, "sink_c_ma": 0.50277,
    "bias_step_ppm": -14.5, "gm_bias_gain": 0.42, "drive_step_us": 21.3, "drive_recovery_ns": 153.5,
}

LOOP_LOG = """
converted           =  1.000000e+00
overrange           =  0.000000e+00
n47                 =  {n47}
"""


# ----------------------------------------------------------------------------
# Reference ticks
# ----------------------------------------------------------------------------

def test_reference_ticks_of_the_cosimulation_wrapper():
    assert agreement.reference_ticks((ROOT / "tb" / "heiss_cosim.sv").read_text()) == (541, 559)


def test_missing_or_swapped_ticks_fail():
    text = "fall43   = 11'd541;\nfall47   = 11'd559;\n"
    assert agreement.reference_ticks(text) == (541, 559)
    with pytest.raises(bench.BenchError, match="fall47"):
        agreement.reference_ticks(text.replace("fall47", "fall46"))
    with pytest.raises(bench.BenchError, match="order"):
        agreement.reference_ticks("fall43 = 11'd559;\nfall47 = 11'd541;\n")


# ----------------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------------

def test_loop_deck_finds_its_files_from_the_run_folder():
    deck = agreement.loop_deck(
        "loop: title\n.include harness.spice\n.include /abs/events.spice\n"
        '.model c d_cosim sim_args=["$ROOT/build/rtl/heiss_cosim.vvp"]\n',
        "/h.spice", "/n.spice", root=pathlib.Path("/repo"))
    lines = deck.splitlines()
    assert lines[:3] == ["loop: title", ".include /h.spice", ".include /n.spice"]
    assert ".include /repo/benches/harness.spice" in lines
    assert ".include /abs/events.spice" in lines
    assert '"/repo/build/rtl/heiss_cosim.vvp"' in deck and "$ROOT" not in deck


def test_loop_deck_without_a_title_fails():
    with pytest.raises(bench.BenchError, match="title"):
        agreement.loop_deck(".include harness.spice\n", "/h.spice", "/n.spice")


# ----------------------------------------------------------------------------
# Transistor count
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n47, phase", [("1.600000e+01", 45.0), ("2.400000e+01", 46.0), ("0.000000e+00", 43.0)])
def test_transistor_phase_from_the_count(n47, phase):
    count, tracked = agreement.transistor_phase(LOOP_LOG.format(n47=n47))
    assert tracked == pytest.approx(phase)
    assert count == round(float(n47))


@pytest.mark.parametrize("log, message", [
    (LOOP_LOG.format(n47="16").replace("1.000000e+00", "0.000000e+00", 1), "did not finish"),
    (LOOP_LOG.format(n47="16").replace("overrange           =  0.0", "overrange           =  1.0"), "overrange"),
    (LOOP_LOG.format(n47="16.5"), "n47 reads"),
    (LOOP_LOG.format(n47="33"), "n47 reads"),
    (LOOP_LOG.format(n47="nan"), "n47"),
    (LOOP_LOG.replace("n47                 =  {n47}\n", ""), "no figure n47"),
])
def test_unfinished_or_garbled_loop_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        agreement.transistor_phase(log)


# ----------------------------------------------------------------------------
# Model count
# ----------------------------------------------------------------------------

def test_model_tracks_the_nominal_phase():
    readout = bench.corner_readout(BLOCKS, 27.0, {"d1": 27, "d2": 27, "a": 27, "b": 30, "c": 30})
    count, tracked = agreement.model_phase(readout, (541, 559))
    assert tracked == pytest.approx(loop.tracked((43.0, 47.0), count, 32))
    assert abs(tracked - 45.0) <= 0.5


def test_later_high_reference_reads_lower():
    readout = bench.corner_readout(BLOCKS, 27.0, {"d1": 27, "d2": 27, "a": 27, "b": 30, "c": 30})
    nominal, _ = agreement.model_phase(readout, (541, 559))
    shifted, _ = agreement.model_phase(readout, (541, 575))
    assert shifted < nominal


# ----------------------------------------------------------------------------
# Whole bench, with a stand-in simulator
# ----------------------------------------------------------------------------

def stand_in(folder, body):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


ENVIRON = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_TEMP": "27"}


def test_whole_bench_prints_the_difference(tmp_path, monkeypatch, capsys):
    lines = "".join(f"echo '{name} = {value}'\n" for name, value in BLOCKS.items())
    lines += "".join(f"echo '{line}'\n" for line in LOOP_LOG.format(n47="2.000000e+01").strip().splitlines())
    monkeypatch.setenv("PATH", stand_in(tmp_path, lines))
    agreement.main(dict(ENVIRON, SIGNOFF_DIR=str(tmp_path)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["transistor_n47"] == "20"
    assert float(printed["transistor_phase_deg"]) == pytest.approx(45.5)
    model = float(printed["model_phase_deg"])
    assert float(printed["agreement_deg"]) == pytest.approx(abs(model - 45.5), abs=1e-5)
    assert (tmp_path / "loop.sp").read_text().startswith("loop: ")


def test_stopped_loop_run_fails(tmp_path, monkeypatch):
    lines = "".join(f"echo '{name} = {value}'\n" for name, value in BLOCKS.items())
    lines += "[ \"$2\" = loop.sp ] && echo 'doAnalyses: TRAN:  Timestep too small; time = 1.85382e-05'\nexit 0\n"
    monkeypatch.setenv("PATH", stand_in(tmp_path, lines))
    with pytest.raises(bench.BenchError, match="loop: .*Timestep too small"):
        agreement.main(dict(ENVIRON, SIGNOFF_DIR=str(tmp_path)))


def test_missing_environment_fails():
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        agreement.main({})
