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
thermal pole. Each wire carries the drive pulse and its sense current
together, so the heating power is the slot mean of (I_drive + I_sense)^2 R.
With I2R feedback the rise obeys a linear equation in each half period, and
model/wire.py solves its periodic state exactly.

The gm input is v(s1) - v(s2) from the sink currents (with their trim
codes), the wire resistances, the bench's 0.5 ohm bonds and the rsil
baseline resistors. The chopper multiplies the gm output current by sense
and reference and is open for the two blanked ticks of every slot. Gm takes
its drive-on value in the first half period and its drive-off value in the
second. The integrator adds this charge from the strobe of the second period,
and the comparator decides at tick 1347 against C_int times half its
offset. The controller's rules are kept exactly: the first counted period
takes the 43-degree reference, each reference flips its own sense polarity
on every use, and the tracked phase is 43 + 4 n47 / N degrees.

A reference at phase phi is the square wave that nulls the loop's own
demodulated charge for the bench wire at phi, with the ideal readout.
Blanking moves this null by up to 0.1 degrees from the null of a plain
square wave. The delays are then rounded to the 0.25-degree tick, as the
controller takes them.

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
   * - benches/noise.spice
     - noise_off_nv, noise_on_nv
     - gm input noise at 138.9 kHz
   * - benches/comparator.spice
     - comp_offset_signed_mv, comp_errors
     - comparator threshold (zero wrong decisions required)
   * - benches/model_parts.spice
     - rp_ohm, cint_pf
     - rsil baseline resistor and C_int at the corner

The rsil and C_int sizes are read from cells/heiss_phase.spice and
cells/integrator.spice, and the trim codes from benches/trim.spice.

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
     - Noise of the tracked phase at OSR 16384, rms, at 45 degrees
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
       error term
   * - rounding_deg
     - Worst long-run shift from the rounding, 43.5 to 46.5 degrees
   * - gm_step_deg
     - Long-run shift at 45 degrees from the Gm change with the drive, times
       the residual baseline
   * - comparator_deg
     - Shift over 32 periods from the comparator offset
   * - pairing_deg
     - Worst shift over 1024 periods, 44.5 to 45.5 degrees, from 0.1 % of
       drive mismatch and 100 uV of gm offset
   * - ota_leak_mdeg_per_mv
     - Tracked phase per mV of OTA offset, from the leak through the gm
       output resistance only
   * - long_error_deg
     - Worst long-run error, 43.5 to 46.5 degrees
   * - swing_v
     - Peak integrator swing per side over 32 periods at 45 degrees
   * - baseline_mv, signal_mv, phase_slope_uv_per_deg
     - Sense-demodulated gm input: mean, fundamental and phase slope
   * - rise_mean_c, rise_ripple_c, thermal_noise_nv
     - Wire rise and the wires' and rsil's noise density

4 Results
=========

The figures below come from `signoff sim signoff/heiss_phase.toml model`
at commit 2a8ab53, one run a corner on the schematic block netlists. Each
run took about one minute.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - resolution_mdeg (row: 3, stretch 1.5)
     - 0.472
     - 0.519
     - 0.438
   * - curve_error_deg (row: 0.25)
     - 0.113
     - 0.129
     - 0.220
   * - curve_error_short_deg
     - 0.175
     - 0.232
     - 0.435
   * - tracked_error_deg
     - 0.125
     - 0.150
     - 0.115
   * - quantization_deg
     - 0.085
     - 0.085
     - 0.085
   * - rounding_deg
     - 0.042
     - 0.042
     - 0.042
   * - gm_step_deg
     - 0.002
     - 0.020
     - 0.059
   * - comparator_deg
     - 0.0015
     - 0.0019
     - 0.0012
   * - pairing_deg
     - 0.004
     - 0.004
     - 0.004
   * - ota_leak_mdeg_per_mv
     - 0.081
     - 0.115
     - 0.075
   * - swing_v
     - 0.065
     - 0.644
     - 1.050
   * - baseline_mv
     - -0.67
     - 8.42
     - -12.77
   * - signal_mv
     - 1.131
     - 0.918
     - 1.394
   * - phase_slope_uv_per_deg
     - 11.56
     - 9.38
     - 14.26

The delays are the same at every corner, 46.045 and 50.027 degrees, at
falling ticks 544 and 560. The controller's defaults in the co-simulation
wrapper are ticks 541 and 559, which the model reads 0.47 degrees high at
45 degrees in a long conversion and 0.5 degrees high over 32 periods at tt.

5 Limits
========

The model leaves out the finite OTA gain, the gm nonlinearity, the charge
that blank moves with the OTA offset (the offset_pump row covers it), the
skew between sink steering and chopper, and the noise of the drive and
sense sinks. The mismatch of pairing_deg is the design review's case, not a
Monte Carlo draw.

The 32-period curve misses 0.25 degrees at ff_hot near twice the pole. Above
a delay of 64.25 degrees the reference rises after the strobe at tick 1347,
so the two references differ in the ticks after the strobe, and the residual
baseline of -12.8 mV enters each window that follows a change of reference.
A conversion of 16384 periods averages it out.

The integrator swing of 1.05 V per side at ff_hot comes from 611 closed
ticks between the strobe at tick 1347 and the falling edge at tick 544,
against the 565 ticks of the earlier strobe at tick 1416.
