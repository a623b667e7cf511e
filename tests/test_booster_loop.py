# ============================================================================
# test_booster_loop.py    booster loop measure of the stability bench
# ============================================================================

import cmath
import math
import pathlib
import re
import subprocess

import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stability.spice"

# toy booster: output conductance and capacitance at bp, a buffer with one
# pole onto xp, and a transconductance from xp back into bp
G_OUT = 1e-9
C_OUT = 0.25e-12
R_X = 1e3
C_X = 1 / (2 * math.pi * 1e6 * R_X)
G_BLANK = 1 / R_X


def loop_gain(frequency, gm, blanked):
    s = 2j * math.pi * frequency
    load = 1 / R_X + (G_BLANK if blanked else 0)
    return gm / R_X / (load + s * C_X) / (G_OUT + s * C_OUT)


def margin(gm, blanked):
    crossing = brentq(lambda f: abs(loop_gain(f, gm, blanked)) - 1, 1e3, 1e9)
    return crossing, 180 + math.degrees(cmath.phase(loop_gain(crossing, gm, blanked)))


def measure_lines():
    """The bench's own booster lines, from its first AC run to the last print."""
    text = DECK.read_text()
    return text[text.index("* ---- booster loop gains"):text.index("alterparam boosters = 0")]


def toy_deck(gm_p, gm_n):
    return f"""booster loop measure on a toy
.subckt toy blank
Gop   bp   0  bp   0  {G_OUT}
Cop   bp   0  {C_OUT}
Ebp   bpi  0  bp   0  1
Rxp   bpi  xp {R_X}
Cxp   xp   0  {C_X}
Bxp   xp   0  I = v(xp) * {G_BLANK} * v(blank) / 3.3
Gmp   bp   0  xp   0  {gm_p}
Gon   bn   0  bn   0  {G_OUT}
Con   bn   0  {C_OUT}
Ebn   bni  0  bn   0  1
Rxn   bni  xn {R_X}
Cxn   xn   0  {C_X}
Bxn   xn   0  I = v(xn) * {G_BLANK} * v(blank) / 3.3
Gmn   bn   0  xn   0  {gm_n}
.ends toy

Vbblank   blank   0  0
Vbblankb  blankb  0  3.3
XbB  blank  toy
XbC  blank  toy
Vbt   b_t  0  dc  0  ac  1
VbmB  b_t  b_tb  0
VbmC  b_t  b_tc  0
CbBp  b_tb  xbb.bp  1
CbCp  b_tc  xbc.bp  1
CbHp  xbc.xp  0  1
CbBn  b_tb  xbb.bn  1e-18
CbCn  b_tc  xbc.bn  1e-18
CbHn  xbc.xn  0  1e-18

.control
set numdgt=10
set supply_volts = 3.3
{measure_lines()}
.endc
.end
"""


def simulate(tmp_path, gm_p, gm_n):
    deck = tmp_path / "toy.sp"
    deck.write_text(toy_deck(gm_p, gm_n))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    printed = {}
    for name, value in re.findall(r"(?m)^(booster_\w+) = (\S+)$", text):
        printed.setdefault(name, []).append(float(value))
    return text, printed


def test_margins_match_the_toy_loop(tmp_path):
    text, printed = simulate(tmp_path, 1e-6, 2e-6)
    expected_int = [margin(1e-6, False), margin(2e-6, False)]
    expected_blank = [margin(2e-6, True), margin(1e-6, True)]   # n side first
    assert printed["booster_pm_int_deg"] == pytest.approx([pm for _, pm in expected_int], abs=0.3)
    assert printed["booster_pm_blank_deg"] == pytest.approx([pm for _, pm in expected_blank], abs=0.3)
    assert printed["booster_ugf_int_mhz"] == pytest.approx([f / 1e6 for f, _ in expected_int], rel=0.01)
    assert printed["booster_ugf_blank_mhz"] == pytest.approx([f / 1e6 for f, _ in expected_blank], rel=0.01)
    assert printed["booster_gain_1k_db"][0] == pytest.approx(20 * math.log10(abs(loop_gain(1e3, 1e-6, False))), abs=0.05)


def test_each_side_is_measured_on_its_own(tmp_path):
    _, printed = simulate(tmp_path, 1e-6, 4e-6)
    first, second = printed["booster_pm_int_deg"]
    assert first == pytest.approx(margin(1e-6, False)[1], abs=0.3)
    assert second == pytest.approx(margin(4e-6, False)[1], abs=0.3)
    assert second < first - 5


def test_a_side_without_crossover_prints_no_stale_margin(tmp_path):
    text, printed = simulate(tmp_path, 1e-6, 1e-12)
    assert re.search(r"(?im)^error|failed", text)
    assert printed["booster_pm_int_deg"] == pytest.approx([margin(1e-6, False)[1]], abs=0.3)
