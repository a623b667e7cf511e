settle: integrator state at the first three decisions, loop settings

* ============================================================================
* settle.spice    first three decisions with the loop decks' settings
* ============================================================================

.include harness.spice
.include events.spice
.include settle_run.spice

* ngspice cuts trtol to 1 for the XSPICE devices, which doubles the time
* points of the deck. trtol 20 is checked against a tight run (make accuracy).
.options xtrtol=20

* three strobes after power-down release, with 4 us to spare
.tran 1u 546u 0 1u

.end
