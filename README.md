# heiss-phase

heiss-phase is a phase-domain readout macro for a hot-wire thermal-conductivity
CO2 sensor on IHP SG13G2. Two tungsten wires are heated together by 2.5 mA
pulses at 9.26 kHz, read differentially with chopped 0.5 mA sense currents,
and the phase of their temperature ripple is digitised by a first-order
phase-domain delta-sigma loop that selects between references at 43 and 47
degrees once per drive period. The analog part is hand-written SPICE on the
kit's sg13_hv devices (3.0 to 3.6 V, -20 to 85 C); the conversion controller
is synthesisable SystemVerilog on the 1.2 V core. The circuit follows the
readout published in "A Phase-Domain Readout Circuit for a CMOS-Compatible
Thermal-Conductivity-Based Carbon Dioxide Sensor" (Cai et al., ISSCC 2018,
paper 19.8).

## 1 Block diagram

```
 vdda ──┬──────────────┬                        13.3344 MHz
     R11 wire       R12 wire   (bench)               │
        hw1            hw2                   ┌────────────────┐
 D1 2.5 mA ┤          ├ D2 2.5 mA            │ heiss_ctrl     │ 1.2 V core
 A, B, C 0.5 mA sense sinks, steered by sense└─┬────────────▲─┘
     Rp1 rsil       Rp2 rsil                   │            │
        s1             s2      pd drive sense chop blank    │ dout
        └──► gm ──► chopper ──► integrator ──► comparator ──┘
             (isolbox pair,  (chop = sense    (folded cascode,   (StrongARM,
              CT CMFB)        XNOR ref,        SC CMFB, C_int     SR latch,
                              blank state)     150 pF a side)     level-down)
 bias: iref 10 uA from the bench, opened in power-down, mirrored to every block
 level_up: pd, drive, sense, chop, blank, strobe and int_rst to vdda
```

## 2 Results

RESULTS_TABLE

## 3 Sign-off

The project is judged by `signoff`, the sign-off command installed on the
machine (`signoff help`); it is a tool the project needs and is not part of
it. `signoff run signoff/heiss_phase.toml` simulates every bench at the
locked corners and prints one verdict on its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the list in
signoff/pending, which names each unmet row and each part not built yet with
its reason.

## 4 Use

On a fresh machine of this kind (ngspice 45 with its Icarus shim, Icarus
Verilog, the IHP kit under PDK_ROOT, signoff), from the repository root:

```
make loop    # the loop at tt: prints tracked_phase_deg and phase_error_deg
make test    # model tests, the pending list, and signoff run on every configuration
```

`.ci/run` installs the Python packages and runs `make test`.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level heiss_phase.spice |
| benches/ | ngspice decks, the bench wire model, the trim codes |
| rtl/, tb/ | the controller, its self-checking bench and its co-simulation wrapper |
| model/ | the Python loop model (wire response and reference delays so far) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, run record, design failure notes |
| tests/ | tests of the model code |
