# ============================================================================
# test_chopper_ron.py    on-resistance measure of the chopper bench
# ============================================================================

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chopper_ron.spice"


def toy_deck(ohms):
    """The bench with the chopper replaced by four ideal switches of known
    resistance, XSW1 and XSW2 closed by chop, XSW3 and XSW4 by chopb. None
    stands for a switch that never closes."""
    switches = []
    for index, (resistance, control, ends) in enumerate(zip(
            ohms, ["chop", "chop", "chopb", "chopb"],
            [("inp", "outp"), ("inn", "outn"), ("inp", "outn"), ("inn", "outp")]), start=1):
        closed = f"v({control}) / 3.3" if resistance else "0"
        resistance = resistance or 1
        switches.append(f"Bsw{index} {ends[0]} {ends[1]} I = {closed} * (v({ends[0]}) - v({ends[1]})) / {resistance}")
    title, body = DECK.read_text().split("\n", 1)
    toy = "\n".join([
        ".param vdd = 3.3",
        ".subckt chopper vdda vss chop chopb blank blankb inp inn outp outn",
        *switches,
        ".ends chopper",
    ])
    return f"{title}\n{toy}\n{body}"


def simulate(tmp_path, ohms):
    deck = tmp_path / "toy.sp"
    deck.write_text(toy_deck(ohms))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(ron_\w+) = (\S+)$", text)}
    return text, printed


def test_worst_switch_of_each_path(tmp_path):
    _, printed = simulate(tmp_path, [2e3, 3e3, 5e3, 4e3])
    assert printed["ron_direct_kohm"] == pytest.approx(3.0, rel=1e-3)
    assert printed["ron_crossed_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert printed["ron_kohm"] == pytest.approx(5.0, rel=1e-3)


def test_worst_in_either_order(tmp_path):
    _, printed = simulate(tmp_path, [7e3, 3e3, 4e3, 5e3])
    assert printed["ron_direct_kohm"] == pytest.approx(7.0, rel=1e-3)
    assert printed["ron_crossed_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert printed["ron_kohm"] == pytest.approx(7.0, rel=1e-3)


def test_each_crossed_switch_is_read_on_its_own_output(tmp_path):
    _, printed = simulate(tmp_path, [1e3, 1e3, 9e3, 1e3])
    assert printed["ron_crossed_kohm"] == pytest.approx(9.0, rel=1e-3)
    _, printed = simulate(tmp_path, [1e3, 1e3, 1e3, 9e3])
    assert printed["ron_crossed_kohm"] == pytest.approx(9.0, rel=1e-3)


def test_an_open_switch_prints_no_resistance(tmp_path):
    text, printed = simulate(tmp_path, [2e3, None, 5e3, 4e3])
    assert re.search(r"(?im)^error", text)
    assert "ron_kohm" not in printed
