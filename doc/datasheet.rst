==========================
heiss-phase datasheet
==========================

1 Function and block diagram
============================

heiss-phase is a phase-domain readout macro for a hot-wire
thermal-conductivity CO2 sensor on IHP SG13G2. Two tungsten wires are heated
together by 2.5 mA current pulses at f_drive = 9.26 kHz, and their
temperature ripple lags the heating by the thermal phase, which is 45 degrees
when the wire's thermal pole sits at f_drive. The wires are read
differentially with 0.5 mA sense currents chopped at 138.9 kHz, and series
rsil resistors cancel the baseline. A transconductor, one merged chopper, an
integrator and a comparator form a first-order phase-domain delta-sigma loop.
The chopper demodulates by the sense clock and by the selected phase
reference at once, and the comparator decides once per drive period which
reference, 43 or 47 degrees, the next period takes. Over N counted periods
the tracked phase is 43 + 4 n47 / N degrees, where n47 counts the periods
integrated with the 47-degree reference. The circuit follows the readout
published in "A Phase-Domain Readout Circuit for a CMOS-Compatible
Thermal-Conductivity-Based Carbon Dioxide Sensor" (Cai et al., ISSCC 2018,
paper 19.8).

The analog macro is hand-written SPICE on the kit's sg13_hv devices and runs
from vdda. The conversion controller heiss_ctrl is synthesisable
SystemVerilog on the 1.2 V core. It generates every timing signal of the
macro from one master clock, sequences power-down and wake-up, and counts
the bit-stream.

::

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

The blocks are listed below, one SPICE subcircuit each under cells/.

==================  ===============================================================
Cell                Function
==================  ===============================================================
drive_sink          cascoded 2.5 mA wire sink with a 6-bit trim DAC and on/off
                    steering (D1 on hw1, D2 on hw2)
sense_sink          cascoded 0.5 mA sink with a 6-bit trim DAC and two-way
                    steering (A between hw1 and hw2, B between hw1 and s1, C
                    between s2 and hw2)
gm                  source-degenerated nMOS transconductor, each input device
                    with its bulk on its own source, pMOS top sources,
                    regulated folding cascodes, continuous-time CMFB
chopper             merged chopper at the gm output, driven by chop, with a short
                    across the gm outputs while blank is high
integrator          fully differential integrator, 250 pF of cmim a side, SC CMFB,
                    reset that joins the two virtual grounds and, separately, the
                    two OTA outputs
ota                 folded-cascode OTA with an nMOS input, inside the integrator
comparator          StrongARM latch, NOR latch and level-down to vcore
bias                mirrors of iref with cascoded pMOS outputs, power-down clamps,
                    iref opened in power-down
level_up            vcore to vdda level shifter with complementary outputs
heiss_phase         top level, baseline resistors Rp1 and Rp2 (rsil, 112 ohm at
                    27 C) and the estimated wire loads
==================  ===============================================================

2 Ports
=======

2.1 Macro
---------

The pins of the subcircuit heiss_phase are listed below, in the order of
cells/heiss_phase.spice. Timing inputs come from the controller at the vcore
level and are shifted up inside the macro. Trim and enable pins are static
vdda-level inputs, set at tt and held at every corner.

==========================  =========  ==============  ==========================================
Pin                         Direction  Level           Function
==========================  =========  ==============  ==========================================
vdda, vss                   supply     3.0 to 3.6 V    analog supply and ground
vcore                       supply     1.08 to 1.32 V  supply of the level shifters' inputs and
                                                       of the level-down output
iref                        input      vdda            10 uA reference current, opened in
                                                       power-down
hw1, hw2                    analog     vdda            lower ends of the two wires, whose tops
                                                       are at the supply
pd                          input      vcore           power-down, active high
drive, sense, chop          input      vcore           drive pulse, sense clock, and chopper
                                                       control (sense XNOR reference)
blank, strobe, int_rst      input      vcore           chopper blanking, comparator strobe,
                                                       integrator reset
dout                        output     vcore           comparator decision, low in power-down
trim_d1_0 to trim_d1_5      input      vdda, static    trim code of D1, bit 0 first
trim_d2_0 to trim_d2_5      input      vdda, static    trim code of D2
trim_a_0 to trim_a_5        input      vdda, static    trim code of A
trim_b_0 to trim_b_5        input      vdda, static    trim code of B
trim_c_0 to trim_c_5        input      vdda, static    trim code of C
en_drive, en_sense          input      vdda, static    enables of the drive sinks and of the
                                                       sense sinks, active high
==========================  =========  ==============  ==========================================

Each trim code step adds 0.4 % of the sink's nominal current, which it gives
at code 32. The codes in use are listed in section 3.

2.2 Controller
--------------

The ports of heiss_ctrl (rtl/heiss_ctrl.sv) are listed below. The reference
itself never leaves the controller, which sends chop = sense XNOR ref in its
place (heiss-phase architecture, section 3).

=============================  =========  ================================================
Port                           Direction  Function
=============================  =========  ================================================
clk                            input      master clock, 13.3344 MHz
rst_n                          input      asynchronous reset, active low
start                          input      a rising edge starts a conversion from off or
                                          done, and is ignored while busy
osr_log2 [3:0]                 input      OSR as a power of two, held to 5 to 14 (OSR 32
                                          to 16384)
fall43, fall47 [10:0]          input      falling tick of each reference, held to at most
                                          719
dout                           input      comparator decision, through two flops
pd, drive, sense, chop         output     timing of the macro (section 5)
blank, strobe, int_rst         output     timing of the macro (section 5)
busy, done                     output     status
n47 [14:0]                     output     periods on the 47-degree reference
overrange                      output     every decision was the same
=============================  =========  ================================================

busy rises on the clock that takes start, and on the same clock done falls
and n47 and overrange clear. On the clock after the last period busy falls
and done rises, with n47 and overrange final, and all four hold until the
next rising edge of start. After reset busy, done, n47 and overrange are low
and pd is high.

3 Operating conditions
======================

The macro is judged at the three corners below, which are locked with the
specification's rows. Every figure of this datasheet is taken at one of
them.

==========  =======  ======  ======  ===========  ==================
Corner      Process  vdda    vcore   Temperature  rsil, cmim, HBT
==========  =======  ======  ======  ===========  ==================
tt          tt       3.3 V   1.2 V   27 C         typical
ss_cold     ss       3.0 V   1.08 V  -20 C        wcs
ff_hot      ff       3.6 V   1.32 V  85 C         bcs
==========  =======  ======  ======  ===========  ==================

The conditions that the testbenches apply are listed below.

=========================  ===================================================
Condition                  Value
=========================  ===================================================
Analog supply vdda         3.0 to 3.6 V, through 0.2 ohm
Core supply vcore          1.08 to 1.32 V, through 0.5 ohm
Temperature                -20 to 85 C
Reference current          10 uA into iref from a pMOS mirror with both
                           devices on vdda, whose current counts in the
                           power-down current. The reference must follow
                           vdda: one that steps with the 1 mV sag of vdda
                           that comes with the drive, such as one made on
                           another supply, steps every bias with the drive,
                           and the tracked phase then misses its row at
                           ss_cold and ff_hot (design failures, section 6.3)
Master clock               13.3344 MHz (1440 f_drive), one tick is 74.994 ns
                           or 0.25 degrees of the drive period
Drive                      9.26 kHz, 2.5 mA pulses in each wire during the
                           first half of every period
Sense clock                138.9 kHz, sense current 0.5 mA in each sink
Controller outputs         5 ns edges through 1 kohm into each timing pin
Wire tops                  a separate supply at vdda through 0.2 ohm, so that
                           the readout current can be told from the wire
                           currents
=========================  ===================================================

The bench transducer is a model of one tungsten wire (benches/wire.spice),
used twice. Its properties are those of the specification.

=========================  ===================================================
Property                   Value
=========================  ===================================================
Resistance                 R = R0 (1 + alpha (T_wire - 27 C)), R0 = 110 ohm,
                           alpha = 0.4 %/C
Thermal resistance         10 C/mW, with the wire's own I2R fed back into its
                           rise
Thermal pole               one, at f_pole = f_drive / tan(thermal phase)
Nominal thermal phase      45 degrees (f_pole = f_drive)
Bond under each wire       0.5 ohm
=========================  ===================================================

The sink trim codes were searched once at tt on the schematic by the trim
bench (``signoff sim signoff/heiss_phase.toml trim --corner tt`` at commit
a52b850) and are held at every corner and sample. The search printed the
figures below.

=========================================  ==========================
Quantity                                   Value at tt
=========================================  ==========================
Codes D1, D2, A, B, C                      27, 27, 27, 30, 30
D1 current                                 2.4977 mA
A current                                  0.49982 mA
Mean wire rise, each wire                  6.414 C
Demodulated baseline at the gm input       +0.0053 mV
=========================================  ==========================

4 Electrical characteristics
============================

Every analog figure below comes from a simulation on one ngspice thread
of the schematic netlists, with junction areas and estimated wire loads,
and of the drawn chopper's extraction (capacitance only). "schematic" in
the tables means that every block but the chopper is a schematic. Each row
names its bench and its run as the README and the run record give them. A
corner left blank is one at which the row is not judged. Rows marked pending
are listed in signoff/pending with their reasons, which are repeated here.

The figures of tables 4.1, 4.3 and 4.4 come from ``signoff run
signoff/heiss_phase.toml`` at commit 0d3242b, the configuration that CI
runs, with C_int of 250 pF a side, the chopper's stack nodes loaded and the
sink codes of the trim search. ota_offset_pump comes from ``signoff sim``
of its deck at commit 1c30e66, which loads pd with the macro's wiring. The
loop runs of section 7 were made at commit 0d3242b (tt, the chopper's
extraction) and at dab58f2 (ss_cold and ff_hot, the chopper's schematic and
the bench reference still on a fixed supply).

4.1 Supply and wake-up
----------------------

Table 4.1 gives the readout current at tt (drive and sense currents
excluded), the power-down current at ff_hot, the wake-up time from
power-down release to settled bias, settled common modes and a first valid
decision, and the bias start-up after a supply ramp from zero.

==================  =====  =====  =======  =======  =======  ====  ==================================================
Row                 Min    Max    tt       ss_cold  ff_hot   Unit  Bench and run
==================  =====  =====  =======  =======  =======  ====  ==================================================
supply_current             500    352.2                      uA    supply, schematic, run of commit 0d3242b
pd_current                 2                        0.0185   uA    pd, schematic, run of commit 0d3242b
wakeup                     500    317.5    317.5    317.5    us    wakeup, schematic, run of commit 0d3242b
bias_startup               100    9.91     9.86     9.85     us    startup, schematic, run of commit 0d3242b (the
                                                                   supply ramp itself is 10 us)
==================  =====  =====  =======  =======  =======  ====  ==================================================

The wake-up deck counts the later of two instants: every bias and common
mode settled, and the first strobe plus the 0.5 us allowed for the
comparator's decision. The first strobe comes 4227 ticks (317.0 us) after
power-down release (section 5), so at every corner the figure is set by
the first decision; the common modes settle within 162 to 165 us.

4.2 Tracked phase
-----------------

Table 4.2 gives the rows of the main function on transistors: the tracked
phase error over 32 drive periods after trim, at the nominal thermal phase
at every corner, at 44 and 46 degrees at tt, and at 45.3 degrees and 3.0 V
in each of 8 mismatch samples, and the peak swing of each integrator side
while tracking. All are printed by the loop deck, which simulates the whole
macro with the controller in co-simulation.

====================  =====  =====  =======  =======  =======  ====  ==================================================
Row                   Min    Max    tt       ss_cold  ff_hot   Unit  Bench and run
====================  =====  =====  =======  =======  =======  ====  ==================================================
phase_error                  0.25   pending  pending  pending  deg   loop, schematic. Pending because a run of 34
                                                                     periods costs about 115 s of CPU per drive
                                                                     period at tt, about 65 minutes, and stops at
                                                                     its 5-minute CI limit. Outside CI 0.000 deg at
                                                                     tt (0d3242b) and 0.75 deg at ss_cold (dab58f2)
phase_track                  0.25   pending                    deg   loop, schematic, at 44 and 46 degrees. Pending
                                                                     for the same reason. Outside CI 0.125 and
                                                                     0.000 deg (0d3242b)
phase_error_mismatch         0.25   pending                    deg   loop, schematic, 8 samples at 3.0 V. Pending
                                                                     because each sample needs about an hour
integrator_swing_p           0.9    pending  pending  pending  V     loop, schematic. Pending because the loop deck,
                                                                     which prints it, stops at its CI limit.
                                                                     Outside CI 0.197 V at tt (0d3242b), 0.50 V at
                                                                     ss_cold (dab58f2)
integrator_swing_n           0.9    pending  pending  pending  V     loop, schematic. Pending for the same reason.
                                                                     Outside CI 0.187 V at tt (0d3242b), 0.49 V at
                                                                     ss_cold (dab58f2)
====================  =====  =====  =======  =======  =======  ====  ==================================================

The loop runs made outside CI are described in section 7.

4.3 Transconductor and sinks
----------------------------

Table 4.3 gives the transconductor's input noise at 138.9 kHz at the
locked corners and at both ends of the supply and temperature ranges, its Gm
change between the input common modes of drive on and off, its output
resistance, the sense sinks' output resistance, the drive current's change
from no load to the wire, and the tracked phase per mV of OTA offset.
gm_noise_range, gm_delta, gm_rout, sense_rout and ota_offset_pump are the
project's own rows, and the others are rows of the specification.
gm_noise_range runs each process with the passives of its locked corner at
3.0 and 3.6 V and at -20 and 85 C, and the table gives its worst figure for
each process.

==================  =====  =====  =======  =======  =======  =======  ==============================================
Row                 Min    Max    tt       ss_cold  ff_hot   Unit     Bench and run
==================  =====  =====  =======  =======  =======  =======  ==============================================
gm_noise                   12     9.09     8.14     10.41    nV/rtHz  noise, schematic, .noise estimate, run of
                                                                      commit 0d3242b
gm_noise_range             12     10.71    11.02    10.41    nV/rtHz  noise, schematic, .noise estimate, run of
                                                                      commit 0d3242b, worst at 85 C
gm_delta                   100    173      118      254      ppm      gm_dc, schematic, run of commit 0d3242b.
                                                                      Pending, missed at every corner because the
                                                                      follower's DIBL moves the pair's Vds about
                                                                      2.8 mV with the drive step
gm_rout             100           1854     1487     1773     Mohm     gm_dc, schematic, run of commit 0d3242b
sense_rout          10            47.3     47.6     43.4     Mohm     sink_rout, schematic, run of commit 0d3242b
drive_regulation           1               0.00091           \%       drive, schematic, code 0, worst of 30
                                                                      mismatch samples (0.00083 to 0.00091 %), run
                                                                      of commit 0d3242b
ota_offset_pump            8      4.08     5.19     3.86     mdeg/mV  offset_pump, schematic, signoff sim at commit
                                                                      1c30e66
==================  =====  =====  =======  =======  =======  =======  ==============================================

ngspice has no periodic noise analysis, so the gm noise is an estimate from
.noise of the gm loaded by a static chopper and the integrator's virtual
grounds. The row takes the larger of the drive-off and drive-on figures.
The whole-macro configuration holds the gm's schematic. With the gm's
extraction in a copy of it, the same deck read 8.97, 8.03 and 10.29 nV/rtHz
at tt, ss_cold and ff_hot and at most 11.26 over the ends of the ranges and
the crossed passives (run record, section 10). Figure 4.1 shows the
spectrum of the schematic.

.. figure:: datasheet_noise.png

   Figure 4.1. Input-referred gm noise from 100 Hz to 10 MHz, drive off and
   drive on, a .noise estimate on the schematic at tt
   (benches/noise_spectrum.spice through ``make datasheet_plots`` at commit
   0d3242b, one ngspice thread).

4.4 Stability
-------------

Table 4.4 gives the phase margins of the integrator OTA's differential loop,
of the gm's common-mode loop and of the gm's two cascode boosters (with the
integrating and with the blanked load), and the settling of the integrator
output common mode to 1 % after a 0.2 V kick. The booster rows are the
project's own.

==========================  =====  =====  =======  =======  =======  ====  ==========================================
Row                         Min    Max    tt       ss_cold  ff_hot   Unit  Bench and run
==========================  =====  =====  =======  =======  =======  ====  ==========================================
ota_phase_margin            60            91.4     91.3     91.5     deg   stability, schematic, run of commit
                                                                           0d3242b
cmfb_phase_margin           45            72.5     65.3     79.9     deg   stability, schematic, run of commit
                                                                           0d3242b
cm_settling                        50     36.8     38.8     35.7     us    stability, schematic, run of commit
                                                                           0d3242b
booster_phase_margin_int    45            81.6     82.5     80.7     deg   stability, schematic, run of commit
                                                                           0d3242b, both sides
booster_phase_margin_blank  45            81.5     82.6     80.2     deg   stability, schematic, run of commit
                                                                           0d3242b, both sides
==========================  =====  =====  =======  =======  =======  ====  ==========================================

The booster loops have a dominant pole near 2.5 kHz and cross 0 dB once. The
same runs gave the gains and crossovers below, which were equal on both
sides to every printed digit.

=======  ==============  ============  ============
Corner   Gain at 1 kHz   Crossover,    Crossover,
                         integrating   blanked
=======  ==============  ============  ============
tt       51.8 dB         1.092 MHz     1.155 MHz
ss_cold  52.8 dB         1.066 MHz     1.118 MHz
ff_hot   49.8 dB         1.074 MHz     1.140 MHz
=======  ==============  ============  ============

4.5 Controller
--------------

Table 4.5 gives the controller's rows. The bench rows come from Icarus and
the co-simulation, where no analog corner applies, and the flow rows from
the stock OpenROAD flow on ihp-sg13g2's 1.2 V cells with a 74.994 ns clock
and a 5 % derate early and late. All are judged under the corner name tt.

==================  =====  =====  ========  ====  ==========================================================
Row                 Min    Max    tt        Unit  Bench and run
==================  =====  =====  ========  ====  ==========================================================
logic_bench                0      0               logic, Icarus, CI run of commit e22d83e
logic_reset                0      0               logic, Icarus, CI run of commit e22d83e
cosim_latency              0      0               latency, controller and bridges only, CI run of commit
                                                  e22d83e
flow_violations            0      0               flow, CI run of commit e22d83e
setup_slack         0             56.122    ns    flow, CI run of commit e22d83e, slow library (1.08 V,
                                                  125 C)
hold_slack          0             0.108     ns    flow, CI run of commit e22d83e, fast library (1.32 V,
                                                  -40 C)
==================  =====  =====  ========  ====  ==========================================================

The flow run of commit 452e913 (make flow, outside CI) placed 716 cells (fill aside) on a die
194.7 um square at 41 % utilisation.

5 Timing of the controller
==========================

5.1 Drive period
----------------

The controller counts 1440 ticks of the master clock per drive period, from
the rising edge of drive. A slot is 48 ticks, 15 slots make a half period,
and the sense pattern of the second half period repeats the first. Every
output leaves a flop on the same clock edge, one clock after the tick that
it shows, and the ticks below are those that the outputs show. The
polarity p is the sense level at the start of the period, set at tick 0
with the period's reference.

==========  ===============================================================================
Signal      Ticks of one drive period
==========  ===============================================================================
drive       high for ticks 0 to 719
sense       p in the even slots of each half period and not p in the odd ones, so it
            moves at every slot boundary (ticks 48k) but tick 720, where two even slots
            meet, and at tick 0 only when p changes
chop        sense XNOR ref, where ref is high for ticks 0 to fall - 1 and fall + 720 to
            1439, and fall is fall43 or fall47 of the period's reference
blank       high for ticks 48k and 48k + 1 of every slot, tick 0 included, so it rises on
            the clock edge that moves sense and chop
strobe      high for ticks 1347 to 1391 in periods 2 to N + 1, one tick after the blank of
            tick 1344 has closed and falling with the blank of tick 1392
dout        sampled through two flops on the clock edge that begins tick 1437, 90 clocks
            (6.75 us) after the strobe rises
==========  ===============================================================================

The reference edges are run-time inputs. The loop decks' co-simulation
wrapper sets the falling ticks to 541 and 559, and the loop model puts the
nulls of the bench wire at ticks 541 and 558 (section 6). Both references
are high around the period boundary, so a change of reference makes no
glitch. Each reference keeps its own polarity bit, which flips on every use
of that reference, so errors that enter with the sign of the sense clock
cancel between two uses of the same reference.

The controller's parameters are listed below with their values.

==============  =======  ==============================================
Parameter       Value    Use
==============  =======  ==============================================
PERIOD_TICKS    1440     ticks per drive period
SLOT_TICKS      48       ticks per sense slot
HALF_SLOTS      15       slots per half period
STROBE_TICK     1347     first tick of the strobe
STROBE_TICKS    45       length of the strobe
COUNT_BITS      15       width of n47
==============  =======  ==============================================

5.2 Wake-up and conversion
--------------------------

A conversion passes through the states below. The OSR and both reference
delays are taken on the clock that takes start and held until done.

========  ================================================  =========================================
State     Span                                              Outputs
========  ================================================  =========================================
off       from reset to the first start                     pd high, timing low
wake      period 0                                          pd low, drive and sense running, int_rst
                                                            high
reset     period 1 to tick 1346                             as wake
run       tick 1347 of period 1 to the end of period N + 1  int_rst low, strobe in periods 2 to N + 1
done      until the next start                              pd high, timing low, done high
========  ================================================  =========================================

pd falls and drive first rises on the same clock edge, one clock after the
clock that takes start. int_rst is released at tick 1347 of period 1, so
that every integration window runs from one decision instant to the next.
Periods 0 to 2 take the 43-degree reference, and every later period takes
the reference chosen by the decision of the period before it. The first
strobe rises at tick 1347 of period 2, 4227 ticks after power-down release,
and its decision selects the reference of period 3. n47 counts the periods 2
to N + 1 that used the 47-degree reference, so it runs from 0 to N - 1, and
overrange is set when it ends at either limit. A conversion takes N + 2
drive periods.

6 Loop model
============

The loop model (doc/model.rst) follows the readout one drive period at a
time with the controller's timing and pairing. It takes Gm, the gm noise,
the gm output resistance, the comparator offset, rsil and C_int from block
decks that the model bench simulates at the same corner. Its noise is an
estimate from .noise, taken as white while the chopper is closed. It counts
the transconductor's noise and the thermal noise of the wires and rsil, and
leaves out the current noise of the drive and sense sinks, which the loop
demodulates too and which is larger than the transconductor's. The
resolution figures of table 6.1 are therefore the transconductor's share
alone: once the sinks' noise is counted the stretch row is missed, and the
3 mdeg row has not been judged on the whole noise (signoff/pending,
resolution_sink_noise).

Table 6.1 gives the model's rows: the phase resolution at OSR 16384, its
stretch row, the worst error of the tracked phase from the first-order curve
atan(f_drive / f_pole) from 0.5 to 2 times the pole, and the agreement of
the model with the transistors. The figures come from ``signoff sim
signoff/heiss_phase.toml model`` in the run of commit 0d3242b, on the
schematic block netlists with the drawn chopper's extraction, and so do the
figures of the second table below.

===================  =====  =====  ==========  ==========  ==========  ====  ============================================
Row                  Min    Max    tt          ss_cold     ff_hot      Unit  Bench and run
===================  =====  =====  ==========  ==========  ==========  ====  ============================================
resolution                  3      0.413       0.464       0.375       mdeg  model, schematic block figures, .noise
                                                                             estimate, run of commit 0d3242b. Counts
                                                                             the transconductor's noise only, not the
                                                                             sinks' current noise, which is larger
resolution_stretch          1.5    missed      missed      missed      mdeg  model, stretch row, gates nothing.
                                                                             Missed once the sinks' current noise is
                                                                             counted; without it the figures are
                                                                             those of the row above
model_curve                 0.25   0.244       0.250       0.256       deg   model, OSR 16384, run of commit 0d3242b.
                                                                             Missed at ff_hot
model_agreement             0.15   pending     pending     pending     deg   agreement. Pending because its loop run
                                                                             stops at the 5-minute CI limit. Outside
                                                                             CI 0.125 deg at tt (0d3242b)
===================  =====  =====  ==========  ==========  ==========  ====  ============================================

The same runs printed the figures below. The definitions are those of the
loop model's description, section 3.

=========================  ==========  ==========  ==========  ====================================================
Figure                     tt          ss_cold     ff_hot      Meaning
=========================  ==========  ==========  ==========  ====================================================
curve_error_short_deg      0.271       0.368       0.276       curve error over 32 periods
tracked_error_deg          0.150       0.150       0.150       worst error over 32 periods, 44 to 46 degrees
long_error_deg             0.133       0.129       0.125       worst error of a 16384-period conversion, 43.5
                                                               to 46.5 degrees
quantization_deg           0.095       0.095       0.105       the same with exact delays and no other error
rounding_deg               0.084       0.084       0.084       shift from the delays rounded to a tick
history_deg                0.178       0.178       0.177       shift from the wires' heating carried across the
                                                               period boundary
recovery_deg               0.100       0.071       0.141       shift from the drive sinks' recovery after blank
gm_step_deg                0.00004     0.028       0.052       shift from the Gm step with the drive
bias_step_deg              0.00001     0.0050      0.0044      shift from the bias step with the drive
comparator_deg             0.0019      0.0024      0.0015      shift from the comparator offset
pairing_deg                0.004       0.004       0.004       shift from 0.1 % drive mismatch and 100 uV gm offset
ota_leak_mdeg_per_mv       0.070       0.103       0.063       leak through the gm output resistance only
swing_v                    0.019       0.524       0.761       peak integrator swing per side, 32 periods at 45 deg
baseline_mv                -0.009      9.03        -12.18      sense-demodulated gm input, mean
signal_mv                  1.138       0.908       1.425       sense-demodulated gm input, fundamental
phase_slope_uv_per_deg     11.95       9.51        15.00       sense-demodulated gm input, phase slope
=========================  ==========  ==========  ==========  ====================================================

The model puts the reference delays at 45.354 and 49.559 degrees at every
corner, at falling ticks 541 and 558, rounded by -0.104 and -0.059 degrees
(DR-12). The co-simulation wrapper takes ticks 541 and 559. Over 32 periods
the curve misses 0.25 degrees at every corner, because the residual
baseline enters each window that follows a change of reference. At OSR
16384 the largest single terms are the wires' heating history, the drive
sinks' recovery and the tick rounding, each computed alone in the table
above.

Figure 6.1 shows the tracked phase against the drive frequency at tt.

.. figure:: datasheet_curve.png

   Figure 6.1. Tracked phase of the loop model at OSR 16384 against
   atan(f_drive / f_pole), 0.5 to 2 times the pole in 201 steps, each point
   on its own 4-degree pair with the comparator offset sign of the larger
   error, and the error at OSR 16384 and over 32 periods. The block figures
   are those of the model bench at tt on the schematic (``make
   datasheet_plots`` at commit 0d3242b, C_int 250 pF and the searched trim
   codes).

7 Not yet characterised
=======================

The transconductor, the merged chopper and the integrator with its OTA are
drawn (section 8), but only the chopper is simulated from its extraction in
the whole-macro configuration. The gm and the integrator stand there as
schematics with estimated wire loads, because with their extraction the
offset pump and stability decks ran past their time limits. The
specification asks for the tracked phase error, the power-down current and
the gm noise on the extracted core, so those rows hold for the extracted
chopper with the gm and integrator schematics. The gm's isolbox diodes are
drawn but left out of its netlist, since the sign-off tool knows no isolbox
device. The two C_int take twice the MIM area that the kit recommends for a
whole chip, an open finding of the design review (DR-24). At the crossed
corners of the specification's ranges (make crossed at commit 0d3242b, run
record, section 8) the Gm change and the model curve miss their rows. The
gm noise and every other row that the target runs are met there, the
offset pump with the deck of commit 1c30e66. The model puts the integrator
swing at ff_hot at 0.76 V over 32 periods, against 0.9 V. The swing rows
themselves are printed by the loop deck, which has not run at ff_hot with
the current gm. For the controller, the kit's full DRC deck has not been
run on its routed layout.

Mismatch has been run only where a row asks for samples and the bench
finishes in CI, that is the drive regulation over 30 samples. The 8 samples
of phase_error_mismatch have not been run, and no mismatch figure of the gm,
the OTA or the comparator is recorded for a named run.

The loop deck does not finish in CI. At about 115 s of CPU per drive period
at tt a run takes about 65 minutes, against a budget of 45 s a period, so
phase_error, phase_track, phase_error_mismatch, the two swing rows and
model_agreement stay pending. Six sets of runs were made outside CI.

* At commit a93fcb6 make loop ran tt at 45, 44 and 46 degrees. The bench
  wire's rise limit read 0, so the wires carried no thermal signal, and the
  figures of those runs (46.75 degrees at 45 and 44 degrees) stand for
  nothing but that fault. It was mended in commit 33b4aec.
* At commit 8451aef (C_int 170 pF, every sink at code 32, 1 us maximum step)
  five runs with heating wires stopped with "timestep too small" before
  their end. The estimates below take the mean step of the integrator state
  under each reference over the partial run. They are not the row's figure.
* With commit 1cf18b0 and the 1 us maximum step, make loop stopped at tt
  1.1 us after power-down release in all three runs. With the 100 ns step of
  commit b0e8497 a 40 us window of the loop deck ran through.
* At commit dab58f2 (C_int 250 pF, the searched sink codes, 100 ns maximum
  step) the 45-degree runs at tt and ss_cold reached their end: n47 = 16,
  45.00 degrees and a swing of 0.196 and 0.186 V at tt, and n47 = 22, 45.75
  degrees and 0.50 and 0.49 V at ss_cold. The runs at 44 and 46 degrees at
  tt and at ff_hot stopped after 17, 10 and 13 periods (estimates 44.16,
  46.05 and 44.39 degrees). The bench reference still stepped every bias
  with the drive in these runs; it follows vdda from commit 4e4171b.
* At commit e274198, with corners every nanosecond through each controller
  edge, the tt runs at 44 and 46 degrees reached their end and read n47 = 9
  and 24, 44.125 and 46.000 degrees, with a swing of 0.195 and 0.198 V. The
  agreement bench's 45-degree run at tt (commit b6370ee) read n47 = 16, 45.000
  degrees, and its model 15, 44.875 degrees. These runs simulated the
  chopper's schematic.
* At commit 0d3242b, with the chopper's extraction and the transconductor's
  input devices on their own sources, the tt runs at 45, 44 and 46 degrees
  reached their end and read n47 = 16, 9 and 24, 45.000, 44.125 and 46.000
  degrees, with a swing of 0.197, 0.195 and 0.198 V. The agreement bench
  at the same commit read n47 = 16 on transistors and 15 in its model at
  tt. ss_cold and ff_hot were not run again.

The estimates of the runs of commit 8451aef are listed below.

================  ===========  =========  ==========  ============================================
Run               Stopped at   Decisions  Estimate    Note
================  ===========  =========  ==========  ============================================
tt, 45 deg        1.912 ms     15         45.02 deg   period 17, blank falling edge
tt, 44 deg        3.129 ms     26         44.18 deg   period 28, strobe
tt, 46 deg        2.206 ms     18         46.04 deg   period 20, 47-degree reference edge
ss_cold, 45 deg   2.488 ms     21         45.82 deg   period 23, period boundary
ff_hot, 45 deg    0.910 ms     6          44.56 deg   period 8, 47-degree reference edge, with
                                                      int_p and int_n swinging 1.14 V per side
================  ===========  =========  ==========  ============================================

At tt the estimates lie within 0.2 degrees of the transducer with the
reference edges at ticks 541 and 559. The loop model of commit 7ca93c9
replays these runs 0.13 to 0.23 degrees below the transistors, against the
0.15 degrees of model_agreement (run record, section 3.4). It puts the
error at ss_cold and ff_hot on the bench reference's drive-synchronous
step, which moved the residual baseline with the drive.

Two further items are open. The Gm change between drive on and off misses
its project row at the three locked corners (table 4.3). The skew left
between the sinks' steering and the chopper's blanking, below a nanosecond
since blank rises on the sense edge, is seen only through the loop rows.

The review of the built macro and of the plan's change for the residual
baseline left eleven findings open (design review, DR-27 to DR-37). The
residual baseline follows the rsil sheet and sets C_int at 250 pF, the
comparator kicks the integrator outputs' common mode at each strobe, the
Gm step is measured at DC rather than as the loop sees it, the sinks'
current noise is left out of the resolution figure, and a loop run costs
15.1 million instance-iterations a drive period at tt against a budget of
4.5 million (run record, section 3.6). Each stands in signoff/pending under
its own key.

8 Layout
========

The transconductor, the merged chopper and the integrator with its OTA are
drawn by Magic scripts in layout/ from the kit's sg13_hv device generators,
and each is judged alone by its own configuration: DRC in the kit's KLayout
decks, LVS against its schematic, and one row on the extracted netlist at
the three locked corners. The table below gives the result of each, from
the CI run of commit e22d83e for the chopper and the integrator and from
``signoff run signoff/gm.toml`` at commit 512dfa8 for the gm.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 54

   * - Block
     - Size
     - Verdict
     - Notes
   * - chopper
     - 39.3 x 24.2 um
     - PASS
     - Direct and crossed paths mirrored about one axis. chopper_ron reads
       3.79, 5.04 and 3.05 kohm at tt, ss_cold and ff_hot (at most 10). The
       planted layout slip is caught by LVS.
   * - gm
     - 183.0 x 403.3 um
     - PASS
     - Input pair common centroid (A A B B over B B A A) in four isolated
       p-wells, each on its device's source, with dummies. Folding sources
       common centroid over two rows. Degeneration and top-source resistors
       interleaved. gm_rout reads 1826, 1481 and 1740 Mohm (at least 100).
   * - integrator
     - 651.4 x 805.3 um
     - OPEN
     - Each C_int is 200 MIM units in a common-centroid array, and the OTA
       pair is common centroid with dummies. integrator_cint reads 250.8,
       275.6 and 226.0 pF (at least 165). MIM.gR is open (DR-24).

The whole-macro configuration simulates the chopper from its extraction and
the gm and integrator as schematics (section 7).

.. figure:: layout_chopper.png

   Figure 8.1. The merged chopper, from the GDS of commit 8d21161
   (doc/plot_block.py).

.. figure:: layout_gm.png

   Figure 8.2. The transconductor, from the GDS of commit 512dfa8.

.. figure:: layout_integrator.png

   Figure 8.3. The integrator with its OTA, from the GDS of commit 8d21161.

.. figure:: controller_layout.png

   Figure 8.4. The controller after the OpenROAD flow (doc/plot_layout.py,
   commit 452e913).
