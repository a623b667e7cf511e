#!/usr/bin/env python3
# ============================================================================
# trim.py    sink trim search, writes trim.spice
# ============================================================================

"""Searches the five sink codes at the typical corner and writes them to
benches/trim.spice, which every corner and sample then holds.

D1 and A are set to their nominal currents, 2.5 mA and 0.5 mA, since the
reference delays and the wire heating were worked out for them. D2 is set
to the code whose current lies nearest D1's, so that pairing has the least
drive mismatch left to cancel. B and C cancel the baseline: demodulated by
the sense clock, the gm input is (Rp1 Ib + Rp2 Ic - (R11 + R12) Ia) / 2,
taken with each wire at its mean self-heating. B is set so that s1 does not
step with the sense clock, and C then nulls the demodulated difference,
which leaves s2's step within one code of zero as well.

Usage, as the command of the bench trim: python3 benches/trim.py
"""

import math
import os
import pathlib
import re
import subprocess
import sys
from statistics import fmean

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.wire import F_CLOCK, I_DRIVE, I_SENSE, TICKS  # noqa: E402

MACRO = ROOT / "cells" / "heiss_phase.spice"
TRIM_FILE = ROOT / "benches" / "trim.spice"
COMMAND = "signoff sim signoff/heiss_phase.toml trim --corner tt"

SINKS = ("d1", "d2", "a", "b", "c")
BITS = 6
CODES = range(2**BITS)
NOMINAL_CODE = 32

SLOT_TICKS = 48
EDGE = 5e-9
PERIODS = 4
AVERAGED_PERIODS = 2

# drive and sense states of the operating points
STATES = ("on1", "on0", "off1", "off0")

# ammeters in series with each sink output, named by sink and sense side
AMMETERS = ("md1", "md2", "ma1", "ma0", "mb1", "mb0", "mc1", "mc0")

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                   r"\bmeas\w*\b.*\bfailed\b|doAnalyses: |singular matrix", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$", re.M)


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Codes and waveforms
# ----------------------------------------------------------------------------

def bits(code):
    """The six trim bits of a code, least significant first."""
    if not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code!r} lies outside 0 to {CODES[-1]}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def sense_levels(periods):
    """Sense level of every slot. Even slots of each half period are at the
    period's polarity, the second half repeats the first, and the polarity
    flips every period, as it does on average while the loop tracks."""
    slots = TICKS // SLOT_TICKS // 2
    levels = []
    for period in range(periods):
        polarity = 1 - period % 2
        half = [polarity if slot % 2 == 0 else 1 - polarity for slot in range(slots)]
        levels += half + half
    return levels


def drive_levels(periods):
    """Drive level of every half period."""
    return [1 - half % 2 for half in range(2 * periods)]


def pwl(levels, step, high, edge=EDGE):
    """PWL points of a level sequence, one level every step seconds."""
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = index * step
            points += [(time, levels[index - 1] * high), (time + edge, levels[index] * high)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def baseline_resistors(text):
    """The macro's Rp1 and Rp2 lines, taken as they are drawn there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(XRp[12])\s+(\S+)\s+(\S+)\s+(\S+)\s+(rsil\s.*)", line, re.I)
        if match:
            name = match[1].upper()
            if name in found:
                raise TrimError(f"{name} is drawn twice in the macro")
            if {match[2], match[3], match[4]} - {"hw1", "hw2", "s1", "s2", "vss"}:
                raise TrimError(f"{name} joins nodes other than hw1, hw2, s1, s2 and vss: {line.strip()}")
            found[name] = re.sub(r"\s+\$.*", "", line.strip())
    if sorted(found) != ["XRP1", "XRP2"]:
        raise TrimError(f"the macro holds {sorted(found) or 'neither'} of XRp1 and XRp2")
    return [found["XRP1"], found["XRP2"]]


def circuit(header, netlist, resistors, vdd):
    """The circuit of every run. Only the control block differs between runs,
    so a seeded run draws the same sample each time."""
    slot = SLOT_TICKS / F_CLOCK
    half = TICKS / 2 / F_CLOCK
    sense = pwl(sense_levels(PERIODS), slot, vdd)
    sense_bar = pwl([1 - level for level in sense_levels(PERIODS)], slot, vdd)
    drive = pwl(drive_levels(PERIODS), half, vdd)
    drive_bar = pwl([1 - level for level in drive_levels(PERIODS)], half, vdd)
    trims = [f"Vt_{sink}_{bit}  t_{sink}_{bit}  0  {vdd * value:g}"
             for sink in SINKS for bit, value in enumerate(bits(NOMINAL_CODE))]
    pins = {sink: " ".join(f"t_{sink}_{bit}" for bit in range(BITS)) for sink in SINKS}
    return f"""trim search
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'benches' / 'wire.spice'}"
.param thermal_phase = 45

.subckt baseline_resistors hw1 hw2 s1 s2 vss
{resistors[0]}
{resistors[1]}
.ends baseline_resistors

* ---- supplies ----
Vdda      vdda_src   0  {{vdd}}
Rdda      vdda_src   vdda  0.2
Vwire     vwire_src  0  {{vdd}}
Rwire     vwire_src  vwire 0.2

* ---- wires and bond ----
Xw1       vwire  wire1  hot_wire
Xw2       vwire  wire2  hot_wire
Rb1       wire1  hw1    0.5
Rb2       wire2  hw2    0.5

* The operating points hold each wire at the mean rise of the transient
* through 1 mohm on its rise node; during the transient this is 1e15 ohm.
Rhold1    xw1.rise  hold1  1e15
Rhold2    xw2.rise  hold2  1e15
Vhold1    hold1  0  0
Vhold2    hold2  0  0

* ---- reference current and bias ----
Vref_sup  ref_sup  0  {{vdd}}
Iref_in   ref_gate 0  10u
XMref_in  ref_gate ref_gate ref_sup ref_sup sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
XMref_out iref     ref_gate vdda    vdda    sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
Vpd       pd_src   0  0
Rpd       pd_src   pd   1k
Vpdb      pdb_src  0  {{vdd}}
Rpdb      pdb_src  pdb  1k
Xbias     vdda 0 iref pd pdb ib_d1 ib_d2 ib_a ib_b ib_c ib_gm ib_ota  bias
Rib_gm    ib_gm   0  100k
Rib_ota   ib_ota  0  100k

* ---- steering ----
* Each control is its waveform plus a static offset, which the operating
* points use to choose the drive and sense states.
Vdrive    drive_w   0        PWL({drive})
Vdrive_s  drive_src drive_w  0
Rdrive    drive_src on       1k
Vdriveb   driveb_w  0        PWL({drive_bar})
Vdriveb_s driveb_src driveb_w 0
Rdriveb   driveb_src onb     1k
Vsense    sense_w   0        PWL({sense})
Vsense_s  sense_src sense_w  0
Rsense    sense_src sel      1k
Vsenseb   senseb_w  0        PWL({sense_bar})
Vsenseb_s senseb_src senseb_w 0
Rsenseb   senseb_src selb    1k
Voff      off_src   0  0
Roff      off_src   off      1k

* ---- trim pins ----
{chr(10).join(trims)}

* ---- sinks, an ammeter on every output ----
Xd1  vdda 0 ib_d1 off on  onb  d1o     {pins['d1']}  drive_sink
Xd2  vdda 0 ib_d2 off on  onb  d2o     {pins['d2']}  drive_sink
Xa   vdda 0 ib_a  off sel selb a1o a0o {pins['a']}  sense_sink
Xb   vdda 0 ib_b  off sel selb b1o b0o {pins['b']}  sense_sink
Xc   vdda 0 ib_c  off sel selb c1o c0o {pins['c']}  sense_sink
Vmd1 hw1  d1o  0
Vmd2 hw2  d2o  0
Vma1 hw1  a1o  0
Vma0 hw2  a0o  0
Vmb1 hw1  b1o  0
Vmb0 s1   b0o  0
Vmc1 s2   c1o  0
Vmc0 hw2  c0o  0
Xrp  hw1 hw2 s1 s2 0  baseline_resistors
"""


def set_codes(codes, vdd):
    lines = []
    for sink, code in codes.items():
        lines += [f"alter vt_{sink}_{bit} dc = {vdd * value:g}" for bit, value in enumerate(bits(code))]
    return lines


def set_state(state, vdd):
    """Offsets that take the drive and sense waveforms, high at time 0 and
    their complements low, to a static state."""
    drive, sense = state[:-1] == "on", state[-1] == "1"
    return [f"alter vdrive_s dc = {0 if drive else -vdd:g}", f"alter vdriveb_s dc = {0 if drive else vdd:g}",
            f"alter vsense_s dc = {0 if sense else -vdd:g}", f"alter vsenseb_s dc = {0 if sense else vdd:g}"]


def operating_point(tag, state, vdd):
    """One operating point, printed as TAG_STATE_QUANTITY = value."""
    names = {"vs1": "v(s1)", "vs2": "v(s2)"} | {meter: f"i(v{meter})" for meter in AMMETERS}
    lines = set_state(state, vdd) + ["op"]
    lines += [f"let {tag}_{state}_{name} = {vector}" for name, vector in names.items()]
    lines.append("print " + " ".join(f"{tag}_{state}_{name}" for name in names))
    return lines


def heating(codes, vdd):
    """Transient with free wires, then the wires held at their mean rise."""
    period = TICKS / F_CLOCK
    stop, start = PERIODS * period, (PERIODS - AVERAGED_PERIODS) * period
    offsets = [f"alter {source} dc = 0" for source in ("vdrive_s", "vdriveb_s", "vsense_s", "vsenseb_s")]
    return set_codes(codes, vdd) + offsets + [
        "alter rhold1 resistance = 1e15",
        "alter rhold2 resistance = 1e15",
        f"tran 20n {stop:.6e}",
        f"meas tran rise1 avg v(xw1.rise) from={start:.6e} to={stop:.6e}",
        f"meas tran rise2 avg v(xw2.rise) from={start:.6e} to={stop:.6e}",
        "let wire1_rise = rise1",
        "let wire2_rise = rise2",
        "print wire1_rise wire2_rise",
        "alter vhold1 dc = $&rise1",
        "alter vhold2 dc = $&rise2",
        "alter rhold1 resistance = 1e-3",
        "alter rhold2 resistance = 1e-3",
    ]


def control(lines):
    return "\n".join([".control", "set numdgt=10", *lines, "quit", ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def check_log(text, where):
    for line in text.splitlines():
        if ERROR.search(line):
            raise TrimError(f"{where}: ngspice printed {line.strip()[:160]!r}")


def read_values(text, names, where):
    """The value of each name, which must be printed exactly once."""
    check_log(text, where)
    printed = {}
    for name, value in VALUE.findall(text):
        printed.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        found = printed.get(name.lower(), [])
        if len(found) != 1:
            raise TrimError(f"{where}: {name} printed {len(found)} times")
        try:
            number = float(found[0])
        except ValueError:
            raise TrimError(f"{where}: {name} reads {found[0]!r}") from None
        if not math.isfinite(number):
            raise TrimError(f"{where}: {name} reads {found[0]!r}")
        values[name] = number
    return values


def run(folder, name, deck, names):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise TrimError(f"ngspice did not start: {error}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise TrimError(f"{name}: ngspice exit code {done.returncode}; see {folder / name}.log")
    return read_values(text, names, f"{folder / name}.log")


def state_names(tag, quantities=("vs1", "vs2", *AMMETERS)):
    return [f"{tag}_{state}_{name}" for state in STATES for name in quantities]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def nearest(values, target, what):
    """The code whose value lies nearest the target, the lower on a tie.
    The sweep must rise with the code and reach the target."""
    values = list(values)
    if len(values) != len(CODES):
        raise TrimError(f"{what}: {len(values)} codes swept, not {len(CODES)}")
    if not values[-1] > values[0]:
        raise TrimError(f"{what}: does not rise with the code ({values[0]:.6g} at 0, {values[-1]:.6g} at 63)")
    if not values[0] <= target <= values[-1]:
        raise TrimError(f"{what}: {target:.6g} lies outside the trim range {values[0]:.6g} to {values[-1]:.6g}")
    return min(CODES, key=lambda code: (abs(values[code] - target), code))


def drive_currents(values, tag):
    """Each drive sink's current, averaged over the two sense states."""
    return tuple(fmean(values[f"{tag}_on{sense}_{meter}"] for sense in "10") for meter in ("md1", "md2"))


def sense_current(values, tag):
    """A's current, on hw1 at sense 1 and on hw2 at sense 0."""
    return fmean([values[f"{tag}_on1_ma1"], values[f"{tag}_on0_ma0"]])


def sense_steps(values, tag):
    """Steps of s1 and s2 from sense 0 to sense 1, averaged over drive on
    and off."""
    return tuple(fmean(values[f"{tag}_{drive}1_{node}"] - values[f"{tag}_{drive}0_{node}"] for drive in ("on", "off"))
                 for node in ("vs1", "vs2"))


def demodulated(step1, step2):
    """The gm input v(s1) - v(s2), demodulated by the sense clock."""
    return (step1 - step2) / 2


def choose_drive(drive1, drive2):
    d1 = nearest(drive1, I_DRIVE, "D1 current")
    return d1, nearest(drive2, drive1[d1], "D2 current")


def choose_baseline(step1, step2):
    """B nulls s1's step, which rises with Ib through Rp1. s2's step falls as
    Ic rises through Rp2, and C sets it equal to s1's."""
    b = nearest(step1, 0.0, "s1 sense step against B")
    return b, nearest([-step for step in step2], -step1[b], "s2 sense step against C, negated")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def trim_deck(codes, residual_mv, corner):
    lines = [
        "* trim.spice, generated by benches/trim.py through",
        f"* {COMMAND}; do not edit",
        "",
        f"* Searched at {corner} on the schematic: {residual_mv:+.4f} mV of demodulated",
        "* baseline is left at the gm input. The codes are held at every corner",
        "* and sample.",
    ]
    lines += [f".param code_{sink:<2} = {codes[sink]}" for sink in SINKS]
    lines.append("")
    for sink in SINKS:
        for bit in range(BITS):
            low, high = 2**bit, 2 ** (bit + 1)
            lines.append(f"Vtrim_{sink}_{bit}  trim_{sink}_{bit}  0  "
                         f"{{vdd * (floor(code_{sink} / {low}) - 2 * floor(code_{sink} / {high}))}}")
    return "\n".join(lines) + "\n"


def write(path, text):
    spare = path.with_name(path.name + ".new")
    spare.write_text(text)
    os.replace(spare, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def search(folder, header, netlist, vdd):
    deck = circuit(header, netlist, baseline_resistors(MACRO.read_text()), vdd)
    nominal = dict.fromkeys(SINKS, NOMINAL_CODE)

    # Every code is swept over all 64 values, so the search takes a fixed
    # number of operating points whatever the circuit does.

    # drive and A currents, wires heated by the static currents alone
    lines, names = [], []
    for code in CODES:
        lines += set_codes(dict.fromkeys(("d1", "d2", "a"), code), vdd)
        for state in ("on1", "on0"):
            lines += operating_point(f"i{code:02d}", state, vdd)
        names += [f"i{code:02d}_{state}_{meter}" for state in ("on1", "on0") for meter in AMMETERS]
    values = run(folder, "currents", deck + control(lines), names)
    drive1, drive2 = zip(*(drive_currents(values, f"i{code:02d}") for code in CODES))
    codes = dict(nominal)
    codes["d1"], codes["d2"] = choose_drive(drive1, drive2)
    codes["a"] = nearest([sense_current(values, f"i{code:02d}") for code in CODES], I_SENSE, "A current")

    # baseline, B and C swept together since each acts on its own side
    lines = heating(codes, vdd)
    for code in CODES:
        lines += set_codes({"b": code, "c": code}, vdd)
        for state in STATES:
            lines += operating_point(f"b{code:02d}", state, vdd)
    names = ["wire1_rise", "wire2_rise"] + [name for code in CODES for name in state_names(f"b{code:02d}")]
    values = run(folder, "baseline", deck + control(lines), names)
    step1, step2 = zip(*(sense_steps(values, f"b{code:02d}") for code in CODES))
    codes["b"], codes["c"] = choose_baseline(step1, step2)

    # check of the chosen set, with its own heating
    lines = heating(codes, vdd) + operating_point("x", "on1", vdd)
    for state in STATES[1:]:
        lines += operating_point("x", state, vdd)
    values = run(folder, "check", deck + control(lines), ["wire1_rise", "wire2_rise"] + state_names("x"))
    final1, final2 = drive_currents(values, "x")
    if abs(final1 - drive1[codes["d1"]]) > 1e-4 * final1:
        raise TrimError(f"D1 draws {final1:.6g} A in the check and {drive1[codes['d1']]:.6g} A in the sweep")
    check1, check2 = sense_steps(values, "x")
    return codes, {
        "residual_baseline_mv": demodulated(check1, check2) * 1e3,
        "sense_step_s1_mv": check1 * 1e3,
        "sense_step_s2_mv": check2 * 1e3,
        "drive_mismatch_pct": (final2 - final1) / final1 * 100,
        "drive_d1_ma": final1 * 1e3,
        "sense_a_ma": sense_current(values, "x") * 1e3,
        "wire1_rise_c": values["wire1_rise"],
        "wire2_rise_c": values["wire2_rise"],
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, seed = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", "")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"trim: run through signoff, which sets SIGNOFF_DIR and the corner ({error})")
    try:
        codes, figures = search(folder, header, netlist, vdd)
    except TrimError as error:
        sys.exit(f"trim: {error}")

    # Only the typical corner's codes are committed; other runs keep theirs.
    target = TRIM_FILE if corner == "tt" and not seed else folder / "trim.spice"
    write(target, trim_deck(codes, figures["residual_baseline_mv"], corner))
    print(f"codes written to {target.relative_to(ROOT) if target == TRIM_FILE else target}")
    for sink in SINKS:
        print(f"trim_{sink} = {codes[sink]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
