=================================
heiss-phase conversion controller
=================================

1 Design
========

The controller (rtl/heiss_ctrl.sv) runs on the 1.2 V core from the
13.3344 MHz master clock, 1440 clocks a drive period, so one tick is 0.25
degrees. It counts ticks, slots of 48 ticks and drive periods, forms drive,
sense, chop, blank, strobe and int_rst from them, and counts the periods
integrated with the 47-degree reference. Every output leaves a flop on the
same clock edge, one clock after the tick that it shows.

A conversion passes through the states below. The OSR and both reference
delays are taken on the clock that takes start and held until done.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - State
     - Span
     - Outputs
   * - off
     - from reset to the first start
     - pd high, timing low
   * - wake
     - period 0
     - pd low, drive and sense running, int_rst high
   * - reset
     - period 1 to tick 1346
     - as wake
   * - run
     - tick 1347 of period 1 to the end of period N + 1
     - int_rst low, strobe at ticks 1347 to 1391 of periods 2 to N + 1
   * - done
     - until the next start
     - pd high, timing low, done high

Each period's reference and sense polarity are set at tick 0. Periods 0 to 2
take the 43-degree reference, and every later period takes the reference
chosen by the decision of the period before it. Each reference keeps its own
polarity bit, which flips on every use of that reference. dout passes
through two flops and is sampled on the clock edge that begins tick 1437,
90 clocks (6.75 us) after the strobe rises. n47 counts the periods 2 to
N + 1 that used the 47-degree reference, so it runs from 0 to N - 1, and
overrange is set when it ends at either limit, that is when every decision
was the same.

2 Ports
=======

The ports are listed below. The architecture's controller paragraph names
ref among the outputs. ref never leaves the controller, which sends chop =
sense XNOR ref instead (heiss-phase architecture, section 3).

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - master clock, asynchronous reset (active low)
   * - start
     - input
     - a rising edge starts a conversion from off or done, and is ignored
       while busy
   * - osr_log2 [3:0]
     - input
     - OSR as a power of two, held to 5 to 14 (OSR 32 to 16384)
   * - fall43, fall47 [10:0]
     - input
     - falling tick of each reference, held to at most 719
   * - dout
     - input
     - comparator decision
   * - pd, drive, sense, chop, blank, strobe, int_rst
     - output
     - timing of the macro
   * - busy, done
     - output
     - status
   * - n47 [14:0], overrange
     - output
     - count and its range flag

3 Status
========

busy rises on the clock that takes start. On the same clock done falls and
n47 and overrange clear. During a conversion n47 counts the 47-degree
periods so far and overrange stays low. On the clock after the last period
busy falls and done rises, with n47 and overrange already final, and all
four hold until the next start edge. After reset busy, done, n47 and
overrange are low and pd is high.

Because start acts on its rising edge, a start line held high runs one
conversion and leaves its result standing. The co-simulated benches start
the controller once from off with a one-clock pulse.

4 Verification
==============

`make logic` runs the self-checking bench tb/heiss_ctrl_tb.sv in Icarus and
prints `failures = N` and `unknown_outputs = N` for the rows logic_bench and
logic_reset. The bench holds a clock-by-clock model of the controller and
compares every output with it on every clock, and once more on every reset.
An unknown output (x or z) counts in unknown_outputs on any clock after the
first reset.

The controller at its own 1440-tick timing runs the cases below. A second
instance with a 24-tick period (4-tick slots, strobe at tick 18) runs one
conversion at every OSR from 32 to 8192 on random decisions and random
delays, and the OSR 16384 conversion on the decisions of the loop model
(tests/cases/loop_decisions_16384.hex, written by tb/loop_decisions.py at 45
degrees with the typical readout at 27 C). That conversion is asked for as
2^15, and the bench checks n47 and done against the model's count (7831) and
the sense polarity of every counted period against the model's.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checked beyond the model
   * - reset with start and dout unknown
     - every output known, power-down asserted
   * - first-order loop at 45.6, 46.3 and 49.4 degrees (OSR 32) and 47
       degrees (OSR 64)
     - tracked phase within two counts
   * - decisions all 0, all 1
     - n47 of 0 and N - 1, overrange
   * - a new decision on every clock
     - the sampling instant of dout, through the model
   * - delays 480 and 627, and 2000 and 0 at osr_log2 0
     - delay limit and OSR limit, through the model
   * - start pulses and changes of OSR and delays during a conversion
     - all ignored, through the model
   * - reset in period 10, then a conversion
     - every output known and reset
   * - start held high past done, then a new start edge
     - done holds, and clears on the new edge

On the conversions at the architecture's delays the bench also sums sense
times ref over every period and every decision window, and checks that the
chop edge at each reference's falling edge reverses between two uses of that
reference.

tb/output_edges.py runs tb/heiss_ctrl_edges.sv and compares the clock of
every edge of pd, drive, sense, chop, blank, strobe, int_rst, done,
overrange and n47, over six conversions at OSR 32 and 64 with four dout
patterns, with tests/cases/controller_edges.txt. That record was made from
the controller of commit be8e6d4, which the long transistor runs use, and
the test suite fails if an edge moves.

`make logic_long` runs the OSR 16384 conversion on the loop model's
decisions at the controller's own 1440-tick period, outside CI. At commit
31a6de7 it read n47 = 8337 against the model's 8337, with no failure and no
unknown output, in about 8 minutes of one core on a shared machine. `make
logic` took 36 s at the same commit. With the decisions of the model of
commit 8ab49bb it read n47 = 7831 against the model's 7831, with no failure
and no unknown output, in 10 minutes of one core on a shared machine, and
`make logic` took 47 s.
