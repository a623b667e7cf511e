# ============================================================================
# test_integrator_cint.py    C_int measure of the integrator bench
# ============================================================================

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "integrator_cint.spice"
PORTS = "vdda vss ib pd rst phi vgp vgn outp outn"


def toy_deck(farads, ports=PORTS, driven=True):
    """The bench with the integrator replaced by an ideal fully differential
    amplifier of gain 10,000 and two capacitors of known size. Undriven
    outputs stand for a dead OTA; ports=None leaves the integrator out."""
    title, body = DECK.read_text().split("\n", 1)
    lines = [".param vdd = 3.3"]
    if ports:
        lines += [
            f".subckt integrator {ports}",
            f"Cp vgp outn {farads}",
            f"Cn vgn outp {farads}",
            "Rp outp 0 1G",
            "Rn outn 0 1G",
        ]
        if driven:
            lines += [
                "Bp outp 0 V = 1.65 + 5e3 * (v(vgp) - v(vgn))",
                "Bn outn 0 V = 1.65 - 5e3 * (v(vgp) - v(vgn))",
            ]
        lines.append(".ends integrator")
    return f"{title}\n" + "\n".join(lines) + f"\n{body}"


def simulate(tmp_path, *args, **kwargs):
    deck = tmp_path / "toy.sp"
    deck.write_text(toy_deck(*args, **kwargs))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(c_int_pf) = (\S+)$", text)}
    return text, printed


def test_known_capacitance(tmp_path):
    _, printed = simulate(tmp_path, "200p")
    assert printed["c_int_pf"] == pytest.approx(200, rel=0.01)


def test_half_the_capacitance(tmp_path):
    _, printed = simulate(tmp_path, "100p")
    assert printed["c_int_pf"] == pytest.approx(100, rel=0.01)


def test_swapped_outputs_read_negative(tmp_path):
    _, printed = simulate(tmp_path, "200p", ports="vdda vss ib pd rst phi vgp vgn outn outp")
    assert printed["c_int_pf"] == pytest.approx(-200, rel=0.01)


def test_dead_amplifier_reads_far_below(tmp_path):
    _, printed = simulate(tmp_path, "200p", driven=False)
    assert printed["c_int_pf"] < 1


def test_missing_integrator_prints_nothing(tmp_path):
    text, printed = simulate(tmp_path, "200p", ports=None)
    assert re.search(r"(?im)error", text)
    assert "c_int_pf" not in printed
