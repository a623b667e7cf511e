loop: whole macro tracking the bench transducer over 32 drive periods

* ============================================================================
* loop.spice    tracked phase of the whole macro
* ============================================================================

.include harness.spice
.include events.spice

* ngspice cuts trtol to 1 for the XSPICE devices, which doubles the time
* points of the deck. trtol 20 with a 100 ns maximum step is checked against
* a tight run (make accuracy). With a 1 us maximum step the integrator
* drifted by 0.26 mV a period against it, and the start stopped at the gm's
* turn-on in some step sequences.
.options xtrtol=20

* Power-down is released 2 us in; periods 2 to 33 after that are counted.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

.param period   = {1440 / 13.3344e6}
.param t_wake   = 2.1u
.param t_count  = {t_wake + 2 * period}
.param t_end    = {t_wake + 34 * period + 3u}

.save v(done) v(over) v(n47_0) v(n47_1) v(n47_2) v(n47_3) v(n47_4) v(n47_5)
+     v(xdut.int_p) v(xdut.int_n) v(strobe) v(dout)

.tran 100n {t_end + 1u} 0 100n

* The trace feeds the datasheet's plot of the integrator outputs. Without
* quit, batch mode runs the .tran a second time for the .meas cards.
.control
run
rusage trantime tranpoints traniter
wrdata loop_trace v(xdut.int_p) v(xdut.int_n) v(strobe) v(dout)
quit
.endc

* ----------------------------------------------------------------------------
* Count of integrated 47-degree references
* ----------------------------------------------------------------------------

.meas tran bit0  find v(n47_0) at={t_end}
.meas tran bit1  find v(n47_1) at={t_end}
.meas tran bit2  find v(n47_2) at={t_end}
.meas tran bit3  find v(n47_3) at={t_end}
.meas tran bit4  find v(n47_4) at={t_end}
.meas tran bit5  find v(n47_5) at={t_end}
.meas tran converted find v(done) at={t_end}
.meas tran overrange find v(over) at={t_end}
.meas tran n47 param='bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5'

* An unfinished conversion reads 1000 degrees off.
.meas tran transducer_phase_deg param={thermal_phase}
.meas tran tracked_phase_deg param='43 + 4 * n47 / 32'
.meas tran phase_error_deg param='abs(tracked_phase_deg - transducer_phase_deg) + 1000 * (1 - converted)'

* ----------------------------------------------------------------------------
* Integrator swing per side, from its output common mode at vdda / 2
* ----------------------------------------------------------------------------

* The window ends before the controller powers the macro down after its
* last period, which pulls both outputs to ground.
.param t_swing  = {t_wake + 34 * period}
.meas tran int_p_max max v(xdut.int_p) from={t_count} to={t_swing}
.meas tran int_p_min min v(xdut.int_p) from={t_count} to={t_swing}
.meas tran int_n_max max v(xdut.int_n) from={t_count} to={t_swing}
.meas tran int_n_min min v(xdut.int_n) from={t_count} to={t_swing}
.meas tran swing_p_v param='max(int_p_max - vdd / 2, vdd / 2 - int_p_min)'
.meas tran swing_n_v param='max(int_n_max - vdd / 2, vdd / 2 - int_n_min)'

.end
