# ============================================================================
# bench.py    model bench: block decks at the corner, then the model
# ============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

from model import budget, loop

ROOT = pathlib.Path(__file__).resolve().parents[1]

# deck, and the figures that the model takes from its log
DECKS = {
    "gm_dc":       ("benches/gm_dc.spice",       ("gm_ms", "gm_on_ms", "gm_rout_mohm")),
    "gm_bias":     ("benches/gm_bias.spice",     ("gm_bias_gain",)),
    "noise":       ("benches/noise.spice",       ("noise_off_nv", "noise_on_nv")),
    "comparator":  ("benches/comparator.spice",  ("comp_errors", "comp_offset_signed_mv")),
    "model_parts": ("benches/model_parts.spice", ("rp_ohm", "cint_pf")),
    "sinks":       ("benches/sinks.spice",       ("sink_d1_ma", "sink_d2_ma", "sink_a_ma", "sink_b_ma", "sink_c_ma",
                                                  "bias_step_ppm", "drive_step_us", "drive_recovery_ns")),
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(
    r"(^|\s)(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|can't find"
    r"|is not available|^\s*meas\b.*\bfailed",
    re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Design values from the macro's netlists
# ----------------------------------------------------------------------------

def _one_size(text, pattern, what):
    sizes = {(match.group("w"), match.group("l")) for match in re.finditer(pattern, text, re.IGNORECASE | re.MULTILINE)}
    count = len(re.findall(pattern, text, re.IGNORECASE | re.MULTILINE))
    if count != 2 or len(sizes) != 1:
        raise BenchError(f"expected two equal {what}, found {count} with sizes {sorted(sizes)}")
    return sizes.pop()


def integrator_cap(text):
    """Width and length of C_int, in um, from the integrator netlist."""
    pattern = r"^X\w+\s+(?:vgp\s+outn|vgn\s+outp)\s+cap_cmim\s+w=(?P<w>[0-9.]+)u\s+l=(?P<l>[0-9.]+)u\b"
    return _one_size(text, pattern, "integrating capacitors")


def baseline_resistor(text):
    """Width and length of Rp1 and Rp2, in um, from the macro netlist."""
    pattern = r"^XRp(?P<side>[12])\s+hw(?P=side)\s+s(?P=side)\s+\w+\s+rsil\s+w=(?P<w>[0-9.]+)u\s+l=(?P<l>[0-9.]+)u\b"
    return _one_size(text, pattern, "baseline resistors")


def trim_codes(text):
    codes = {}
    for match in re.finditer(r"^\.param\s+code_(\w+)\s*=\s*(\d+)\s*$", text, re.IGNORECASE | re.MULTILINE):
        codes[match.group(1).lower()] = int(match.group(2))
    missing = sorted({"d1", "d2", "a", "b", "c"} - set(codes))
    if missing:
        raise BenchError(f"trim codes missing: {', '.join(missing)}")
    for name, code in codes.items():
        if not 0 <= code <= 63:
            raise BenchError(f"trim code {name} = {code} is not a 6-bit code")
    return codes


def design_values(root=ROOT):
    cap = integrator_cap((root / "cells" / "integrator.spice").read_text())
    resistor = baseline_resistor((root / "cells" / "heiss_phase.spice").read_text())
    codes = trim_codes((root / "benches" / "trim.spice").read_text())
    params = {"rp_w": resistor[0], "rp_l": resistor[1], "cint_w": cap[0], "cint_l": cap[1]}
    return {name: f"{value}u" for name, value in params.items()}, codes


def deck_params(name, sizes, codes):
    """Parameters that a deck takes from the macro's own files."""
    if name == "model_parts":
        return sizes
    if name == "sinks":
        return {f"code_{sink}": code for sink, code in codes.items()}
    return None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose(deck, header, netlist, params=None):
    """The deck with the corner's header and the cells after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise BenchError("a deck must begin with its title line")
    added = [f".include {header}", f".include {netlist}"]
    if params:
        added.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    return "\n".join([lines[0], *added, *lines[1:]]) + "\n"


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def simulate(name, text, folder):
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    content = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice ended with code {done.returncode} ({log})")
    found = failures(content)
    if found:
        raise BenchError(f"{name}: {found[0]} ({log})")
    return content


def read_figures(log, names, source):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name not in values:
            raise BenchError(f"{source}: no figure {name} in the log")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{source}: figure {name} reads {values[name]!r}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{source}: figure {name} reads {values[name]}")
    return figures


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_readout(blocks, ambient, codes):
    if blocks["comp_errors"] != 0:
        raise BenchError(f"comparator: {blocks['comp_errors']:g} wrong decisions, so its offset is no figure")
    for name in ("gm_ms", "gm_on_ms", "gm_rout_mohm", "noise_off_nv", "noise_on_nv", "rp_ohm", "cint_pf",
                 "gm_bias_gain", "drive_recovery_ns", *(f"sink_{sink}_ma" for sink in loop.SINKS)):
        if not blocks[name] > 0:
            raise BenchError(f"{name} = {blocks[name]:g} must be positive")
    if blocks["drive_step_us"] < 0:
        raise BenchError(f"drive_step_us = {blocks['drive_step_us']:g} must not be negative")
    return loop.Readout(
        ambient=ambient,
        gm_off=blocks["gm_ms"] * 1e-3,
        gm_on=blocks["gm_on_ms"] * 1e-3,
        noise_off=blocks["noise_off_nv"] * 1e-9,
        noise_on=blocks["noise_on_nv"] * 1e-9,
        gm_rout=blocks["gm_rout_mohm"] * 1e6,
        comparator_offset=blocks["comp_offset_signed_mv"] * 1e-3,
        c_int=blocks["cint_pf"] * 1e-12,
        rp=blocks["rp_ohm"],
        codes=codes,
        sinks={sink: blocks[f"sink_{sink}_ma"] * 1e-3 for sink in loop.SINKS},
        bias_step=blocks["bias_step_ppm"] * 1e-6,
        gm_bias_gain=blocks["gm_bias_gain"],
        drive_step=blocks["drive_step_us"] * 1e-6,
        drive_recovery=blocks["drive_recovery_ns"] * 1e-9,
    )


def signoff_environment(environ):
    """Header, netlist, run folder and temperature that signoff hands a command bench."""
    try:
        return tuple(environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None


def corner_blocks(header, netlist, folder, temperature):
    """Block figures at the corner, and the readout that the model takes from them."""
    sizes, codes = design_values()
    blocks = {}
    for name, (path, names) in DECKS.items():
        deck = compose((ROOT / path).read_text(), header, netlist, deck_params(name, sizes, codes))
        blocks.update(read_figures(simulate(name, deck, folder), names, name))
    return blocks, corner_readout(blocks, float(temperature), codes)


def main(environ=os.environ):
    blocks, unit = corner_blocks(*signoff_environment(environ))

    printed = {
        "gm_ms": blocks["gm_ms"],
        "gm_on_ms": blocks["gm_on_ms"],
        "gm_noise_nv": math.sqrt((blocks["noise_off_nv"] ** 2 + blocks["noise_on_nv"] ** 2) / 2),
        "comp_offset_mv": blocks["comp_offset_signed_mv"],
        "rp_ohm": blocks["rp_ohm"],
        "cint_pf": blocks["cint_pf"],
        **{f"sink_{sink}_ma": blocks[f"sink_{sink}_ma"] for sink in loop.SINKS},
        "bias_step_ppm": blocks["bias_step_ppm"],
        "gm_bias_gain": blocks["gm_bias_gain"],
        "drive_step_us": blocks["drive_step_us"],
        "drive_recovery_ns": blocks["drive_recovery_ns"],
    }
    printed.update(budget.figures(unit))
    for name, value in printed.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
