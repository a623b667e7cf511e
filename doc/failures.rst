==============================
heiss-phase design failures
==============================

Each failure met while building the first cut is kept here with its cause
and its fix. Figures name the bench and corner that showed them; all are
schematic runs.

1 Transconductor
================

1.1 Telescopic stage had no headroom
   With the input common mode at vdda - 0.1 V the pair's sources sit 0.6 to
   0.75 V below vdda, above the planned output level of vdda - 1.0 V. The gm
   was changed to a pMOS folded cascode, which costs current (169 uA against
   150 uA) and some noise.

1.2 Folding cascode bulk on vdda
   Body effect let the pair's Vds move by about 0.1 V per 0.35 V input step,
   1.3 % of Gm. Each cascode now has its bulk on its own source.

1.3 Top source in triode at ff_hot
   Only about 0.42 V lies between vdda and the pair drain at ff_hot with the
   drive off, and Gm moved by 38 %. The top source was widened to 208 um and
   its degeneration cut to 3 kohm; the change dropped to 1.6 %.

1.4 Signal lost in the folding node
   A plain cascode lost 0.3 to 16 % of the signal current, and the loss moved
   with the common mode. Regulated cascodes whose boosters follow the common
   source node brought delta-Gm to 0.018 % at tt and the output resistance
   to 2 Gohm. The first booster sat in triode (gain about 4) until a follower
   level shift was added, and its loop oscillated in transient until 0.25 pF
   was placed on the booster output.

1.5 Flicker noise and Gm
   The pair's flicker noise was 4.3 nV/rtHz a device at 139 kHz; the pair
   was made large (480 um by 1.5 um). Gm was too low, so Rs was cut from
   1.1 to 0.6 kohm.

1.6 CMFB unstable while blanked
   With the chopper open the gm outputs see almost no capacitance and the
   CMFB loop had -51 degrees of margin. Long sense devices, 1 pF on each
   output and smaller sinks gave 60 degrees blanked and 94 degrees loaded
   (stability bench, tt); the 1 pF later went for DR-19 (1.8).

1.7 Delta-Gm still over its limit
   The pair's Vds still moves 3 to 4 mV with the drive step through the
   follower's DIBL, and the top source's output resistance changes at
   ff_hot. gm_dc read 150 to 263 ppm against 100, and 89 to 258 ppm after
   1.8. A longer follower made ff_hot worse (6100 ppm). The row is pending.

1.8 Blank short pumped OTA offset
   The blank short reset the 1.1 pF on each gm output to the middle of the
   two virtual grounds. Each reconnection then drew C * Vos / 2 from them
   with the same sign, 68 mdeg of tracked phase per mV of OTA offset
   (offset_pump, tt). The output capacitors of 1.6 were removed. The CMFB is
   now compensated by a lag on five sixths of each output sink (2 Mohm,
   6 pF), with smaller sense devices and folding cascodes, so about 20 fF a
   side remains. The chopper's short also overlapped its chopping switches
   by about 0.5 ns at each blank edge, so the short's gate now waits for
   both chopping gates and they wait for it. offset_pump reads 4.2, 4.7 and
   4.1 mdeg/mV at tt, ss_cold and ff_hot; the CMFB margin is 59 to 75
   degrees loaded.

1.9 Input noise over its limit at 85 C on slow and typical devices
   The locked corners pair 85 C with fast devices only. With ss devices and
   wcs passives at 85 C the noise bench read 12.53 nV/rtHz, and with tt
   devices at 85 C 12.05, against 12 (gm_noise_range, commit 5ac45c3). A
   .noise breakdown put 37 % of the noise power in the degeneration rsil,
   30 % in the pair and 19 % in the top sources' rsil. The pair's bulk sat
   on the tail node cn, so the body multiplied Rs by the slope factor (1.34)
   in 1/Gm and by its square in the degeneration's noise. Three repairs
   were left out, because each raised a listed miss by more than a tenth.
   The bulk on the pair's own sources, alone or with the booster loads on
   vref, took gm_delta at ff_hot from 258 to 298 ppm. A cascode on the
   follower, its gates on inp and inn, cut gm_delta to 20 to 150 ppm but
   turned its sign at ss_cold, where the model's curve error then rose from
   0.256 to 0.298 and 0.307 degrees. The booster loads had taken their gate
   from pb, which carries the replica's rsil drop, so the pair's Vds ran
   from 0.19 to 0.30 V over the corners and took the top source's headroom
   at 85 C with wcs passives. The pair now has its bulk on its own sources
   in four isolated wells, the booster loads take vref, and the top sources
   are 312 um wide so that they stay saturated at ff and 85 C with the
   drive off. The row reads at most 11.02 nV/rtHz, gm_delta 173, 118 and
   254 ppm at tt, ss_cold and ff_hot, and the curve error 0.244, 0.250 and
   0.256 degrees (signoff run at commit 0d3242b, schematic gm).

2 Integrator and OTA
====================

2.1 No DC path on the CMFB control node
   The switched-capacitor CMFB's control node has no DC path, so an
   operating point with the OTA on falls back to gmin stepping. Benches
   start in power-down.

2.2 Power-down current with phi running
   The local phase generator drew 0.74 pC per phi pulse in power-down. The
   phase generator is now gated by pd at its first gate, and integrator_tran
   reads 1.2 nA in power-down at tt.

2.3 Share-phase glitches
   Cs switching onto outputs that carry 0.2 V glitches them by more than
   1 mV. Settling is judged in the sample phase only, and the comparator
   strobe at tick 1416 falls mid-slot, away from blank.

2.4 Phase generator kicked outside the rails
   The SC CMFB's phases took their gap from a chain of L = 8 um inverters,
   whose slow nodes were pushed outside the rails by the gates that they
   drove (-0.46 V and -0.90 V in integrator_tran at tt). This is where the
   whole-macro deck stopped with "timestep too small". A NOR and a NAND of
   short-channel gates now make the phases, each gated by a copy of the
   other phase delayed by a weak inverter into 150 fF. The gap is 1.5 to
   2.7 ns, and no node of the generator leaves the rails by more than
   0.08 V at any corner.

2.5 Switch order sets the CMFB offset
   With the pMOS of p1 and the nMOS of p2 opening first, the output common
   mode settled 10 mV from vdda / 2 instead of 7 mV at tt. The phases are
   ordered so that the nMOS of p1 and the pMOS of p2 open first.

2.6 Swing over its limit at ff_hot
   The first loop run at ff_hot with heating wires (commit 8451aef) swung
   int_p from 0.67 to 2.09 V and int_n from 1.52 to 2.94 V around 1.8 V,
   1.14 V per side against the project limit of 0.9 V. With the strobe at
   tick 1347 the residual baseline integrates with one sign for 611
   unblanked ticks up to the reference's falling edge, not the 565 that
   C_int of 170 pF was sized for. C_int is now 250 pF a side, 225 pF at
   bcs, for about 0.77 V. The integrator's common-mode loop then crosses at
   28 kHz instead of about 41 kHz: the kick of the stability bench still
   settles, but the bench's kick came while the start-up after reset was
   still 3.5 mV from its end and never read as settled, so the kick now
   comes at 122 us. The offset_pump deck likewise moved its window two
   periods later, since at ss_cold the gm's common mode had not settled one
   period after reset (18.7 mdeg/mV read at the old window, 5.1 at the new).

2.7 C_int over the chip's MIM area
   Drawn as 200 units of 28.82 um a side each, the two C_int of 250 pF take
   0.335 mm² of MIM. The kit's DRC deck recommends at most 0.1748 mm² for a
   whole chip (MIM.gR), so signoff/integrator.toml stays open on that rule.
   The swing rows fix C_int's charge per volt, so the charge that reaches
   C_int has to fall before C_int can (design review, DR-24). Not fixed.

3 Sinks, bias and comparator
============================

3.1 Sink enable switch starved the reference
   An nMOS enable switch above the stacked reference diodes had about 1 V of
   gate drive; ib ran to 6.5 V and code 0 came out 11 % low at ss_cold. A
   pMOS switch puts ib at 2.05 V there.

3.2 Comparator offset and hysteresis
   A NAND latch loaded the StrongARM outputs with a decision-dependent
   capacitance, for more than 8 mV of offset and a bias towards the last
   decision. Equal inverters on both outputs and a NOR latch, with a 150 um2
   pair, give an offset sigma of 1.65 mV over 30 samples at tt.

4 Whole macro and its benches
=============================

4.1 No operating point in power-down
   With every supply up, the operating point of the macro in power-down
   fails in gmin and source stepping (isolated wells, the SC CMFB node).
   The benches ramped every supply from zero in 1 us and started the
   transient with uic, until that start failed in its turn (4.6).

4.2 Co-simulation time reversal
   With the co-simulation's output delay at 0, ngspice cut its step back
   below the Icarus time after a controller edge and the shim reported a
   time reversal. The d_cosim model now has delay=2u, longer than the 1 us
   maximum step, so every controller edge reaches the analog side 2 us late
   and never inside a step already taken.

4.3 Timestep too small at controller edges
   The loop, wake-up and supply decks stopped with "timestep too small" at
   the first controller edge after power-down release, first in the gm's
   isolbox diodes and, with those left out, with no device named. The same
   macro driven by PWL sources with the same edges ran through, and so did
   the co-simulation with a 10 ns maximum step. A dummy source with a corner
   5 ns ahead of every edge the controller can make (benches/events.spice,
   written by benches/events.py) lets the decks run through with a 1 us
   maximum step. The isolbox diodes stay out of the gm's netlist
   (pending, gm_isolbox).

4.4 Loop CPU time
   Every controller edge costs ngspice many short steps across the whole
   macro (464 MOS instances, each a PSP model). The first 60 us of the loop took
   468 s on one thread at tt, against a budget of 15 minutes for all 3.7 ms.
   The loop, wake-up and supply rows stay pending; run_record.rst keeps the
   times.

4.5 Stability bench with two loops
   The gm CMFB replicas and the integrator's loop copy share one deck. The
   whole operating point fails at ss_cold (the integrator's CMFB node has no
   DC path), and the transient fallback left the replicas in a state where
   the CMFB loop gain never crossed unity. The CMFB sweep now runs first with
   the integrator side unpowered, the replicas get a supply of their own that
   is turned off for the kick transient, and the transient starts with uic.
   The transient fallback still left the loop copy's output common mode at
   1.28 V instead of 1.51 V at ss_cold. Its control node now reaches its
   settled level through a 1 TH inductor, a DC short that is open in the AC
   sweeps, and the operating point converges at every corner.

4.6 Bench reference below ground during the supply ramp
   The bench's 10 uA reference is an ideal current source drawn from a pMOS
   diode. While the supplies ramped from zero the diode could not carry it,
   and ref_gate was pulled to -1.3 V, where the deck stopped with "timestep
   too small" 0.14 us in. Latches also resolved at random during the ramp.
   The whole-macro benches now start from the operating point in power-down
   with every supply up. That operating point needs a DC path on nodes that
   only off devices and the resistor models' internal nodes reach, so the
   harness sets rshunt to 1 Tohm.

4.7 Hot wire on a negative resistance
   With no current in power-down, the operating point of the wire model
   found a second solution with the rise at -4400 K and a negative
   resistance, which ran away 0.7 us after power-down release. The rise is
   now limited to -50 to 500 K inside the resistance.

4.8 Stops at controller edges with 1 ns ramps
   The deck still stopped with "timestep too small" at some controller
   edges, with no device named, depending only on the step sequence before
   the edge (a change of the stop time moved the stop). With 5 ns ramps on
   the bench's core drivers the same cases ran through and took fewer time
   points.

4.9 Sink steering latch
   The sinks' make-before-break latches had stack nodes that were kicked to
   -0.15 V at every sense edge. The switch gates are now driven directly by
   the level shifter's complementary outputs, whose latch raises one output
   before the other falls, and one enable gate per sink type sits at the
   top level. The macro lost 82 MOS instances.

4.10 Offset pump deck stopped at tt
   The offset_pump deck ran at ss_cold and ff_hot but stopped at tt with
   "timestep too small" at node pd, at a blank edge 72 us in, also with 100
   Newton iterations, rshunt, 5 ns blank edges or a 20 ns maximum step. pd
   reached the gm and the integrator through 1 kohm from the bench source
   and only gates hang on it, so the gates' coupling at the blank edges
   moved it. Through 100 ohm, about a buffer's output resistance, the run
   reaches its end and reads 4.2 mdeg/mV.

4.11 The rise limit that removed the wire's signal
   The limit of 4.7 was first written with limit(), which reads 0 in an
   ngspice B-source, so the wires kept their ambient resistance and the
   loop runs at tt stayed on the 47-degree reference with the integrator
   drifting by the same step under either reference. The clamp is now
   max(min(rise, 500), -50).

4.12 Why a stopped step never recovers
   When a time point fails to converge, ngspice's transient loop cuts the
   step by eight and tries again without restoring the last accepted
   solution. Its built-in devices start the retry from their own stored
   states, but the OSDI devices (every PSP transistor and rsil resistor of
   the kit) evaluate at the previous Newton iterate, which after a failed
   attempt of 100 iterations lies far from the circuit's state. Every retry
   starts from there, so the step falls to 1.25e-18 s whatever its size.
   This was read from ngspice's transient and OSDI load code, not measured
   inside ngspice. The first failure is therefore what must be avoided,
   and anything that lengthens the steps where the circuit moves fast and
   nonlinearly invites it. With the loop deck's settings and reltol 1e-3,
   trapezoidal integration, vntol 1e-5 with abstol 1e-10, or gmin 1e-10,
   the run stopped during the gm's start-up 1.1 us after power-down release
   (or, with gmin, at the first edge). The same stop came with the
   controller replaced by PWL sources, with the sinks disabled, with blank
   held low, and with 1 nF on each supply, so neither the co-simulation
   nor the wires nor the supply is the cause. The stop is where the gm's
   boosters take hold and its outputs rise from 0.17 to 1.7 V in about
   50 ns. With reltol 1e-4 the same decks run through, so the loop decks
   keep it.

4.13 Chopper stack nodes at -0.7 V
   At the reference edges chop moves without blank, and the chopping gate
   that turns off left the stack nodes of the short's NAND gate (ns, ns2)
   cut off on both sides: its channel charge pulled them to -0.68 V, and at
   the blank edges the NAND gates of the chopping switches reached -0.26 V.
   Of three loop runs of commit 8451aef, two stopped with "timestep too
   small" at the 47-degree reference edge (46 degrees at tt after 20
   periods, 45 degrees at ff_hot after 8) and one at a blank edge (45
   degrees at tt after 17). Each stack node now carries a pMOS gate of
   about 40 fF, and a 47 us window at tt keeps them above -0.06 V. MIM
   capacitors were tried first: their 55 mohm series resistance joined two
   floating nodes in the stability bench's static chopper copies, the
   operating point there came out as NaN and the bench ran past its time
   limit. With them the noise bench's operating point at ss_cold also found
   another solution of the gm, its outputs at 0.31 V, and its noise still
   met the row. The noise bench now prints no figure when the gm's output
   common mode lies more than 0.3 V from vdda - 1.05 V. With the pMOS
   gates the stability bench's operating point at ss_cold still fell back
   to the transient one and found its gm replicas in another state (a CMFB
   margin of 414 degrees, which met the row); with rshunt at 1 Tohm, as the
   whole-macro harness has it, it converges and reads 65.3 degrees.

4.14 Step doubling through a controller edge
   At commit 601f0f2 the 44-degree loop run at tt stopped with "timestep
   too small" 18.54 us in, in CI and again outside it, at the slot boundary
   where sense, chop and blank move together. Through the 5 ns ramp of the
   bench's core drivers the step doubled from 0.25 to 1 ns while the level
   shifters' inputs were still below threshold. The next step of about
   2 ns crossed the shifters' flip, and the failed point never recovered
   (4.12). benches/events.py now adds corners every nanosecond through each
   ramp, so the step there is at most 1 ns. The same deck then ran through
   that edge, and a 45 us window at 45 degrees took 4,680 time points
   instead of 4,460 in the same CPU time.

4.15 Extracted gm and integrator in the block decks
   With the drawn gm, chopper and integrator all taken from their
   extraction, the wake-up and supply decks at tt reached their end (317.5
   us and 352.8 uA, 1,632 and 1,673 s of transient analysis time on a loaded
   machine, against about 1,100 s on the schematic), but the offset pump and
   stability decks ran past their 30 and 40-minute limits. Both used the
   default sparse solver; with KLU the offset pump deck still ran past 21
   CPU minutes, against about 11 with only the chopper extracted, and was
   stopped. KLU turned out worse on these two decks: with only the chopper
   extracted the offset pump deck ran past its 30 minutes with it (4.65
   mdeg/mV in about 11 CPU minutes without), and the stability deck's
   operating point found the gm replicas in the other state of 4.13 (a
   CMFB margin of 414 degrees, the replica's common mode 570 mV off), so
   both decks keep the default solver. The integrator's extraction holds 408 MIM units, each with its
   own series resistor and node, and the gm's 81 resistor segments on the
   kit's r3_cmc model. With the gm and chopper extracted and the integrator
   a schematic, the offset pump deck still ran past 17 CPU minutes, and the
   wake-up deck at ff_hot stopped with "timestep too small" at the gm's
   turn-on, 5.45 us in. heiss_phase.toml now takes only the chopper from
   its extraction; the two open layout keys are in signoff/pending. The
   integrator's bottom-plate and wiring loads moved from its schematic,
   where LVS refuses them as ideal elements, to cells/heiss_phase.spice and
   to the benches that hold the integrator.

4.16 Turn-on of the extracted gm
   The ff_hot stop of 4.15 lay in the 50 ns in which the gm's outputs rise by
   about 1.5 V, where the step had grown to several nanoseconds. Corners
   every 10 ns for 2.5 us after power-down release (benches/events.py) let
   the same deck run through its first 8 us in 1,875 time points.

4.17 Offset pump deck stopped at ss_cold_3v6
   With the transconductor of commit 0d3242b, make crossed saw the
   offset_pump deck stop with "timestep too small" at node pd, at the blank
   edge 270 us in, at ss, -20 C and 3.6 V. The same corner ran through with
   each of that commit's three changes alone, and with all three and the
   top sources drawn as 39 fingers of 8 um, so the stop came from the
   numbers of the drawn geometry, not from a node of the gm leaving the
   rails. The deck's pd net had no wire load, while the macro puts 150 fF
   of estimated wiring on it. With that load in the deck the four crossed
   corners read 4.01 to 4.86 mdeg/mV.

5 Controller
============

5.1 Overrange with a fixed first reference
   The first counted period always takes the 43-degree reference, so a loop
   stuck high counts N - 1, never N. overrange is flagged at 0 and N - 1.

5.2 Unknown-output test in Icarus
   Icarus's $isunknown returned 1 for a concatenation of scalars that held
   only 0 and 1, which counted every sample as unknown. The bench uses a
   reduction XOR against x instead.

5.3 Blank on the sense edge
   To save a switching instant at every slot boundary, blank rises on the
   clock edge that moves sense and chop. The sinks then steer from the fast
   edge of the sense level shifter while the chopper opens from the slow
   edge of the blank one. In a 16 us run at tt (commit a93fcb6), at three
   slot boundaries, the gate of the newly selected chopping path turned on
   for 0.2 to 0.8 ns before blank closed both paths, and the sinks began to
   steer up to 0.6 ns before both chopping switches were off. That is the
   skew that DR-3 blanks out, now below a nanosecond. Putting blank a tick ahead of each sense edge
   again (strobe at tick 1346) removed it, but every long run at tt then
   stopped with "timestep too small" at one of the lone blank edges within
   26 us, in both step sequences tried, so the shared edge stays. The
   residual skew is open and is seen only through the loop rows.

6 Loop model
============

6.1 Sense heating taken as its mean square
   The model heated each wire by the mean square of its two sense states,
   on the grounds that sense alternates 15 times faster than the drive. The
   wire's pole lies close enough to the sense clock that its rise ripples by
   several tenths of a kelvin from slot to slot, and sense demodulates that
   ripple, so the model read 0.45 degrees high against the loop runs of
   commit 8451aef at tt. Each wire is now heated sample by sample and its
   rise is carried from period to period, which also gives the history of
   the polarity that the traces show (doc/run_record.rst, section 3.4).

6.2 Code 32 taken as the nominal current
   The model took each sink's current from its code with code 32 as
   nominal, but the sinks draw 1.3 to 2.5 % more there over the corners,
   and the trimmed codes 27 and 30 come out 2 % low in the model. The
   currents now come from benches/sinks.spice at the corner.

6.3 Bias currents that follow the drive
   The model took every current as steady. While the drive is off the
   drive sinks dump their current into vdda, and the harness's reference
   mirror, with its input device on an ideal supply and its output device
   on vdda, lowers the reference current by about 0.23 % with the 1 mV that
   vdda sags. The sense currents, and Gm through its bias, follow, so the
   residual baseline moves with the drive. The model now takes that step
   from benches/sinks.spice, which copies the harness's supply. The step
   was the bench's, not the macro's: a reference drawn from a supply that
   does not sag with vdda. From commit 4e4171b on, the mirror's input side in
   the harness and in benches/sinks.spice follows vdda, the model bench reads
   a step of about -14 ppm instead of -2257 ppm, and model_curve at ss_cold
   and ff_hot falls from 2.03 and 1.40 to 0.26 degrees. The loop runs of
   section 3 of the run record were made before it.
