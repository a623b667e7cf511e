===========================
heiss-phase run record
===========================

1 Loop CPU time
===============

The loop deck simulates the whole macro (464 MOS instances on the kit's PSP
model, the bench wires, the reference source) for 34 drive periods, 3.67 ms,
with the controller in Icarus through d_cosim. The budget is 15 minutes on
one thread for each run. The runs below were made on this machine, one
ngspice thread each, at tt, on the schematic netlists of this commit's
parent; the times are ngspice's own "Total analysis time".

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Time points
     - Analysis time
     - Outcome
   * - Maximum step 1 us, no pre-edge breakpoints
     - 4.1 us
     - 700
     - 25 s
     - stopped, "timestep too small" at power-down release
   * - Maximum step 200 ns and 75 ns
     - 4.1 us
     - 700
     - under 30 s
     - stopped at the same edge
   * - Maximum step 10 ns
     - 30 us
     - 10,734
     - 353 s
     - ran through
   * - Maximum step 1 us, a breakpoint 5 ns ahead of every controller edge
     - 60 us
     - 15,593
     - 468 s
     - ran through
   * - Maximum step 1 us, pre-edge breakpoints (the loop deck's settings)
     - 112 us
     - 28,287
     - 795 s
     - ran through; about one drive period

At that rate a full loop run takes about 7 hours on one thread, and the
16 loop runs of a sign-off would take a day on 8 cores. The loop, wake-up
and supply benches therefore stop at a 5-minute limit in CI, and their rows
stay pending.

The whole of .ci/run at commit 8c4556a, in a fresh clone on 8 cores, took
about 25 minutes; its spec check took 1,081 s, most of it the 17 loop,
wake-up and supply runs stopping at their 5-minute limit.

2 What was tried
================

- The master clock runs inside the co-simulation wrapper, so only the
  controller's output edges reach ngspice (about 100 a period). Clock edges
  that change no output cost no analog time point; this was checked on a
  small deck (2 periods, 5,500 time points).
- The co-simulation's output delay of 2 us keeps controller edges out of
  steps already taken (failures, 4.2).
- A dummy source with a corner 5 ns ahead of each controller edge keeps the
  step short where an edge arrives (failures, 4.3).
- Relaxed abstol, vntol and chgtol, rshunt, gmin, itl4, trtol, trapezoidal
  integration, first order and supply decoupling did not remove the stop at
  the controller edges; a 10 ns maximum step and the pre-edge corners did.

Not tried yet: fewer time points per edge by slower level-up edges, a
lighter sink DAC (the five sinks hold 200 of the 464 MOS, mostly static trim
switches), and running the three loop corners from a saved state.
