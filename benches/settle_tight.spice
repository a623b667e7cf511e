settle_tight: integrator state at the first three decisions, tight settings

* ============================================================================
* settle_tight.spice    first three decisions, trtol 1, 10 ns maximum step
* ============================================================================

.include harness.spice
.include events.spice
.include settle_run.spice

* No xtrtol here: with the XSPICE devices ngspice runs at trtol 1.
.tran 10n 546u 0 10n

.end
