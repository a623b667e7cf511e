# ============================================================================
# test_trim.py    sink trim search
# ============================================================================

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim.py"

spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


# ---- codes and waveforms ----------------------------------------------------

def test_bits_least_significant_first():
    assert trim.bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.bits(1) == [1, 0, 0, 0, 0, 0]
    assert trim.bits(32) == [0, 0, 0, 0, 0, 1]
    assert trim.bits(37) == [1, 0, 1, 0, 0, 1]
    assert trim.bits(63) == [1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("bad", [-1, 64, 3.0, "5"])
def test_bits_out_of_range_fail(bad):
    with pytest.raises(trim.TrimError):
        trim.bits(bad)


def test_sense_pattern_repeats_each_half_and_flips_each_period():
    levels = trim.sense_levels(2)
    assert len(levels) == 60
    first, second = levels[:15], levels[15:30]
    assert first == second
    assert first[:3] == [1, 0, 1] and sum(first) == 8
    assert levels[30:60] == [1 - level for level in levels[:30]]


def test_sense_is_balanced_while_the_drive_is_on():
    sense, drive = trim.sense_levels(2), trim.drive_levels(2)
    on = [level for slot, level in enumerate(sense) if drive[slot // 15]]
    assert len(on) == 30 and sum(on) == 15


def test_drive_levels():
    assert trim.drive_levels(2) == [1, 0, 1, 0]


def test_pwl_edges():
    text = trim.pwl([1, 1, 0, 0, 1], 1e-6, 3.3, edge=5e-9)
    times = [float(word) for word in text.split()[0::2]]
    values = [float(word) for word in text.split()[1::2]]
    assert times == pytest.approx([0, 2e-6, 2.005e-6, 4e-6, 4.005e-6])
    assert values == [3.3, 3.3, 0, 0, 3.3]


# ---- macro resistors ----------------------------------------------------------

def test_baseline_resistors_come_from_the_macro():
    lines = trim.baseline_resistors((ROOT / "cells" / "heiss_phase.spice").read_text())
    assert [line.split()[0] for line in lines] == ["XRp1", "XRp2"]
    assert lines[0].split()[1:4] == ["hw1", "s1", "vss"]
    assert all("$" not in line and "rsil" in line for line in lines)


def test_missing_resistor_fails():
    with pytest.raises(trim.TrimError, match="XRp1"):
        trim.baseline_resistors("XRp1  hw1 s1 vss  rsil w=6u l=95u\n")


def test_resistor_on_another_node_fails():
    text = "XRp1  hw1 s1 vss  rsil w=6u l=95u\nXRp2  hw2 sx vss  rsil w=6u l=95u\n"
    with pytest.raises(trim.TrimError, match="XRP2"):
        trim.baseline_resistors(text)


# ---- ngspice output -----------------------------------------------------------

def test_values_are_read():
    text = (CASES / "trim_good.log").read_text()
    values = trim.read_values(text, ["x_on1_vs1", "wire1_rise"], "good")
    assert values == {"x_on1_vs1": pytest.approx(3.0469378905), "wire1_rise": pytest.approx(6.433462)}


def test_garbled_value_fails():
    with pytest.raises(trim.TrimError, match="x_on1_vs2"):
        trim.read_values((CASES / "trim_garbled.log").read_text(), ["x_on1_vs2"], "garbled")


def test_missing_value_fails():
    with pytest.raises(trim.TrimError, match="printed 0 times"):
        trim.read_values((CASES / "trim_good.log").read_text(), ["x_on0_vs1"], "good")


def test_twice_printed_value_fails():
    with pytest.raises(trim.TrimError, match="printed 2 times"):
        trim.read_values("a_on1_vs1 = 1.0\na_on1_vs1 = 2.0\n", ["a_on1_vs1"], "twice")


def test_ngspice_error_fails():
    with pytest.raises(trim.TrimError, match="too small"):
        trim.read_values((CASES / "trim_failed.log").read_text(), ["x_on1_vs1"], "failed")


def test_failed_measure_fails():
    text = "rise1 = 6.4\nmeas tran rise2 avg failed!\nwire1_rise = 6.4\n"
    with pytest.raises(trim.TrimError):
        trim.read_values(text, ["wire1_rise"], "measure")


# ---- search -------------------------------------------------------------------

def test_nearest_code():
    values = [code * 1.0 for code in trim.CODES]
    assert trim.nearest(values, 20.4, "x") == 20
    assert trim.nearest(values, 20.6, "x") == 21
    assert trim.nearest(values, 20.5, "x") == 20


def test_nearest_code_either_side_of_an_uneven_step():
    below = [float(code) for code in trim.CODES]
    below[21] = 20.45
    assert trim.nearest(below, 20.4, "x") == 21
    above = [float(code) for code in trim.CODES]
    above[20] = 20.35
    assert trim.nearest(above, 20.4, "x") == 20


def test_falling_sweep_fails():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.nearest([-float(code) for code in trim.CODES], -10, "x")


def test_target_outside_the_range_fails():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.nearest([float(code) for code in trim.CODES], 70, "x")


def test_short_sweep_fails():
    with pytest.raises(trim.TrimError, match="63 codes"):
        trim.nearest([float(code) for code in range(63)], 10, "x")


def wire_voltages(r11, r12, rp1, rp2, drive, ia, ib, ic, vdd=3.3):
    """Node voltages of the sense states with ideal wires and sinks."""
    values = {}
    for state in ("on", "off"):
        d = drive if state == "on" else 0.0
        values[f"t_{state}1_vs1"] = vdd - r11 * (d + ia + ib)
        values[f"t_{state}1_vs2"] = vdd - r12 * (d + ic) - rp2 * ic
        values[f"t_{state}0_vs1"] = vdd - r11 * (d + ib) - rp1 * ib
        values[f"t_{state}0_vs2"] = vdd - r12 * (d + ia + ic)
    return values


def test_demodulated_baseline_known_answer():
    r11, r12, rp1, rp2 = 113.0, 114.0, 112.0, 111.5
    ia, ib, ic = 0.5e-3, 0.51e-3, 0.505e-3
    step1, step2 = trim.sense_steps(wire_voltages(r11, r12, rp1, rp2, 2.5e-3, ia, ib, ic), "t")
    expected = (rp1 * ib + rp2 * ic - (r11 + r12) * ia) / 2
    assert trim.demodulated(step1, step2) == pytest.approx(expected, rel=1e-9)
    assert step1 == pytest.approx(rp1 * ib - r11 * ia, rel=1e-9)
    assert step2 == pytest.approx(r12 * ia - rp2 * ic, rel=1e-9)


def test_equal_currents_on_equal_resistors_cancel():
    values = wire_voltages(112.0, 112.0, 112.0, 112.0, 2.5e-3, 0.5e-3, 0.5e-3, 0.5e-3)
    assert trim.demodulated(*trim.sense_steps(values, "t")) == pytest.approx(0, abs=1e-12)


def test_currents_are_averaged_over_the_sense_states():
    values = {"t_on1_md1": 2.4e-3, "t_on0_md1": 2.6e-3, "t_on1_md2": 2.45e-3, "t_on0_md2": 2.45e-3,
              "t_on1_ma1": 0.4e-3, "t_on0_ma0": 0.6e-3}
    assert trim.drive_currents(values, "t") == pytest.approx((2.5e-3, 2.45e-3))
    assert trim.sense_current(values, "t") == pytest.approx(0.5e-3)


def test_drive_codes():
    drive1 = [2.2e-3 + code * 10e-6 for code in trim.CODES]
    drive2 = [2.213e-3 + code * 10e-6 for code in trim.CODES]
    assert trim.choose_drive(drive1, drive2) == (30, 29)


def sweeps(r11, r12, rp1, rp2, ia, lsb=2e-6):
    """Sense steps of s1 and s2 with B and C at each code."""
    current = [0.436e-3 + code * lsb for code in trim.CODES]
    return [rp1 * i - r11 * ia for i in current], [r12 * ia - rp2 * i for i in current]


def test_baseline_codes_null_each_side():
    step1, step2 = sweeps(113.0, 113.0, 112.0, 112.0, 0.5e-3)
    b, c = trim.choose_baseline(step1, step2)
    # Rp Ib = R Ia needs 0.50446 mA, code 34.2
    assert (b, c) == (34, 34)


def test_c_takes_up_what_b_leaves():
    step1, step2 = sweeps(113.0, 112.6, 112.0, 112.0, 0.5e-3)
    b, c = trim.choose_baseline(step1, step2)
    assert b == 34
    residual = trim.demodulated(step1[b], step2[c])
    lsb = 112.0 * 2e-6
    assert abs(residual) <= lsb / 4 + 1e-12
    assert abs(residual) < abs(trim.demodulated(step1[b], step2[c + 1]))
    assert abs(residual) < abs(trim.demodulated(step1[b], step2[c - 1]))


def test_swapped_resistors_fail():
    step1, step2 = sweeps(113.0, 113.0, 112.0, 112.0, 0.5e-3)
    with pytest.raises(trim.TrimError):
        trim.choose_baseline(step2, step1)


# ---- output -------------------------------------------------------------------

def evaluate_bits(text, sink, vdd=3.3):
    code = int(re.search(rf"(?m)^\.param code_{sink}\s*=\s*(\d+)$", text)[1])
    levels = []
    for bit in range(trim.BITS):
        expression = re.search(rf"(?m)^Vtrim_{sink}_{bit}\s+trim_{sink}_{bit}\s+0\s+\{{(.*)\}}$", text)[1]
        expression = expression.replace(f"code_{sink}", str(code)).replace("vdd", str(vdd))
        levels.append(eval(expression, {"floor": lambda x: x // 1}))
    return code, levels


def test_trim_file_says_that_it_is_generated_and_holds_the_codes():
    codes = {"d1": 27, "d2": 28, "a": 27, "b": 30, "c": 31}
    text = trim.trim_deck(codes, 0.0123, "tt")
    assert "generated by benches/trim.py" in text.splitlines()[0]
    assert trim.COMMAND in text.splitlines()[1]
    for sink, code in codes.items():
        found, levels = evaluate_bits(text, sink)
        assert found == code
        assert levels == [3.3 * bit for bit in trim.bits(code)]


def test_committed_trim_file_is_generated():
    text = (ROOT / "benches" / "trim.spice").read_text()
    assert "generated by benches/trim.py" in text.splitlines()[0]
    for sink in trim.SINKS:
        code, levels = evaluate_bits(text, sink)
        assert levels == [3.3 * bit for bit in trim.bits(code)]


# ---- runs ---------------------------------------------------------------------

def fake_ngspice(folder, text, status=0):
    """A stand-in ngspice on PATH that prints the text and exits."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    (folder / "output.log").write_text(text)
    tool.write_text(f"#!/bin/sh\ncat '{folder / 'output.log'}'\nexit {status}\n")
    tool.chmod(0o755)
    return dict(os.environ, PATH=f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("case, status", [("trim_failed.log", 0), ("trim_garbled.log", 0), ("trim_good.log", 1)])
def test_run_fails_on_a_bad_simulation(tmp_path, monkeypatch, case, status):
    environment = fake_ngspice(tmp_path, (CASES / case).read_text(), status)
    monkeypatch.setenv("PATH", environment["PATH"])
    with pytest.raises(trim.TrimError):
        trim.run(tmp_path, "deck", "* deck\n", ["x_on1_vs2"])


def test_command_fails_when_ngspice_prints_nothing(tmp_path):
    environment = fake_ngspice(tmp_path, "")
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                    "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ss_cold",
                    "SIGNOFF_VDD": "3.0", "SIGNOFF_SEED": ""}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "printed 0 times" in done.stderr
    assert not (tmp_path / "trim.spice").exists()


def test_command_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
