==========================
heiss-phase loop model
==========================

1 Model
=======

The loop model (model/) follows the readout one drive period at a time, on a
grid of eight samples a tick. It takes its block figures from decks that the
model bench simulates at the same corner, and it prints the resolution, the
phase-versus-frequency curve and the error terms of the tracked-phase
budget.

The bench wire follows R = R0 (1 + alpha (T_ambient + rise - 27 C)) with one
thermal pole. Each wire's rise is solved in every sample from the current
that it carries there: its drive pulse, its own baseline sink and sink A in
the sense state that sends A through it. With I2R feedback the rise relaxes
exponentially in each sample, and model/wire.py solves each sample exactly.
The thermal pole lies near the fifteenth subharmonic of the sense clock, so
the rise ripples by several tenths of a kelvin from slot to slot in step
with the sense clock, and the sense clock demodulates that ripple along with
the signal. A period starts from the rise that the previous one left. Where
two periods of the same polarity follow each other, the last slot of the
one and the first of the other heat the same wire, and at 45 degrees the
second period's step of int_p - int_n falls by about a tenth of a count.

The gm input is v(s1) - v(s2) from the sink currents, the wire resistances,
the bench's 0.5 ohm bonds and the rsil baseline resistors. The sink currents
are measured at the corner through the loop bench's own reference mirror and
supply. While the drive is off the drive sinks dump their current into vdda,
whose 0.2 ohm source resistance then drops it by about 1 mV, and the bench's
reference current follows vdda. Every bias current therefore falls by
bias_step (about 0.23 %) for the drive-off half of each period: the sense
currents scale by 1 + bias_step there, and Gm by 1 + gm_bias_gain times
bias_step. Sink A moves each wire's lower end by about 56 mV at every sense
edge. A drive sink that is on answers such a step with a current of
drive_step per volt, which returns with the time constant drive_recovery
(about 150 ns) and so outlasts the blank.

The chopper multiplies the gm output current by sense and reference and is
open for the two blanked ticks of every slot. Gm takes its drive-on value in
the first half period and its drive-off value in the second. The integrator
adds this charge from the strobe of the second period, each side moving by
the charge over C_int, and the comparator decides at tick 1347 against C_int
times half its offset. The controller's rules are kept exactly: the first
counted period takes the 43-degree reference, each reference flips its own
sense polarity on every use, and the tracked phase is 43 + 4 n47 / N
degrees.

A reference at phase phi is the square wave that nulls the loop's own
demodulated charge for the bench wire at phi, with the ideal readout and the
wires in the state that a loop settled on that reference leaves, which
alternates the polarity. The delays are then rounded to the 0.25-degree
tick, as the controller takes them.

Noise is referred to the gm input: the gm's density from .noise at
138.9 kHz (the mean square of its drive-on and drive-off values) and the
thermal noise of both wires and both rsil resistors. It is taken as white
while the chopper is closed, and divided by the phase slope of the
demodulated charge. This is an estimate from .noise, since ngspice has no
periodic noise analysis.

2 Model bench
=============

The bench `model` (command `python3 -m model.bench`) composes each deck below
with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, runs it in
ngspice, and reads its figures from the log. A missing figure, an ngspice
error line or a non-zero exit stops the bench with an error.

The decks and the figures that the model takes from them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Deck
     - Figures
     - Use in the model
   * - benches/gm_dc.spice
     - gm_ms, gm_on_ms, gm_rout_mohm
     - Gm with drive off and on, gm output resistance
   * - benches/gm_bias.spice
     - gm_bias_gain
     - relative change of Gm over that of its bias current
   * - benches/noise.spice
     - noise_off_nv, noise_on_nv
     - gm input noise at 138.9 kHz
   * - benches/comparator.spice
     - comp_offset_signed_mv, comp_errors
     - comparator threshold (zero wrong decisions required)
   * - benches/model_parts.spice
     - rp_ohm, cint_pf
     - rsil baseline resistor and C_int at the corner
   * - benches/sinks.spice
     - sink_d1_ma to sink_c_ma, bias_step_ppm, drive_step_us,
       drive_recovery_ns
     - sink currents at the trim codes with the drive on, relative change
       of sense current A with both drive sinks dumping into vdda, and D1's
       current after a 56 mV step of its output

The rsil and C_int sizes are read from cells/heiss_phase.spice and
cells/integrator.spice, and the trim codes from benches/trim.spice.

The bench `agreement` (command `python3 -m model.agreement`) runs the same
block decks, then the whole-macro loop deck at 45 degrees with the same
header and netlist. It reads n47 from the loop deck, runs one model
conversion of 32 periods from reset on the reference ticks of the
co-simulation wrapper (541 and 559) with the comparator threshold at zero,
and prints both tracked phases and agreement_deg, their difference. An
unfinished conversion, an overrange flag or a count that is not a whole
number from 0 to 32 stops it with an error. The loop deck needs about an
hour, so in CI the bench stops at its limit. At tt (commit 0d3242b) it read
n47 = 16 on transistors and 15 in the model, 0.125 degrees apart.

3 Figures
=========

The bench prints the figures below, one `name = number` line each. Every
tracked-phase figure uses the rounded delays unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - resolution_mdeg
     - Noise of the tracked phase at OSR 16384, rms, at 45 degrees, from the
       noise of section 1, without the sinks' current noise (section 5)
   * - curve_error_deg
     - Worst error of the tracked phase at OSR 16384 from atan(f_drive /
       f_pole), 0.5 to 2 times the pole in 201 steps, each point on the
       4-degree pair around its nearest whole degree, comparator offset of
       either sign
   * - curve_error_short_deg
     - The same over 32 periods
   * - tracked_error_deg
     - Worst error over 32 periods from reset, 44 to 46 degrees in 0.01
       steps, every error term included
   * - psi43_deg, psi47_deg
     - Reference delays, before rounding
   * - fall43_tick, fall47_tick
     - Falling ticks of the rounded delays
   * - rounding43_deg, rounding47_deg
     - Rounded less exact delay
   * - quantization_deg
     - Worst error over 32 periods, 44 to 46 degrees, exact delays, no other
       error term, every period from the wires' alternating starts
   * - rounding_deg
     - Worst long-run shift from the rounding, 43.5 to 46.5 degrees
   * - gm_step_deg
     - Long-run shift at 45 degrees from the Gm change with the drive's
       common mode, times the residual baseline
   * - bias_step_deg
     - Long-run shift at 45 degrees from the bias currents' drop while the
       drive is off, through the sense currents and Gm
   * - recovery_deg
     - Long-run shift at 45 degrees from the drive sinks' recovery after
       each sense edge
   * - history_deg
     - Worst shift of a conversion of 16384 periods, 43.5 to 46.5 degrees,
       from the wires' rise carried from period to period, against every
       period from the alternating starts
   * - comparator_deg
     - Shift over 32 periods from the comparator offset
   * - pairing_deg
     - Worst shift over 1024 periods, 44.5 to 45.5 degrees, from 0.1 % of
       drive mismatch and 100 uV of gm offset
   * - ota_leak_mdeg_per_mv
     - Tracked phase per mV of OTA offset, from the leak through the gm
       output resistance only
   * - long_error_deg
     - Worst error of a conversion of 16384 periods, 43.5 to 46.5 degrees
   * - swing_v
     - Peak integrator swing per side over 32 periods at 45 degrees
   * - baseline_mv, signal_mv, phase_slope_uv_per_deg
     - Sense-demodulated gm input: mean, fundamental and phase slope
   * - rise_mean_c, rise_ripple_c, thermal_noise_nv
     - Wire rise and the wires' and rsil's noise density
   * - sink_d1_ma to sink_c_ma, bias_step_ppm, gm_bias_gain, drive_step_us,
       drive_recovery_ns
     - The block figures of benches/sinks.spice and benches/gm_bias.spice

4 Results
=========

The figures below come from the model bench in ``signoff run
signoff/heiss_phase.toml`` at commit 0d3242b, one run a corner on the
schematic block netlists with the drawn chopper's extraction, with the trim
codes of benches/trim.spice held at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - resolution_mdeg (row: 3, stretch 1.5)
     - 0.413
     - 0.464
     - 0.375
   * - curve_error_deg (row: 0.25)
     - 0.244
     - 0.250
     - 0.256
   * - curve_error_short_deg
     - 0.271
     - 0.368
     - 0.276
   * - tracked_error_deg
     - 0.150
     - 0.150
     - 0.150
   * - long_error_deg
     - 0.133
     - 0.129
     - 0.125
   * - quantization_deg
     - 0.095
     - 0.095
     - 0.105
   * - rounding_deg
     - 0.084
     - 0.084
     - 0.084
   * - history_deg
     - 0.178
     - 0.178
     - 0.177
   * - gm_step_deg
     - 0.000
     - 0.028
     - 0.052
   * - bias_step_deg
     - 0.000
     - 0.005
     - 0.004
   * - recovery_deg
     - 0.100
     - 0.071
     - 0.141
   * - comparator_deg
     - 0.0019
     - 0.0024
     - 0.0015
   * - pairing_deg
     - 0.004
     - 0.004
     - 0.004
   * - ota_leak_mdeg_per_mv
     - 0.070
     - 0.103
     - 0.063
   * - swing_v
     - 0.019
     - 0.524
     - 0.761
   * - baseline_mv
     - -0.01
     - 9.03
     - -12.18
   * - signal_mv
     - 1.138
     - 0.908
     - 1.425
   * - phase_slope_uv_per_deg
     - 11.95
     - 9.51
     - 15.00
   * - rise_mean_c, rise_ripple_c
     - 6.48, 10.81
     - 5.19, 8.66
     - 8.07, 13.47
   * - sink_d1_ma, sink_a_ma
     - 2.4978, 0.4998
     - 2.4826, 0.4967
     - 2.5118, 0.5027
   * - bias_step_ppm
     - -13.0
     - -14.6
     - -14.5
   * - gm_bias_gain
     - 0.463
     - 0.435
     - 0.498
   * - drive_step_us, drive_recovery_ns
     - 20.7, 155
     - 21.0, 143
     - 19.9, 171

The delays are the same at every corner, 45.354 and 49.559 degrees, at
falling ticks 541 and 558. Their rounding, -0.104 and -0.059 degrees, moves
the long-run phase by up to 0.084 degrees, over the 0.05 degrees of its
budget line. The controller's defaults in the co-simulation wrapper are
ticks 541 and 559.

The curve misses its row at ff_hot by 0.006 degrees.
Before commit 4e4171b the bench reference drew its input side from a fixed
supply, every sense current then fell by about 0.23 % while the drive was
off, and the curve missed by 1.8 and 1.1 degrees (doc/failures.rst 6.3).
With that step gone the largest single terms are the wires' heating
history, the drive sinks' recovery and the tick rounding. How they combine
along the curve is not yet apportioned.

5 Limits
========

The model leaves out the finite OTA gain, the gm nonlinearity, the charge
that blank moves with the OTA offset (the offset_pump row covers it), the
skew between sink steering and chopper, the drive sinks' own transient at
the drive edges, the heating by the drive sinks' recovery current, and the
noise of the drive and sense sinks. The mismatch of pairing_deg is the
design review's case, not a Monte Carlo draw.

Against whole-macro decks of commit 8451aef at the three corners
(doc/run_record.rst, section 3.4) the model's front end agrees with the
transistors' v(s1) - v(s2) to 0.05 to 0.24 mV of int_p - int_n a period.
The gm, chopper and integrator put 0.02 to 0.78 mV a period more on the
integrator than Gm from gm_dc times that input, which the model does not
hold; in open slots their effective Gm lies 0.3 to 0.9 % above gm_dc's.
