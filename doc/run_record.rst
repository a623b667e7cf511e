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

3 Loop at tt outside CI
=======================

make loop at commit a93fcb6 (cells and the loop deck as in 6a23cdd) started
the tt corner at 45, 44 and 46 degrees, one ngspice thread each, beside CI
and the accuracy runs.

The 46-degree run stopped with "timestep too small" (cause unrecorded) at
2.692 ms, 24.9 drive periods after power-down release, after 234,396 time
points and 1,854,380 iterations, about 9,400 points a period. ngspice
reported 9,872 s of transient analysis time, more than the 82 minutes that
the process ran, so that figure is not taken as CPU time here. The trace
that the deck writes after its run gives the first 22 decisions:
0111111111111111111111. The differential integrator state at the strobes
was -0.57, 0.17, 0.93 mV and so on up to 15.52 mV: it rose by 0.74 to
0.77 mV every period, with the 43-degree reference in the first counted
period and the 47-degree one after it. The reference chosen therefore
hardly moved the integrator, where a count should move it by several mV
(about 8 mV from the plan's phase slope of 11 uV per degree, Gm 0.29 mS and
C_int 170 pF), and the loop did not come off the upper reference at 46
degrees. The differential output swings by about 156 mV within each period,
the untrimmed baseline. doc/loop_tt_46.png, drawn by doc/plot_loop.py from
that trace, shows the integrator outputs and the decisions.

The 45 and 44-degree runs ran to their end, the first whole-macro loop
runs to do so: 320,364 time points and 1,266,060 iterations each, about
9,400 points a period, and ngspice reported 6,130 s of transient analysis
time for each. Both read n47 = 30 of 32, a tracked phase of 46.75 degrees,
so phase_error is 1.75 degrees at 45 and 2.75 degrees at 44, missed. Their
decisions were 0 and then 1 in every period, and at 45 degrees the state at
the strobes rose by 0.77 mV a period from -0.6 to 23.2 mV, the same fault
as at 46 degrees. Both printed a swing of 1.65 V per side, because the
deck's window reached past the end of the conversion, where the controller
powers the macro down and the outputs fall to ground; the window now ends
with the last period (after the CI run of 6a23cdd, not yet run). Within
that window the 45-degree trace holds 0.27 V on int_p and 0.25 V on int_n
from vdda / 2.
The cause was the bench, not the macro. The wire model limited its rise
with limit(), which reads 0 in an ngspice B-source, so from commit a449253
on the bench wires kept their resistance at ambient and carried no thermal
signal: a 340 us run showed the demodulated gm input flat at about 0.75 mV
through the period. The rise is now clamped with min and max (commit
33b4aec). A 125 us run of the loop deck at tt at that commit shows the
wire's rise moving between 1.3 and 12.3 K and the gm input, demodulated by
sense, swinging between +0.54 and -1.62 mV through the first period. Every whole-macro figure in this record and in the CI runs of
a93fcb6 and 6a23cdd (wake-up, readout current, the accuracy check and these
loop runs) was therefore made with wires that do not heat. The CI run of
33b4aec repeated wake-up and readout current with heating wires: 317.5,
317.5 and 377.2 us, and 338.3 uA, each deck again to its end (about 720 to
750 s of transient analysis time and 36,600 to 38,200 points). The loop runs
and the accuracy check must be repeated.

4 Settings against a tight run
==============================

make accuracy at commit a93fcb6 (cells and decks as in 6a23cdd) ran the
first three decisions at tt, 546 us each, once with the loop decks' settings
(gear, reltol 1e-4, trtol 20, 1 us maximum step) and once with trtol 1 and a
10 ns maximum step, while CI and three loop runs shared the machine. Both ran
to their end. One count is the sum of the tight run's two steps of the
integrator state from one decision to the next, since at 45 degrees each
period moves the state by about half a count.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - State at strobes 1, 2, 3 (mV, int_p - int_n)
   * - loop settings
     - 1,476 s
     - -0.5758, 0.1696, 0.9305
   * - tight
     - 3,005 s
     - -0.5685, 0.1731, 0.9416

By that definition one count is 1.510 mV and the largest difference 11 uV,
0.73 % of one count, and the three decisions are the same. The definition
assumes that the loop is tracking, and section 3 shows that it was not: the
state rose by the same step under both references. Against the plan's count
of about 8 mV the same difference is about 0.14 %. Either way it is within
the 1 % asked for, but the check should be repeated with a count measured
from the references once the loop tracks.

5 CI time
=========

.ci/run at commit 6a23cdd, in a fresh clone with a copy of shared/ beside it
and an empty HOME, took 22.5 minutes on this machine while the three loop
runs of section 3 ran beside it; its spec check took 1,337 s and ended
SIGNOFF OPEN. The 13 loop runs stop at their 5-minute limit; the wake-up
and supply runs, about 16 minutes each there, set the length.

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
