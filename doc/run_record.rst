===========================
heiss-phase run record
===========================

1 Long decks
============

The loop, wake-up and supply decks simulate the whole macro (385 MOS
instances on the kit's PSP model, the bench wires and the bench reference)
with the controller in Icarus through d_cosim. The budget is 45 s of CPU per
drive period at tt and 25 minutes for each 34-period loop run on one thread.
Every figure below is ngspice's own "Transient analysis time", "Transient
timepoints" and "Transient iterations" of a schematic run at tt, one ngspice
thread, on this machine (8 cores). The runs shared the machine with the other
runs named, so their CPU times are longer than on an idle machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
     - Time points
     - Iterations
     - Outcome
   * - supply, tt, CI run of commit 6a23cdd
     - 434 us, four drive periods
     - 947 s
     - 38,133
     - 150,741
     - ran to its end; 332.9 uA readout current
   * - wakeup, tt, same CI run
     - 420 us
     - 931 s
     - 36,624
     - 144,802
     - ran to its end; 317.5 us
   * - wakeup, ss_cold, same CI run
     - 420 us
     - 917 s
     - 37,507
     - 148,368
     - ran to its end; 317.5 us
   * - wakeup, ff_hot, same CI run
     - 420 us
     - 955 s
     - 37,707
     - 149,716
     - ran to its end; 377.2 us
   * - supply, tt, signoff sim at commit 23b9fbd, nine runs on eight cores
     - 434 us
     - 748 s
     - 38,133
     - 150,741
     - the same run with less load on the machine

The CI run shared the machine with three loop runs of section 3, about eleven
runs on eight cores, which inflates CPU time: the same supply run took 748 s
with less load, and 1,131 s in the CI run of a93fcb6 with about thirteen.
About 9,500 time points a drive period at about 4 Newton iterations a point
and 5 ms an iteration make about 180 s of CPU per period at tt on a lightly
loaded machine, four times the budget, and about 95 minutes for a loop run.

The loop rows therefore stay pending in CI, where the loop deck stops at a
5-minute limit, and make loop runs tt outside CI (section 3).

2 What changed the cost
=======================

The first circuit cost about 800 s per period and stopped at its first
strobe. The changes below were measured on a 40 us window (8 to 40 us, about
nine slots) of the loop deck at tt, from the working tree while the blocks
were being changed, not at a commit, with one or two other runs on the
machine.

.. list-table::
   :header-rows: 1

   * - State of the deck
     - Time points per slot
     - CPU per drive period
   * - First circuit, xtrtol 20, inverted power-down bridge replaced
     - 380
     - about 270 s
   * - blank rising on the sense edge, sinks driven by the level
       shifters, new phase generator
     - 280
     - about 180 s
   * - gm outputs without compensation capacitors
     - 280
     - about 140 s

Of the points in a slot, about 90 follow each of the two blank edges within
75 ns and about 20 fall elsewhere. A per-point attribution, by the node with
the largest curvature at each accepted point over the same window, gave the
integrator's phase generator and CMFB switches 39 %, the chopper 15 %, the
gm 14 % (its regulated-cascode boosters), the blank level shifter 11 % and
the rest below 5 % each. Holding the integrator's CMFB clock low removed only
18 % of the points, so no single block dominates any more. Each accepted
point costs about 4 Newton iterations of about 4 ms, 85 % of it device
evaluation.

The following did not help: reltol 1e-3 (stopped during the start), xtrtol
50 (fewer points, the same CPU), maxord 1 (five times the points), and
removing the pre-edge corners of benches/events.spice (stopped at the first
controller edge). The decks stopped with "timestep too small" in several
ways that are now removed: the bench reference below ground in the supply
ramp, the wire model's negative-resistance solution, 1 ns controller ramps,
and 10 Newton iterations a point (doc/failures.rst 4.6 to 4.8 and the
harness). Whether a deck stops still depends on its step sequence, so each
long deck is judged only after it has run to its end.

A fourth attempt at the cost looked at the tolerances again, on the loop
deck's first 40 us at tt (build/exp, outside the project). About 215 points
follow each slot boundary, in two clusters of about 100 at the blank edges,
most of them steps of 20 to 50 ps while the level shifters and the gates
behind them switch one after another; 31 % of all steps were rejected, and
the matrix load took 85 % of the transient time. reltol 1e-3, trapezoidal
integration, vntol 1e-5 with abstol 1e-10, and gmin 1e-10 each stopped the
run at the gm's turn-on or at the first edge (doc/failures.rst 4.12), and
abstol 1e-10 alone changed nothing. The settings check of section 4 then
cut the maximum step from 1 us to 100 ns, which costs about 18 % more
points. The budget of 45 s a period stays out of reach on this circuit and
this simulator.

3 Loop runs outside CI
======================

3.1 Commit a93fcb6, wires that did not heat
-------------------------------------------

make loop at commit a93fcb6 ran the tt corner at 45, 44 and 46 degrees. The
45 and 44-degree runs reached their end (320,364 time points each, about
9,400 a period) and read n47 = 30, 46.75 degrees; the 46-degree run stopped
with "timestep too small" after 25 periods. In all three the integrator
state rose by the same 0.77 mV a period under either reference. The cause
was the bench wire model, whose rise limit read 0 (doc/failures.rst 4.11),
so the wires carried no thermal signal. The figures of those runs stand
for nothing but that fault.

3.2 Commit 8451aef, heating wires
---------------------------------

make loop and signoff sim of the loop bench at ss_cold and ff_hot ran
commit 8451aef (C_int 170 pF, every sink at code 32, 1 us maximum step),
five runs beside the accuracy runs of section 4 and the block benches of
the day, ten to twelve processes on eight cores. All five stopped with
"timestep too small" before their end. The trace that each deck writes
after its run gives the decisions so far. The estimate below takes the mean
step of the integrator state from one strobe to the next under each
reference, s43 and s47, and the share of periods on the 47-degree
reference that holds the state still, s43 / (s43 - s47). It is an estimate
from the partial run, not the row's figure.

.. list-table::
   :header-rows: 1

   * - Run
     - Stopped at
     - Decisions
     - s43, s47 (mV)
     - Estimate
   * - tt, 45 deg
     - 1.912 ms, period 17, blank falling edge (tick 962)
     - 15
     - +9.36, -9.22
     - 45.02 deg
   * - tt, 44 deg
     - 3.129 ms, period 28, strobe (tick 1347)
     - 26
     - +6.19, -14.73
     - 44.18 deg
   * - tt, 46 deg
     - 2.206 ms, period 20, 47-degree reference edge (tick 559)
     - 18
     - +13.36, -4.24
     - 46.04 deg
   * - ss_cold, 45 deg
     - 2.488 ms, period 23, period boundary (tick 0)
     - 21
     - +10.52, -4.41
     - 45.82 deg
   * - ff_hot, 45 deg
     - 0.910 ms, period 8, 47-degree reference edge (tick 559)
     - 6
     - +10.43, -16.27
     - 44.56 deg

With heating wires the loop tracks: at 46 degrees it settles into the
pattern 1110 and at 44 degrees into 100, and one count moves the state by
about 18 mV at tt. At tt the estimates lie within 0.2 degrees of the
transducer with the reference edges at ticks 541 and 559. The loop model
puts the edges at 544 and 560 and reads 0.5 degrees high with 541 and 559,
so the model and the transistors disagree by about 0.45 degrees at tt
(model_agreement, pending). At ss_cold and ff_hot the error follows the
sign of the residual baseline of the untrimmed sinks (+8 mV and -13 mV in
the model), 0.8 and -0.4 degrees; its mechanism is not yet found. At
ff_hot int_p ran from 0.67 to 2.09 V and int_n from 1.52 to 2.94 V around
1.8 V, 1.14 V per side (doc/failures.rst 2.6). Two of the five stops fell
on a lone chop edge at the 47-degree reference, where the short's NAND
stack reached -0.68 V (doc/failures.rst 4.13).

3.3 Commit dab58f2, C_int 250 pF and a 100 ns maximum step
----------------------------------------------------------

Commits 1cf18b0 to dab58f2 changed C_int to 250 pF, loaded the chopper's
stack nodes with pMOS gates, took the sink codes from the trim search and
cut the long decks' maximum step to 100 ns. With a 1 us maximum step the
new circuit stopped at tt 1.1 us after power-down release, at the gm's
turn-on, in all three runs of make loop (commit 7d2006d); with 100 ns a
40 us window of the loop deck ran through. The bench reference still drew
its input side from a fixed supply in these runs (doc/failures.rst 6.3).
make loop and signoff sim of the loop bench at ss_cold and ff_hot ran
dab58f2, five runs beside CI and block benches, ten to fourteen processes
on eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Stopped at
     - Decisions
     - s43, s47 (mV)
     - Estimate
   * - tt, 44 deg
     - 1.869 ms, period 17, slot boundary (tick 384)
     - 15
     - +3.85, -9.38
     - 44.16 deg
   * - tt, 46 deg
     - 1.113 ms, period 10, slot boundary (tick 384)
     - 8
     - +9.77, -3.04
     - 46.05 deg
   * - ff_hot, 45 deg
     - 1.513 ms, period 13, blank falling edge (tick 1394)
     - 12
     - +5.93, -11.13
     - 44.39 deg
   * - tt, 45 deg
     - ran to its end, 3.678 ms
     - 32
     - +6.48, -6.38
     - n47 = 16, 45.00 deg, phase_error 0.000 deg
   * - ss_cold, 45 deg
     - ran to its end, 3.678 ms
     - 32
     - +6.63, -2.66
     - n47 = 22, 45.75 deg, phase_error 0.75 deg

The tt and ss_cold runs are the first whole-macro loop runs with heating
wires to reach their end: 349,130 and 360,760 time points, 1,281,783 and
1,340,239 iterations, and ngspice reported 7,466 and 7,840 s of transient
analysis time, about 215 s a period on the loaded machine. At tt the loop
alternated its references from the third counted period on and read
exactly 45 degrees; the deck printed a swing of 0.196 and 0.186 V per side.
At ss_cold it read 45.75 degrees, 0.75 degrees high, with a swing of 0.50
and 0.49 V; the model puts most of that error on the bench reference's
drive-synchronous step, which commit 4e4171b removed after these runs
(doc/failures.rst 6.3). doc/loop_tt.png, drawn by doc/plot_loop.py from the
tt run's trace, shows the integrator outputs and the 32 decisions.

With C_int of 250 pF the swing at ff_hot over its 12 decisions was 0.73 V
per side (int_p 1.09 to 2.03 V, int_n 1.58 to 2.53 V around 1.8 V), inside
the 0.9 V of the swing rows. The three stopped runs cost about 10,200 time
points and 7.4 Newton iterations a point, and ngspice reported 440 to
470 s of transient analysis time a period on the loaded machine. Four of
the seven stops of sections 3.2 and 3.3 fell at slot boundaries or blank
edges, two at the 47-degree reference edge and one at the strobe, so the
loop deck still stops at a place that its step sequence decides.

3.4 The loop model against the runs of 8451aef
-----------------------------------------------

``python3 -m model.replay`` at commit 7ca93c9 replays the decisions of each
run of section 3.2 through the loop model, with every sink at code 32,
C_int of 170 pF scaled by the corner's measured cmim, and the reference
edges at ticks 541 and 559. It takes s43 and s47 as the traces give them,
from one strobe to the next after each decision. The block figures at code
32 come from signoff sim of benches/gm_dc.spice, model_parts.spice,
sinks.spice and gm_bias.spice at each corner, on the schematic blocks of
8451aef, in a copy of the configuration under build/. The table compares the
transistor runs with the model of commit 2c09bbe (one period with the
wires' mean-square heating, the same for both polarities) and with the
model of 7ca93c9.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistors: s43, s47 (mV), estimate
     - Model of 2c09bbe
     - Model of 7ca93c9, replayed
   * - tt, 45 deg
     - +9.36, -9.22, 45.02 deg
     - +11.72, -7.24, 45.47 deg
     - +8.27, -10.20, 44.79 deg
   * - tt, 44 deg
     - +6.19, -14.73, 44.18 deg
     - +7.65, -11.64, 44.59 deg
     - +5.08, -15.71, 43.98 deg
   * - tt, 46 deg
     - +13.36, -4.24, 46.04 deg
     - +15.64, -2.98, 46.36 deg
     - +12.28, -5.21, 45.81 deg
   * - ss_cold, 45 deg
     - +10.52, -4.41, 45.82 deg
     - +9.28, -5.64, 45.49 deg
     - +9.71, -5.18, 45.61 deg
   * - ff_hot, 45 deg
     - +10.43, -16.27, 44.56 deg
     - +14.55, -9.41, 45.43 deg
     - +9.43, -17.00, 44.43 deg

Four causes were found and are now in the model. The estimates at 45
degrees move as follows when they are added one at a time.

.. list-table::
   :header-rows: 1

   * - Model
     - tt
     - ss_cold
     - ff_hot
   * - Commit 2c09bbe
     - 45.47 deg
     - 45.49 deg
     - 45.43 deg
   * - Rise of every sample, carried across periods, sinks at nominal
     - 44.71 deg
     - 44.83 deg
     - 44.85 deg
   * - Sink currents measured at code 32
     - 44.74 deg
     - 44.85 deg
     - 44.88 deg
   * - Bias currents lower with the drive off
     - 44.69 deg
     - 45.54 deg
     - 44.30 deg
   * - Drive sinks' recovery after each sense edge
     - 44.79 deg
     - 45.61 deg
     - 44.43 deg
   * - Transistors
     - 45.02 deg
     - 45.82 deg
     - 44.56 deg

The first cause is the heating by the sense current. The old model heated
each wire by the mean square of its two sense states, but the wire's pole
lies near the fifteenth subharmonic of the sense clock, so its rise ripples
by several tenths of a kelvin from slot to slot in step with sense, and
sense demodulates the ripple. The ripple also depends on the previous
period: where two periods of the same polarity follow each other, the last
slot of one and the first of the other heat the same wire. The traces show
that pattern. At 44 degrees the steps under the 47-degree reference
alternate between -15.38 and -13.64 mV, and the 43-degree step after the
second is 4.53 mV against 6.55 mV elsewhere. The model gives -16.36 and
-14.62 mV, and 3.42 against 5.44 mV: the same differences of 1.74 and
2.02 mV, on an offset of about 1 mV a period that the end of this section
takes up.

The second is the sink current. The old model took code 32 as each sink's
nominal current, but the sinks draw 2.5485 and 0.50999 mA there at tt, 1.3
to 2.5 % above nominal over the corners.

The third comes from the bench and is the cause of the corner errors. With
the drive off the drive sinks dump 5.1 mA into vdda, which sags by 1.0 mV
through the harness's 0.2 ohm. The harness's reference mirror has its input
device on an ideal supply and its output device on vdda, so the reference
current, and with it every sink and bias current, falls by 0.21 to 0.25 %
for the drive-off half of every period: -2303, -2455 and -2124 ppm at tt,
ss_cold and ff_hot in benches/sinks.spice, which copies that supply. The
residual baseline of the untrimmed sinks then moves with the drive by
0.25 % of itself, a drive-synchronous signal of 21 uV at ss_cold and
-32 uV at ff_hot, against a phase slope of 9 to 14 uV per degree. Gm falls
as well, by 0.40 to 0.46 times the bias change.

The fourth is in the drive sinks. Sink A moves each wire's lower end by
about 56 mV at every sense edge, and a drive sink that is on answers with
about 1 uA that returns with a time constant of 143 to 171 ns, longer than
the 150 ns blank.

Whole-macro decks of 8451aef with all five sinks at code 32 and the loop
decks' settings (100 ns maximum step, xtrtol 20) ran from power-down release
to the second strobe at each corner, 807 to 942 s of CPU each, and saved the
wires, the gm input, the chopper gates and the integrator. Their states at
the first two strobes at tt, 9.885 and -0.861 mV, repeat those of the tight
run of section 4. The table gives the step from the first strobe to the
second, in mV of int_p - int_n, in the transistors, from Gm of gm_dc (with
the bias step) times the transistors' own v(s1) - v(s2), and in the model.

.. list-table::
   :header-rows: 1

   * - Corner, window
     - Transistors
     - Gm times the transistors' input
     - Model
   * - tt, 47 deg reference, polarity +1
     - -10.743
     - -11.370
     - -11.472
   * - ss_cold, 43 deg reference, polarity -1
     - +11.053
     - +10.277
     - +10.227
   * - ff_hot, 47 deg reference, polarity +1
     - -18.199
     - -18.223
     - -18.460

The model's front end agrees with the transistors' input to 0.05 to 0.24 mV
a period, and in the slots its wire rise lies within 0.006 C of theirs.
What remains is the gm, chopper and integrator, which put 0.63, 0.78 and
0.02 mV a period more on the integrator than Gm times their input. In open
slots their effective Gm lies 0.3 to 0.9 % above that of gm_dc, and at tt
the difference collects in the slots after each drive edge. Its mechanism is
not found. The loop runs of section 3.2 ran at a 1 us maximum step, which
adds about 0.26 mV a period at tt (section 4). Together these leave the
model 0.13 to 0.23 degrees below the transistor estimates of the table.

With the changes the model's own null delays lie at 45.354 and 49.559
degrees, at ticks 541 and 558; the controller's defaults stay at 541 and
559.

3.5 Commit e274198, corners through each edge
---------------------------------------------

At commit 601f0f2 the 44-degree run at tt stopped 18.54 us in, as it did in
CI (doc/failures.rst 4.14). Commit e274198 adds corners every nanosecond
through each controller edge's ramp, and the tt runs at 44 and 46 degrees
were made there with make loop's configuration copy (signoff sim, one
ngspice thread each). The 45-degree run is the loop deck of the agreement
bench at commit b6370ee, which differs from e274198 only in the model and
the configuration. The chopper was a schematic in these runs, and the
events source did not yet carry the turn-on corners of doc/failures.rst
4.16. Up to eleven processes shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - n47
     - Tracked phase
     - phase_error
     - Swing per side
     - CPU
     - Time points
   * - tt, 44 deg
     - 9
     - 44.125 deg
     - 0.125 deg
     - 0.195, 0.187 V
     - 8,416 s
     - 370,848
   * - tt, 46 deg
     - 24
     - 46.000 deg
     - 0.000 deg
     - 0.198, 0.184 V
     - 8,462 s
     - 370,887
   * - tt, 45 deg (agreement bench)
     - 16
     - 45.000 deg
     - 0.000 deg
     - from the trace: int_p 1.50 to 1.85 V, int_n 1.50 to 1.84 V
     - 8,236 s
     - 371,016

All three ran to their end, about 10,900 time points and 3.5 Newton
iterations a point for each drive period, and 250 s of transient analysis
time a period on the loaded machine. The mean steps of int_p - int_n
under each reference (model.replay.estimate) give 44.16, 46.04 and 45.01
degrees. The agreement bench's model read n47 = 15 at the same corner,
44.875 degrees, so agreement_deg = 0.125 against 0.15.

3.6 Commit 0d3242b, the transconductor with its bulk on its sources
-------------------------------------------------------------------

``make loop`` ran the tt runs at 45, 44 and 46 degrees at commit 0d3242b
(signoff sim of the configuration copy with a 10-hour limit, one ngspice
thread each). The configuration takes the chopper from its extraction and
every other block as a schematic. The three runs started together beside
make crossed and up to eight other simulations on the eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - n47
     - Tracked phase
     - phase_error
     - Swing per side
     - CPU
     - Time points
     - Iterations
   * - tt, 45 deg
     - 16
     - 45.000 deg
     - 0.000 deg
     - 0.197, 0.185 V
     - 3,919 s
     - 366,259
     - 1,283,644
   * - tt, 44 deg
     - 9
     - 44.125 deg
     - 0.125 deg
     - 0.195, 0.187 V
     - 3,880 s
     - 366,207
     - 1,283,297
   * - tt, 46 deg
     - 24
     - 46.000 deg
     - 0.000 deg
     - 0.198, 0.183 V
     - 3,908 s
     - 366,156
     - 1,282,834

All three ran to their end. Over 34 drive periods that is about 10,800
time points and 37,700 Newton iterations a period, 15.1 million
instance-iterations a period on the deck's 401 PSP instances, and 115 s of
transient analysis time a period. ss_cold and ff_hot were not run.

The agreement bench ran at tt at the same commit from a configuration copy
with a 10-hour limit, beside the CI run of section 5. Its 45-degree loop
deck is the loop bench's, and it reached the same n47 = 16 in the same
366,259 time points and 1,283,644 iterations (3,488 s). Its model read
n47 = 15, 44.875 degrees, so agreement_deg = 0.125 against 0.15.

4 Settings against a tight run
==============================

make accuracy runs the first three decisions at tt, 546 us, with the loop
decks' settings and with trtol 1 and a 10 ns maximum step (benches/settle
and settle_tight, compared by benches/settle_compare.py). One count is the
sum of the tight run's two steps of the state from one decision to the
next. At commit 8451aef the two runs, and two more with the deck's other
settings changed one at a time (build/exp, outside the project), gave the
states below at the three strobes (int_p - int_n, mV).

.. list-table::
   :header-rows: 1

   * - Settings
     - Strobe 1
     - Strobe 2
     - Strobe 3
     - Largest difference
   * - tight: trtol 1, 10 ns maximum step
     - 9.886
     - -0.866
     - 9.901
     -
   * - trtol 20, 1 us maximum step (the decks until b0e8497)
     - 10.143
     - -0.349
     - 10.687
     - 0.786 mV, 3.65 % of one count (21.52 mV)
   * - trtol 7, 1 us maximum step
     - 10.133
     - -0.381
     - 10.648
     - 0.747 mV, 3.5 %
   * - trtol 20, 100 ns maximum step
     - 9.885
     - -0.861
     - 9.913
     - 0.012 mV, 0.055 %

Every run made the same three decisions. The 1 us maximum step, not trtol,
let the state drift by about 0.26 mV a period against the tight run, about
1.2 % of a count a period. The long decks now run at a 100 ns maximum step,
within 0.06 % of one count; in a 40 us window at tt that costs about 18 %
more time points than the 1 us step.

5 CI time
=========

.ci/run at commit e824845, in the same fresh-clone set-up with nothing
else of this project running, took 34.0 minutes (191 minutes of user
CPU). It draws the gm with the substrate tie of commit 512dfa8. Its
verdicts are those of the runs below: chopper and gm SIGNOFF PASS,
integrator SIGNOFF OPEN on MIM.gR, and heiss_phase SIGNOFF OPEN with 22 of
30 rows met and three planted faults caught. The gm row read 1826, 1481
and 1740 Mohm as at 0d3242b. The wake-up runs at tt, ss_cold and ff_hot
and the supply run at tt reached their end in the same 42,395 to 44,272
time points and 145,872 to 154,743 iterations as at 1d9fc37, but took 621
to 691 s of transient analysis time each against 259 to 297 s there, so
the heiss_phase spec check took 1,796 s against 1,116 s. Each Newton
iteration took about twice the CPU time on this machine that day; the
cause was not found.

.ci/run at commit 1d9fc37, which changed only documents and the pending
list, in the same fresh-clone set-up with nothing else running, took 20.5
minutes (121 minutes of user CPU). Its verdicts and the heiss_phase spec
check (22 of 30 rows met, three planted faults caught, 1,116 s) are those
of the run at 5874de4 below. The wake-up runs at tt, ss_cold and ff_hot
and the supply run at tt reached their end in 42,395 to 44,272 time points
and 145,872 to 154,743 iterations, with 259 to 297 s of transient analysis
time each. The loop and agreement runs stopped at their 5-minute limit
there too.

.ci/run at commit 5874de4, in a fresh clone with a read-only copy of shared/
beside it, an empty HOME and no other environment than PATH, took 23.8
minutes on this machine (136 minutes of user CPU) with nothing else
running. It draws the chopper, the gm and the integrator, and runs signoff
on each configuration: chopper and gm SIGNOFF PASS (the chopper's planted
layout slip caught), integrator SIGNOFF OPEN on MIM.gR, and heiss_phase
SIGNOFF OPEN with 22 of 30 rows met and three planted faults caught, its
spec check taking 1,282 s. Every figure equals that of the runs of commits
0d3242b and 1c30e66 quoted in the README and the datasheet. The 13 loop
runs and the three agreement runs stop at their 5-minute limit. The
wake-up runs at tt, ss_cold and ff_hot and the supply run at tt reached
their end in 42,395 to 44,272 time points and 145,872 to 154,743
iterations, with 340 to 392 s of transient analysis time each. A whole
loop run costs 15.1 million instance-iterations a drive period at tt
(section 3.6) against the budget of 4.5 million.

The earlier run at commit bc05d99 took 25.4 minutes beside one agreement
run outside CI, the one at e22d83e 40.7 minutes with nothing else running,
and the one at 65bb8dc 39.8 minutes beside two loop runs.

6 Trim search
=============

``signoff sim signoff/heiss_phase.toml trim --corner tt`` at commit a52b850
searched the sink codes on the schematic of the sinks and the bias block, in
about 9 minutes of CPU. It swept all 64 codes of D1, D2 and A over 128
operating points, ran four drive periods of transient for the wires' mean
rise, swept B and C together over 256 operating points with the wires held
at that rise, and checked the chosen set with its own transient. The table lists what the check printed.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Codes D1, D2, A, B, C
     - 27, 27, 27, 30, 30
   * - D1 current
     - 2.4977 mA (2.5485 mA at code 32)
   * - A current
     - 0.49982 mA (0.50999 mA at code 32)
   * - D2 against D1
     - -4e-9 % (no mismatch at tt)
   * - Mean wire rise, each wire
     - 6.414 C
   * - Sense step at s1, at s2
     - +0.0053 mV, -0.0053 mV
   * - Demodulated baseline at the gm input
     - +0.0053 mV

One code of B or C moves the demodulated baseline by about 0.11 mV.

7 Booster loops
===============

The stability bench at commit c236802 printed the loop gain of both gm
boosters at each corner below, schematic, one ngspice thread. Both sides
read the same to every printed digit at every corner. Each run took about
8 minutes of CPU, as before the booster loops were added. At tt every
figure that the bench printed before is unchanged to every digit against a
run of the deck of commit 8451aef, and at ss_cold and ff_hot those figures
agree with the CI run of 6a23cdd to the digits that the README gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1 kHz
     - Crossover, integrating
     - Margin, integrating
     - Crossover, blanked
     - Margin, blanked
   * - tt
     - 51.9 dB
     - 1.075 MHz
     - 82.6 deg
     - 1.049 MHz
     - 81.9 deg
   * - ss_cold
     - 52.8 dB
     - 1.093 MHz
     - 83.2 deg
     - 1.066 MHz
     - 82.6 deg
   * - ff_hot
     - 50.2 dB
     - 0.999 MHz
     - 82.0 deg
     - 0.975 MHz
     - 81.2 deg

The loop has a dominant pole near 2.5 kHz and crosses 0 dB once. At tt with the integrating load its phase reaches -180 degrees near
20 MHz, where the gain is about -20 dB. A scratch copy of the gm outside the
project, with XMH1's gate cut from bp and driven through 1 F and 1e9 H, read
1.080 MHz and 82.6 degrees at tt against the bench's 1.075 MHz and 82.57
degrees.

8 Crossed corners
=================

The locked corners pair slow devices with cold, low supply and the passives
at wcs, and fast devices with hot, high supply and bcs. ``make crossed``
runs each block's shortest bench that a row judges at four crossings of the
same ranges that the locked set leaves out. The corners are defined in
benches/crossed_corners.toml and listed below. The core supply follows the
process, because the level-up is hardest with 1.08 V at its input against
3.6 V on slow devices, which the first corner holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdda
     - Temperature
     - rsil, cmim, HBT
     - vcore
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -20 C
     - wcs
     - 1.08 V
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.32 V
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -20 C
     - bcs
     - 1.08 V
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.32 V

The target appends these corners to copies of signoff/heiss_phase.toml and
signoff/chopper.toml in build/crossed. The copies keep the include of the
locked limits, so the locked corners stay as they are and ``signoff sim
--corner`` judges every row of each bench at the crossed corners. The
benches are drive and sink_rout for the sinks, gm_dc and noise for the
transconductor, startup for the bias block, pd for power-down, offset_pump
for the integrator, the model bench, and chopper_ron of the chopper's own
configuration on its schematic. offset_pump is the integrator's shortest
bench with a row (12 to 14 minutes a run here), and it runs the gm, chopper
and integrator together through five drive periods of blanking. The
comparator and the level-up have no bench of their own in a configuration.
The model bench runs the comparator's deck, whose strobe passes through a
level-up, and it printed comp_errors = 0 and a decision of 2.4 to 2.8 ns at
every crossed corner. The drive bench ran its 30 samples at each corner, as
its row asks.

``make crossed`` ran commit 0d3242b, schematic, one ngspice thread a run and
two runs at a time, beside three loop runs (section 3.6), in 13 minutes.
The table gives each row's worst figure at each corner as signoff printed it
(build/crossed/BENCH/spec/table.md and values.csv). The target prints every
table and then exits non-zero, because signoff sim does so for a missed row,
and at this commit it did. The noise bench also printed the project's row
gm_noise_range, whose supply and temperature sweep it ran at each crossed
corner (at most 11.27 nV/rtHz). The offset pump deck stopped at ss_cold_3v6
with "timestep too small" (doc/failures.rst 4.17), so its column holds the
deck of commit 1c30e66, which loads pd with the macro's wiring, run by
``signoff sim build/crossed/heiss_phase.toml offset_pump`` at the four
corners on the same cells.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
     - Result
   * - drive
     - drive_regulation (%)
     - at most 1
     - 0.00093
     - 0.00092
     - 0.00091
     - 0.00097
     - met
   * - sink_rout
     - sense_rout (Mohm)
     - at least 10
     - 48.98
     - 40.53
     - 47.59
     - 43.37
     - met
   * - gm_dc
     - gm_delta (ppm)
     - at most 100
     - 156.7
     - 256.8
     - 114.5
     - 409.6
     - missed at all four
   * - gm_dc
     - gm_rout (Mohm)
     - at least 100
     - 1940
     - 1699
     - 1481
     - 1765
     - met
   * - noise
     - gm_noise (nV/rtHz)
     - at most 12
     - 8.140
     - 10.41
     - 7.840
     - 11.27
     - met
   * - startup
     - bias_startup (us)
     - at most 100
     - 9.875
     - 9.882
     - 9.845
     - 9.831
     - met
   * - pd
     - pd_current (uA)
     - at most 2
     - 0.0029
     - 0.0125
     - 0.0024
     - 0.0185
     - met
   * - model
     - resolution (mdeg)
     - at most 3
     - 0.451
     - 0.385
     - 0.445
     - 0.401
     - met; stretch met only without the sinks' noise, which the model leaves out
   * - model
     - model_curve (deg)
     - at most 0.25
     - 0.267
     - 0.264
     - 0.307
     - 0.391
     - missed at all four
   * - offset_pump
     - ota_offset_pump (mdeg/mV)
     - at most 8
     - 4.16
     - 4.01
     - 4.10
     - 4.86
     - met
   * - chopper_ron
     - chopper_ron (kohm)
     - at most 10
     - 3.69
     - 4.33
     - 5.04
     - 3.05
     - met

The stability bench is not part of the target. It was run at the two
crossings where cmim is at bcs and the devices are at either extreme, with
``signoff sim`` of the same configuration copy at commit 1c30e66, whose
cells are those of 0d3242b. Each run took under 6 minutes beside the loop
runs. Every stability row was met, as the table shows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_3v0
     - ss_cold_bcs
   * - ota_phase_margin (deg)
     - at least 60
     - 91.58
     - 91.52
   * - cmfb_phase_margin (deg)
     - at least 45
     - 80.09
     - 75.94
   * - cm_settling (us)
     - at most 50
     - 36.90
     - 33.84
   * - booster_phase_margin_int (deg)
     - at least 45
     - 80.69
     - 80.86
   * - booster_phase_margin_blank (deg)
     - at least 45
     - 80.27
     - 80.56

The transconductor meets its noise row at every crossed corner. Its
largest figure, at ff_hot_wcs, is set with the drive off, where XMP1 keeps
0.165 V from source to drain (operating point of the gm_dc deck). The Gm
change misses at all four corners, most at ff_hot_wcs for the same reason
and elsewhere through the follower's DIBL as at the locked corners. Both
Gm misses are listed in signoff/pending (crossed_gm_delta).

The model takes the Gm step into its error terms, and its curve error
misses at all four corners. It moves with the size and sign of the Gm
step. A scratch script outside the project, which called the model's
curve_error_deg on the ss_cold block figures of commit 5df6245 with only
gm_on changed, read 0.256 degrees for a Gm step of +50 to +100 ppm and
0.298 to 0.307 degrees for 0 to -100 ppm. These are model figures, not the
loop row, which is judged on transistors. model_curve is listed as
crossed_model_curve. The model bench run at ss devices with wcs passives,
85 C and 3.0 V (``signoff sim`` of a copy of the configuration with that
corner added, commit 0d3242b) reads 0.349 degrees there, a corner outside
the target, listed with it.

The offset pump had read 10.66 mdeg/mV at ss_cold_bcs while the boosters'
loads XMG3 and XMG4 took their gate from pb, which carries the top-source
replica's rsil drop. rsil at bcs then lowered the booster current, and the
pair's Vds fell to 0.19 V. With only those two gates moved to vref, in a
scratch copy of the gm at the same commit, the deck read 4.49 mdeg/mV at
ss_cold_bcs, and the gm of commit 0d3242b, which has that change, reads
4.10.

9 Drawn blocks in the whole-macro configuration
===============================================

The drawn gm, chopper and integrator were each taken from their Magic
extraction (capacitance only) in a copy of heiss_phase.toml, and the
benches that hold them were run with signoff sim at tt, one ngspice thread
a run, beside the loop runs of section 3.5 (up to eleven processes on eight
cores). The table lists what each combination gave.

.. list-table::
   :header-rows: 1

   * - Extracted
     - Bench
     - Result
   * - chopper
     - offset_pump
     - 4.65 mdeg/mV (4.26 on the schematic), about 11 CPU minutes
   * - chopper
     - wakeup, pd, latency
     - 317.5 us, 0.0028 uA, n47 error 0
   * - chopper, gm
     - noise, gm_dc
     - 10.03 nV/rtHz, 147 ppm of Gm change, 1851 Mohm
   * - chopper, gm
     - offset_pump
     - stopped by hand after 17 CPU minutes
   * - chopper, gm
     - wakeup at ff_hot
     - "timestep too small" 5.45 us in, at the gm's turn-on
   * - chopper, gm, integrator
     - wakeup, supply
     - 317.5 us and 352.8 uA; 1,632 and 1,673 s, 45,364 and 47,250 time points
   * - chopper, gm, integrator
     - offset_pump, stability
     - past their 30 and 40-minute limits

heiss_phase.toml takes the chopper alone from its extraction (doc/failures.rst
4.15). The integrator's bottom-plate and wiring loads moved to
cells/heiss_phase.spice and to the benches that hold the integrator, and the
events source gained the turn-on corners of doc/failures.rst 4.16. With
that configuration at commit 2422950 the wake-up deck ran to its end at tt,
ss_cold and ff_hot (317.5 us each; 744 s and 42,201 time points at ff_hot)
and the supply deck at tt (351.9 uA). The offset pump and stability decks of
commit 9fd8461 read 4.65 mdeg/mV and, at tt, an OTA margin of 91.4 degrees,
a CMFB margin of 72.5 degrees, 36.8 us of settling and booster margins of
82.6 and 81.9 degrees.

10 Transconductor noise over the ranges
=======================================

The project's row gm_noise_range runs the noise deck with each process and
the passives of its locked corner at 3.0 and 3.6 V and at -20 and 85 C. The
table gives its figures from ``signoff run signoff/heiss_phase.toml`` at
commit 0d3242b on the gm's schematic, and from ``signoff sim`` of the same
deck at commit 1c30e66 (whose cells are those of 0d3242b) in a copy of the
configuration that takes the gm from its Magic extraction (capacitance
only). The supply changes the figures by less than 0.01 nV/rtHz, so each
entry is the larger of 3.0 and 3.6 V.

.. list-table::
   :header-rows: 1

   * - Devices, passives
     - Temperature
     - Schematic (nV/rtHz)
     - Extracted (nV/rtHz)
   * - tt, typical
     - -20 C
     - 7.91
     - 7.79
   * - tt, typical
     - 85 C
     - 10.71
     - 10.59
   * - ss, wcs
     - -20 C
     - 8.14
     - 8.03
   * - ss, wcs
     - 85 C
     - 11.02
     - 10.90
   * - ff, bcs
     - -20 C
     - 7.67
     - 7.55
   * - ff, bcs
     - 85 C
     - 10.41
     - 10.30

With the passives crossed, the extracted gm read at most 11.26 nV/rtHz, at
ff, 85 C and 3.6 V with wcs passives, and 10.37 with ss devices at 85 C
and 3.0 V with bcs passives. The same copy printed a Gm
change of 168, 95 and 260 ppm at tt, ss_cold and ff_hot (439 at ff, 85 C,
wcs) and an output resistance of at least 1472 Mohm.

A .noise breakdown of the schematic at ss with wcs passives, 85 C and
3.0 V (commit 1c30e66), written out by a scratch copy of the deck outside
the project, puts the largest shares of the noise power in the pair
(40 %), the degeneration rsil (27 %) and the top sources' rsil (20 %).
Before commit 0d3242b the same breakdown gave 30, 37 and 19 %.
