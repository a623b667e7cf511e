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
             (folded,        (chop = sense    (folded cascode,   (StrongARM,
              CT CMFB)        XNOR ref,        SC CMFB, C_int     SR latch,
                              blank state)     250 pF a side)     level-down)
 bias: iref 10 uA from the bench, opened in power-down, mirrored to every block
 level_up: pd, drive, sense, chop, blank, strobe and int_rst to vdda
```

The reference current into iref must follow vdda: the testbenches draw it
from a pMOS mirror with both devices on vdda. A reference that steps with
the 1 mV sag of vdda while the drive is off, such as one made on another
supply, steps every bias with the drive and makes the tracked phase miss
its row at ss_cold and ff_hot (datasheet, section 3).

## 2 Results

The table lists every row of the specification and the project's own rows
with the figures of `signoff run signoff/heiss_phase.toml` at commit 0d3242b
and `signoff run signoff/gm.toml` at commit 512dfa8 (the configurations
that CI runs, SIGNOFF OPEN for heiss_phase with 22 of 30 rows met, SIGNOFF
PASS for gm; one ngspice thread a run), of the CI run of commit e22d83e for
the chopper and integrator rows, and of the offset pump deck of commit 1c30e66.
heiss_phase simulates the drawn chopper from its extraction and every other
block as a schematic.
Rows marked pending are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| phase_error | <= 0.25 deg | pending (0.000 deg outside CI) | pending (0.75 deg outside CI) | pending | loop; outside CI at commits 0d3242b (tt, extracted chopper) and dab58f2 (ss_cold, schematic chopper) (doc/run_record.rst, sections 3.6 and 3.3) |
| phase_track (44, 46 deg) | <= 0.25 deg | pending (0.125, 0.000 deg outside CI) | | | loop; outside CI at commit 0d3242b, extracted chopper |
| phase_error_mismatch (8 samples, 3.0 V) | <= 0.25 deg | pending | | | loop, schematic |
| wakeup | <= 500 us | 317.5 us | 317.5 us | 317.5 us | wakeup, extracted chopper |
| pd_current | <= 2 uA | | | 0.0185 uA | pd, extracted chopper |
| supply_current | <= 500 uA | 352.2 uA | | | supply, extracted chopper |
| gm_noise | <= 12 nV/rtHz | 9.09 | 8.14 | 10.41 | noise, extracted chopper, gm schematic, .noise estimate |
| gm_noise_range (project; 3.0, 3.6 V, -20, 85 C) | <= 12 nV/rtHz | 10.71 | 11.02 | 10.41 | noise, as gm_noise, worst at 85 C |
| drive_regulation (30 samples, code 0) | <= 1 % | | 0.00083 to 0.00091 % | | drive, schematic |
| ota_phase_margin | >= 60 deg | 91.4 deg | 91.3 deg | 91.5 deg | stability, extracted chopper |
| cmfb_phase_margin | >= 45 deg | 72.5 deg | 65.3 deg | 79.9 deg | stability, extracted chopper |
| cm_settling | <= 50 us | 36.8 us | 38.8 us | 35.7 us | stability, extracted chopper |
| bias_startup | <= 100 us | 9.91 us | 9.86 us | 9.85 us | startup, schematic (the supply ramp itself is 10 us) |
| resolution | <= 3 mdeg | 0.413 mdeg | 0.464 mdeg | 0.375 mdeg | model, on block figures with the extracted chopper, .noise estimate; counts the transconductor's noise only and leaves out the sinks' current noise, which is larger (pending as resolution_sink_noise) |
| resolution_stretch | <= 1.5 mdeg | missed | missed | missed | model (stretch, gates nothing); missed once the sinks' current noise is counted; without it the model gives the figures of the row above |
| model_curve | <= 0.25 deg | 0.244 deg | 0.250 deg | 0.256 deg | model, OSR 16384; missed at ff_hot |
| model_agreement | <= 0.15 deg | pending (0.125 deg outside CI) | | | agreement; outside CI at commit 0d3242b |
| logic_bench | 0 failures | 0 | | | logic, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | logic, Icarus |
| flow_violations, setup_slack, hold_slack | 0, >= 0 ns, >= 0 ns | 0, 56.122 ns (slow), 0.108 ns (fast) | | | flow, OpenROAD |
| gm_delta (project) | <= 100 ppm | 173 ppm | 118 ppm | 254 ppm | gm_dc, schematic; missed |
| gm_rout (project) | >= 100 Mohm | 1854 | 1487 | 1773 | gm_dc, schematic |
| sense_rout (project) | >= 10 Mohm | 47.3 | 47.6 | 43.4 | sink_rout, schematic |
| ota_offset_pump (project) | <= 8 mdeg/mV | 4.08 | 5.19 | 3.86 | offset_pump, extracted chopper, deck of commit 1c30e66 |
| cosim_latency (project) | 0 | 0 | | | latency, controller and bridges only |
| booster_phase_margin_int (project) | >= 45 deg | 81.6 deg | 82.5 deg | 80.7 deg | stability, extracted chopper |
| booster_phase_margin_blank (project) | >= 45 deg | 81.5 deg | 82.6 deg | 80.2 deg | stability, extracted chopper |
| integrator_swing_p, _n (project) | <= 0.9 V | pending (0.198, 0.187 V outside CI) | pending (0.50, 0.49 V outside CI) | pending (0.73 V over 12 decisions) | loop; outside CI at commits 0d3242b (tt) and dab58f2 |
| chopper_ron (chopper, drawn) | <= 10 kohm | 3.79 | 5.04 | 3.05 | chopper_ron, extracted (signoff/chopper.toml, DRC and LVS clean) |
| gm_rout (gm, drawn) | >= 100 Mohm | 1826 | 1481 | 1740 | gm_dc, extracted (signoff/gm.toml, DRC and LVS clean) |
| integrator_cint (integrator, drawn) | >= 165 pF | 250.8 | 275.6 | 226.0 | integrator_cint, extracted (signoff/integrator.toml, LVS clean, DRC open on MIM.gR) |

The wake-up and supply decks run the whole macro to their end at every
corner they are judged at. The loop deck costs about 10,800 time points and
37,700 Newton iterations a drive period at a 100 ns maximum step, 15.1
million instance-iterations on its 401 PSP instances and about 115 s of
CPU a period, about 65 minutes a run, so its rows stay pending in CI,
where it stops at 5 minutes. Outside CI, at commit 0d3242b
(doc/run_record.rst, section 3.6), the tt runs at 44, 45 and 46 degrees all
reached their end and read 44.125, 45.000 and 46.000 degrees, so
phase_track read 0.125 and 0.000 degrees against 0.25. ss_cold and ff_hot
have not been run since commit dab58f2 (45.75 degrees at ss_cold then).
doc/loop_tt.png shows the integrator outputs and the decisions of the
45-degree run at tt of commit 0d3242b.

The agreement bench runs the model's block decks and the 45-degree loop
deck at one corner. At commit 0d3242b it read n47 = 16 on transistors and 15
in the model at tt, an agreement of 0.125 degrees against 0.15. The loop
model (doc/model.rst) also replays the older runs within 0.13 to 0.23
degrees. It places the reference edges at ticks 541 and 558, where the loop
decks' controller takes 541 and 559.

The sink trim codes in benches/trim.spice were searched at tt on the
schematic by the trim bench (commit a52b850): D1, D2 and A at code 27, B and
C at 30, which leave 0.0053 mV of demodulated baseline at the gm input.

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
make test      # controller and measurement tests, the pending list, signoff run on every configuration
make logic     # the controller's self-checking bench in Icarus, about a minute
make loop      # the loop at tt, 45, 44 and 46 degrees, run to their end
make accuracy  # the loop decks' simulator settings against a tight run
make crossed   # each block's shortest bench at the crossed corners
make flow      # the controller through the OpenROAD flow, with its figures
make layout_png  # doc/controller_layout.png from the last make flow
make layout_chopper      # the merged chopper drawn in Magic, build/layout/chopper.gds
make layout_chopper_png  # doc/layout_chopper.png from that GDS
make layout_gm           # the transconductor drawn in Magic, build/layout/gm.gds
make layout_gm_png       # doc/layout_gm.png from that GDS
make layout_integrator      # the integrator and its OTA drawn in Magic, build/layout/integrator.gds
make layout_integrator_png  # doc/layout_integrator.png from that GDS
make datasheet_plots  # the datasheet's model curve and gm noise plots at tt
```

`make loop` runs the whole macro for 34 drive periods, about two hours of
CPU a run at tt on one thread (doc/run_record.rst), from a copy of the
configuration with a 10-hour limit, since the configuration itself stops the
loop after 5 minutes in CI. `python3 doc/plot_loop.py RUN_FOLDER` then draws
doc/loop_tt.png from the run's trace (it needs matplotlib). `make accuracy`
runs the first three decisions twice, with the loop decks' settings and with
trtol 1 and a 10 ns maximum step, and prints the difference.

`make crossed` runs each block's shortest bench that a row judges at four
corners that the locked set leaves out: ss at -20 C and 3.6 V, ff at 85 C
and 3.0 V, and the two locked extremes with the passives (rsil, cmim, HBT)
at the opposite extreme to the transistors. The corners are in
benches/crossed_corners.toml, added to copies of both configurations in
build/crossed, and the rows of each bench are judged at them. It took 13
minutes on two cores at commit 0d3242b and prints each bench's table; the
result is in doc/run_record.rst.

The datasheet is doc/datasheet.rst. `make datasheet_plots` runs the model
bench and a .noise sweep of the gm (benches/noise_spectrum.spice, through a
copy of the configuration in build/) at tt on one ngspice thread each, in
about a minute and a half, and then doc/plot_datasheet.py draws
doc/datasheet_curve.png and doc/datasheet_noise.png from those runs. The
script needs matplotlib, which CI does not install. It can be installed
from PyPI into a virtual environment under build/:

```
python3 -m venv --system-site-packages build/venv
build/venv/bin/pip install matplotlib
make datasheet_plots PLOT_PYTHON=build/venv/bin/python
```

`make flow` takes rtl/heiss_ctrl.sv through the stock OpenROAD flow in
$FLOW_HOME on ihp-sg13g2's 1.2 V cells, with the settings in flow/config.mk
and the constraints in flow/heiss_ctrl.sdc (74.994 ns clock, 5 % derate
early and late), and leaves its run in build/flow. It prints the routing
violations and the worst setup and hold slack over the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) libraries, read from the flow's reports by
flow/figures.py, and fails when a report is missing or cannot be read. The
run of commit 452e913 took 4.5 minutes on two threads and placed 716 cells
(fill aside) on a die 194.7 um square at 41 % utilisation. It left no
routing violation, a setup slack of 56.103 ns at the slow corner and a hold
slack of 0.096 ns at the fast corner. doc/controller_layout.png, drawn by
doc/plot_layout.py, shows that layout. The flow's own KLayout deck (make drc
in $FLOW_HOME, run once by hand on that layout) flagged only the 15 density
rules of the die, because the block carries no metal or active fill. The
kit's full DRC deck was not run.

`make layout_chopper` runs layout/chopper.tcl in Magic with the kit's
magicrc. The script places the kit's sg13_hv device generators, wires them
and writes build/layout/chopper.gds, which `make test` draws before it runs
signoff/chopper.toml. That configuration judges the drawn chopper alone:
DRC in the kit's KLayout decks, LVS against cells/chopper.spice, and the
on-resistance of its four chopping switches on the extracted netlist at the
three locked corners. At commit d6dfab3 it passed, with 5.04 kohm at
ss_cold against 10 kohm (doc/chopper_layout.rst). A planted layout slip
(tests/faults/chopper_crossed_track.patch) shorts the two outputs and is
caught by LVS.

`make layout_gm` draws the transconductor the same way (layout/gm.tcl, then
layout/rhigh_marks.py for the marks that Magic leaves off rhigh), and
signoff/gm.toml judges it alone: DRC, LVS against cells/gm.spice, and the
output resistance per side on the extracted netlist. At commit 512dfa8 it
passed, with 1481 Mohm at ss_cold against 100 Mohm (doc/gm_layout.rst).
The input pair sits in four isolated p-wells, each on the source of its
device. The isolboxes are drawn but not in the netlist, since signoff knows
no isolbox device (signoff/pending).

`make layout_integrator` draws the integrator with its OTA
(layout/integrator.tcl), and signoff/integrator.toml judges it alone: DRC,
LVS against cells/integrator.spice, and C_int on the extracted netlist. Each
C_int is 200 MIM units in a common-centroid array. The two C_int need twice
the MIM area that the kit's deck recommends for a whole chip (MIM.gR, design
review DR-24), which keeps that configuration open.

heiss_phase.toml simulates the drawn chopper from its extraction
(capacitance only). The gm and the integrator stay schematics there, the
integrator with its bottom-plate and wiring loads estimated in
cells/heiss_phase.spice and in the benches that hold it, because their
extraction made the offset pump and stability decks run past their limits
(signoff/pending).

`.ci/run` installs the Python packages, checks the flow's tools, and runs
`make test`.

`signoff sim signoff/heiss_phase.toml trim --corner tt` searches the sink
codes again and rewrites benches/trim.spice, in about 9 minutes of CPU. No
row names the trim bench, so CI does not run it.


## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level heiss_phase.spice |
| benches/ | ngspice decks, the bench wire model, the trim search and its codes |
| rtl/, tb/ | the controller, its self-checking bench and its co-simulation wrapper |
| flow/ | the controller's OpenROAD flow settings, constraints and report reader |
| model/ | the Python loop model and its model bench (doc/model.rst) |
| signoff/ | the configurations, the locked limits and the pending list |
| layout/ | Magic scripts of the drawn blocks |
| doc/ | datasheet, design review, controller, loop model, chopper layout, run record, design failure notes, plot scripts and plots |
| tests/ | tests of the model and measurement code, with their inputs in tests/cases/ |
