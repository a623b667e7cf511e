=========================================
heiss-phase design review of the plan
=========================================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements, the plan, the locked limits and the tool notes. A
second reading of the plan and the specification added DR-15 to DR-18, a
reading of the first circuit's netlists and benches added DR-19 to DR-22,
its failure notes added DR-23, the drawn integrator added DR-24, the
crossed corners added DR-25 and DR-26, the noise row at the ends of the
supply and temperature ranges added DR-38, and the loop's noise sources
added DR-39. A review of the built macro at commit 5df6245 added DR-27 to
DR-32, and a review of the plan's change for DR-27 added DR-33 to DR-37.
DR-39 and DR-32 are the same fault, found twice. The table below keeps each
finding with its failing case, its severity, the fix and the test or run
that covers it. "Pending" names the part of the project that will carry the
test and stands in signoff/pending until then, under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A polarity that alternates with the period locks onto the 1010 pattern
       near 45 degrees; 0.1 % of D1/D2 mismatch reads 45.000 degrees from
       44.7 to 45.3 degrees.
     - Serious
     - One polarity bit per reference, flipped on each use of that reference
       (rtl/heiss_ctrl.sv).
     - phase_error_mismatch (8 samples at 45.3 degrees, 3.0 V); the controller
       bench checks the polarity of every period against its own model.
       The model bench's pairing_deg sweeps 44.5 to 45.5 degrees with
       0.1 % of drive mismatch and 100 uV of gm offset: 0.004 degrees with
       the per-reference polarity, 0.29 degrees with one that alternates
       with the period.
   * - DR-2
     - The drive steps the gm input common mode by 0.23 to 0.35 V; body
       effect moves Gm by 0.1 to 0.2 %, read as 0.2 to 0.45 degrees with the
       residual baseline.
     - Serious
     - Input pair with its bulk on its own sources (isolated wells in
       layout; their diodes are left out of the simulated netlist),
       regulated cascodes that follow the common source node, cascoded
       tail; sense sinks of at least 10 Mohm.
     - gm_delta row (benches/gm_dc.spice), pending at 118 to 254 ppm;
       sense_rout row (benches/sink_rout.spice); phase_error at ss_cold and
       ff_hot, pending with the loop.
   * - DR-3
     - With a polarity change at tick 0 one sense edge goes missing, and
       steering-to-chopper skew leaves 0.016 to 0.019 degrees per ns.
     - Serious
     - Blanking around all 30 slot boundaries, tick 0 included: the chopper
       opens and the gm outputs are shorted.
     - phase_error at every corner; the controller bench checks every blank
       pulse. The loop model has no skew figure yet. blank now rises
       on the sense edge, and the chopper opens within a nanosecond of the
       sinks' steering (failure note 5.3); that residual skew is open.
   * - DR-4
     - 100 pC at psi + 90 degrees on 100 pF is 1.0 V per side at ff_hot.
     - Serious
     - C_int of 150 pF per side, since raised to 250 pF (DR-22).
     - The loop bench prints the peak swing of each integrator side at every
       corner (integrator_swing rows, pending with the loop).
   * - DR-5
     - The bench's 10 uA kept flowing into iref in power-down.
     - Serious
     - A series switch opens iref in power-down; the bench reference is a
       pMOS on vdda whose current counts.
     - pd_current at ff_hot; the planted fault that drives the switch with
       the wrong polarity must fail it.
   * - DR-6
     - At twice the pole the phase leaves the 43 to 47 degree range, the
       integrator rails and the count reads 47.000 degrees unflagged.
     - Serious
     - Reference delays are run-time inputs; overrange is flagged when no
       decision, or every one, selected the 47-degree reference.
     - The controller bench's all-zero and all-one cases; model_curve
       (model bench), each point on its own 4-degree pair.
   * - DR-7
     - The OTA offset across the virtual grounds leaks through the gm output
       resistance without being chopped: 1 mV reads 0.10 degrees at 3 Mohm.
     - Serious
     - Cascoded gm outputs of at least 100 Mohm.
     - gm_rout row (benches/gm_dc.spice); the ota_offset_pump row, which
       includes the leak (DR-19); phase_error_mismatch.
   * - DR-8
     - 18 loop runs of 20 minutes each did not fit the CI time.
     - Serious
     - The master clock runs inside the co-simulation, so only controller
       output edges reach ngspice; the loop runs 34 periods; 13 loop runs
       in CI.
     - The CPU time of the long decks, recorded in the run record. Not
       closed: a phase generator and sinks without weak nodes, fewer
       devices, trtol 20 and a start from power-down brought a
       drive period from about 800 s to about 180 s of CPU at tt, against
       45 s, so one loop run takes about 95 minutes and the loop rows are
       pending.
   * - DR-9
     - Counting 32 decisions from a 43-degree start reads 0.115 to 0.125
       degrees off.
     - Minor
     - n47 counts the references integrated in periods 2 to 33.
     - phase_track; the controller bench compares n47 with its model.
   * - DR-10
     - A strobe one tick before the period end left no time to resolve and
       capture.
     - Minor
     - Strobe at tick 1416, dout through two flops before tick 0.
     - Loop bench; controller bench.
   * - DR-11
     - A strobe on a reset integrator can leave the latch metastable and pick
       the first reference at random.
     - Minor
     - Strobe held low during reset; reference and polarity bits reset.
     - logic_reset, with dout unknown until the first strobe.
   * - DR-12
     - The 0.05 degree rounding line holds only within 0.055 degrees of a
       tick.
     - Minor
     - The model prints the rounding of its computed delays.
     - The model bench prints each delay, its falling tick and its
       rounding: -0.104 and -0.059 degrees at ticks 541 and 558, and
       0.084 degrees of tracked phase (rounding_deg), over the line.
   * - DR-13
     - 2 Rs of 3.6 kohm at 50 uA a device gives 12.3 to 12.7 nV/rtHz.
     - Minor
     - 2 Rs of about 2.2 kohm and 55 uA a device.
     - gm_noise; supply_current.
   * - DR-14
     - A switch across each C_int ties a virtual ground to an output, two
       common-mode targets, for two periods.
     - Minor
     - Superseded by DR-15.
     - wakeup.
   * - DR-15
     - Shorting C_int to 0 V in reset loses the 0.5 to 0.8 V it carries in
       operation; refilling 120 pC per side costs about 8 degrees per lost
       microsecond at ff_hot.
     - Serious
     - Reset leaves C_int connected and joins the two virtual grounds with
       one switch and the two OTA outputs with another, so only the
       differential charge is cleared.
     - wakeup (both common modes within 1 % before the first decision);
       benches/integrator_tran.spice shows a 5.6 mV step at reset release
       and 25 ns settling at tt.
   * - DR-16
     - Integrating from tick 0 but deciding at tick 1416 leaves 23 ticks of
       baseline out of each decision: 0.5 degrees at ss_cold over 32
       periods.
     - Serious
     - int_rst is released at tick 1416 of the second period, so every
       integration window runs from one decision to the next.
     - phase_error at ss_cold and ff_hot; the controller bench checks the
       release tick.
   * - DR-17
     - An unpaired use of a reference leaves +-44/1440 of the gm offset:
       6.8 degrees of integrator state for 2 mV at ss_cold.
     - Serious
     - The sense pattern repeats in the second half period instead of
       inverting, so a constant offset integrates to zero in every period.
     - The controller bench sums sense times ref over every period;
       phase_error_mismatch.
   * - DR-18
     - ref, level-shifted before the XOR, always falls then rises in a
       period, so shifter skew changes its duty: 0.019 degrees per ns at
       ss_cold, unpaired.
     - Serious
     - The controller forms chop = sense XNOR ref and the macro shifts that
       one signal. With the repeated sense pattern, the chop edges at a
       reference's two edges flip direction between two uses of that
       reference, so shifter skew pairs out.
     - The controller bench checks the edge direction at every use.
   * - DR-19
     - During blank the short across the gm outputs reset their 1.1 pF to
       the middle of the two virtual grounds; each reconnection drew
       C * Vos / 2 of OTA offset with the same sign whatever chop, sense or
       polarity, 68 mdeg of tracked phase per mV at tt (0.074 degrees per
       mV in the review's estimate).
     - Serious
     - No capacitor on the gm outputs: the gm's CMFB is compensated by a lag
       on five sixths of each output sink, so about 20 fF a side remains.
       The short's gate waits for both chopping gates and they wait for it,
       so the short never joins the virtual grounds through a switch.
     - ota_offset_pump row (benches/offset_pump.spice): 4.2, 4.5 and
       4.1 mdeg per mV at tt, ss_cold and ff_hot against 8, the leak through
       the gm output resistance included; cmfb_phase_margin;
       phase_error_mismatch, pending with the loop.
   * - DR-20
     - Each decision window runs from a strobe at tick 1416 to the next, but
       sense x ref summed to zero only over ticks 0 to 1439, so every window
       held +-44 ticks of gm offset: 0.13 degrees per mV.
     - Serious
     - The strobe rises at tick 1347, one tick after the blank of tick 1344
       has closed, so the unblanked ticks from the strobe to the period's
       end hold 45 ticks of one sense sign and 46 of the other.
     - The controller bench sums sense x ref outside blank over every
       decision window, with loop-model and random decisions, and fails
       above two ticks; the largest sum is two.
   * - DR-21
     - The co-simulation delay of 2 us put the strobe of tick 1416 after the
       controller had sampled dout, so the loop bench ran with one more
       period of latency than the silicon: a forced dout read n47 = 30
       instead of 31.
     - Serious
     - The strobe at tick 1347 reaches the comparator about 57 ticks before
       the controller samples dout, inside the same period.
     - cosim_latency row (benches/latency.spice): dout forced high from the
       first strobe must read n47 = 31; the old timing reads 30.
   * - DR-22
     - A residual baseline of -12.2 mV at ff_hot with Gm 0.265 mS and 565
       ticks to the peak puts 131 pC on C_int, 0.97 V per side on 135 pF
       (150 pF at bcs).
     - Serious
     - C_int of 170 pF per side at first. The loop run at ff_hot then
       swung 1.14 V per side: with the strobe at tick 1347 the ramp to the
       reference edge is 611 unblanked ticks, not 565. C_int is now 250 pF,
       225 pF at bcs, for about 0.77 V (doc/failures.rst 2.6).
     - integrator_swing rows at every corner, printed by the loop deck,
       pending while the loop does not finish in CI.
   * - DR-23
     - The gm's regulated-cascode boosters are feedback amplifiers. Their
       loop oscillated in transient until 0.25 pF was placed on each
       booster output, and no bench showed its margin at any corner.
     - Serious
     - No change to the circuit. The stability bench opens each booster at
       its output with two gm replicas, with the integrating and with the
       blanked load.
     - booster_phase_margin_int and booster_phase_margin_blank rows
       (benches/stability.spice), at least 45 degrees on each side: 81.6,
       82.5 and 80.7 degrees integrating, 81.5, 82.6 and 80.2 degrees
       blanked at tt, ss_cold and ff_hot (signoff run at commit 0d3242b).
   * - DR-24
     - The two C_int of 250 pF are 0.333 mm² of MIM. The kit's DRC deck
       recommends at most 0.1748 mm² of MIM on a whole chip (MIM.gR), and
       the drawn integrator alone has 0.335 mm². The 165 pF of DR-22's
       first fix would still need 0.22 mm².
     - Serious
     - Open. The swing rows fix the charge per volt, so C_int can only
       shrink with the charge that reaches it: a current divider at the gm
       output or a lower Gm, each weighed against gm_noise and the swing
       rows, or a denser capacitor for part of C_int. DR-27 puts the
       cause in the residual baseline and replaces these options.
     - drc of signoff/integrator.toml (MIM.gR), pending with this reason.
   * - DR-25
     - At ff, 85 C and 3.6 V with rsil and cmim at wcs the gm's resistors
       lower Gm to 0.234 mS and leave the top source XMP1 with 0.14 V across
       it while the drive is off. The gm noise reads 14.55 nV/rtHz against
       12, and the Gm change 961 ppm against 100.
     - Serious
     - Booster loads on vref and top sources of 312 um (DR-38): 11.27
       nV/rtHz. The Gm change, 410 ppm, is open.
     - make crossed (doc/run_record.rst, section 8), outside CI; pending as
       crossed_gm_delta.
   * - DR-26
     - At ss, -20 C and 3.0 V with rsil at bcs the offset pump reads 10.66
       mdeg/mV against 8. Runs with only rsil or only cmim at bcs put the
       rise on the gm's resistors, not on the integrator's state.
     - Moderate
     - The booster loads' gate moved from pb, whose rsil drop set the
       pair's Vds (0.19 V here), to vref (DR-38): 4.10 mdeg/mV.
     - make crossed, outside CI, with the offset pump deck of commit
       1c30e66.
   * - DR-27
     - Rp (rsil) follows the sheet's spread and its 3100 ppm/K, while the
       wire rises 4000 ppm/K. With the tt codes held the residual baseline
       at the gm input is -12.0 mV at ff_hot and +9.2 mV at ss_cold,
       against 0.03 mV at tt, and its triangle on C_int is why C_int grew
       to 250 pF (DR-22, DR-24).
     - Serious
     - Open. Ib * Rp must not depend on the rsil sheet and must follow the
       wire's coefficient, for example with B and C biased from a voltage
       across an rsil resistor, so that the tt codes hold at every corner
       and C_int shrinks to what the signal needs.
     - Pending as baseline_corners. No row holds the residual baseline at
       every corner yet (the trim bench prints it at tt only); the swing
       rows and MIM.gR of the drawn integrator stay pending with it.
   * - DR-28
     - One count in 32 periods is 0.125 degrees, so model_agreement passes
       counts one apart and fails counts two apart whatever the real gap.
       With the loop model on both sides and one side shifted, a
       0.20 degree gap passed at 54 % of the phases from 44 to 46 degrees.
     - Serious
     - Open. Compare a figure finer than one count from the same runs, such
       as the count corrected by the integrator's end state, with a test of
       the estimator on a case with a known answer.
     - Pending as agreement_estimator. model_agreement, itself not measured
       in CI, still compares counts.
   * - DR-29
     - The comparator's input pair (60 um x 2.5 um) takes channel charge
       from int_p and int_n at the strobe and returns it at precharge. The
       output common mode steps from 1.655 to 1.513 V and then to 1.838 V at
       tt, about 0.55 pC on 4 pF, so the swing rows at tt (about 0.2 V)
       read this kick rather than the integration (0.026 V a side).
     - Serious
     - Open. Less kickback at its source, for example a smaller pair behind
       a preamplifier or an isolating stage. A smaller C_int (DR-27) makes
       the kick larger.
     - Pending as comparator_kick. The comparator bench prints the
       differential kickback at its own pins (comp_kickback_mv), not the
       common-mode step at the integrator outputs.
   * - DR-30
     - During int_rst the gm's baseline current (about 3.2 uA at ff_hot)
       flows through the reset switches. At release int_p - int_n is
       -3.2 mV at ff_hot, 0.19 of one count's step, and 0.4 mV at tt, while
       the loop model starts from zero.
     - Moderate
     - Open. Hold the chopper open and the gm outputs joined during reset,
       or give the model the release state.
     - Pending as release_state; model_agreement.
   * - DR-31
     - At ff_hot the folding cascodes XMC1 and XMC2 keep 0.21 to 0.27 V
       with the drive on, and gm_dc is a DC bench that sees the boosters'
       gain at DC rather than at 139 kHz. A transient probe read the gain
       per slot -870 +- 550 ppm apart between drive on and off, about
       0.19 degrees if real, where gm_dc reads 258 ppm.
     - Serious
     - Open. A transient gm bench with the sense-chopped input, blanking
       and both drive common modes, comparing the charge per slot, and
       headroom for the folding cascodes and the top source (DR-25).
     - Pending as gm_step_transient. gm_delta still comes from gm_dc and
       is missed (pending).
   * - DR-32
     - The sense sinks' current noise at 9.26 kHz is about 41 nV/rtHz
       across one sink's load at tt, flicker-dominated, against the gm's
       10.1 to 11.7 nV/rtHz. Each sink mirrors its own reference, so A, B
       and C add about 40 nV/rtHz, and the resolution estimate becomes
       about 1.8 mdeg at tt and 2.2 mdeg at ss_cold against 3 (stretch
       1.5).
     - Moderate
     - Open. Design the sense and drive current chains for noise at the
       drive frequency, and let the model take every source that reaches
       the integrator, each from a .noise at the corner.
     - Pending as front_noise_row (a row of the front end's current noise
       at the gm input at 9.26 kHz, at every corner) and as
       resolution_sink_noise (DR-39).
   * - DR-33
     - An SC CMFB shared once a drive period, one of the plan's levers for
       the loop's cost, would need about 1.1 ms to settle a 0.2 V kick,
       against 50 us for cm_settling, and could not settle the outputs
       within wake-up. The wake-up bench judges settling against its own
       level at 420 us, so it would not see a slow drift.
     - Serious
     - The once-a-period share was not adopted. The integrator shares at
       every blank, and the wake-up bench is to judge settling against the
       settled value.
     - cm_settling (benches/stability.spice); wakeup. Pending as
       wakeup_settled_value while the wake-up bench compares with its last
       sample.
   * - DR-34
     - A separate reference for B and C, one fix for DR-27, puts its own
       noise on the integrator at full scale. A Delta-Vbe cell at 10 uA a
       branch gives about 12 nV/rtHz at the gm input, and a forcing pair of
       20 um2 about 95 nV/rtHz at 9.26 kHz (estimates).
     - Serious
     - Open with DR-27. Every reference's noise at the gm input at
       9.26 kHz is budgeted within the front-end noise row of DR-32, by
       current and device area, and taken by the model; or one reference
       is kept and the rsil dependence removed another way.
     - Pending as reference_noise, with baseline_corners and
       front_noise_row.
   * - DR-35
     - The plan's C_int of 60 pF: at ff_hot with cmim at bcs, 3 mV of
       baseline and the signal put 0.91 V on each side with the state at the
       strobe. With about 1.2 mV sigma from the sinks and mirrors and 2.3 mV
       from a 20 um2 forcing pair, one sample in eight would likely reach
       3.8 mV.
     - Serious
     - Open with DR-27. C_int at most 80 pF a side, and the baseline's own
       offset within 0.5 mV sigma. The stability bench's integrating load,
       fixed at 250 pF, follows C_int, and the gm CMFB's margin is shown
       with it (about 47 degrees estimated at ss_cold with 60 pF).
     - Pending as cint_80pf (C_int is 250 pF today); the swing rows and
       phase_error_mismatch, pending with the loop.
   * - DR-36
     - The harness's vdda sags 1.0 mV in the drive-off half, and the A
       chain moves 13.3 ppm/mV. On one reference only the residual baseline
       is modulated; with B and C on another, 13 ppm of Ia * Rw remains,
       about 0.02 degrees, which no budget line covers.
     - Moderate
     - Open with DR-27. Each reference path at most 1 ppm/mV at 9.26 kHz,
       and a budget line for it.
     - Pending as reference_supply.
   * - DR-37
     - The measured cost levers reached 5.8 million instance-iterations a
       drive period only with the once-a-period CMFB that DR-33 removes,
       about 7.7 million without it, against the 4.5 million at which the
       loop runs fit CI on 8 cores.
     - Serious
     - Open. Keep 4.5 million as the budget and find the rest in shorter
       switching chains and fewer instances. The loop rows stay out of CI
       until a run fits, and 2 cores stay a recorded risk.
     - Pending as loop_cost. A loop run costs 15.1 million at tt (run
       record, section 3.6), and the loop rows are pending as not measured
       in CI.
   * - DR-38
     - ss or tt devices at 85 C: gm noise 12.53 and 12.05 nV/rtHz against
       12, mostly from the pair's bulk on cn.
     - Moderate
     - Pair bulk on its own sources, booster loads on vref, wider top
       sources.
     - gm_noise_range row.
   * - DR-39
     - The model's resolution counts the gm's noise only; the sinks' current
       noise, demodulated too, is larger, and with it resolution_stretch is
       missed.
     - Moderate
     - Open: a sink-noise term in the model (DR-32).
     - Pending as resolution_sink_noise.

2 Cases checked and not adopted
===============================

The plan's own list stands: a strobe at tick 180, a one-tick sense blip,
a sense clock delayed by 16 ticks, and a matched chopper path without
blanking were each weighed against the adopted fixes and set aside.
