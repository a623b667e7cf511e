settle: integrator state at the first three decisions, loop settings

* ============================================================================
* settle.spice    first three decisions with the loop decks' settings
* ============================================================================

.include harness.spice
.include events.spice
.include settle_run.spice

* ngspice cuts trtol to 1 for the XSPICE devices, which doubles the time
* points of the deck. trtol 20 with a 100 ns maximum step is checked against
* a tight run (make accuracy). With a 1 us maximum step the integrator
* drifted by 0.26 mV a period against it, and the start stopped at the gm's
* turn-on in some step sequences.
.options xtrtol=20

* three strobes after power-down release, with 4 us to spare
.tran 100n 546u 0 100n

.end
