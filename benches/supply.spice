supply: readout current of the running macro, drive and sense excluded

* ============================================================================
* supply.spice    readout current over two running periods
* ============================================================================

.include harness.spice
.include events.spice

* ngspice cuts trtol to 1 for the XSPICE devices, which doubles the time
* points of the deck. trtol 20 with a 100 ns maximum step is checked against
* a tight run (make accuracy). With a 1 us maximum step the integrator
* drifted by 0.26 mV a period against it, and the start stopped at the gm's
* turn-on in some step sequences.
.options xtrtol=20

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

.param period  = {1440 / 13.3344e6}
.param t_from  = {2.1u + 2 * period}
.param t_to    = {t_from + 2 * period}

.save i(Vdda) i(Vwire) i(Vcore) v(xdut.drive_h)
.tran 100n {t_to + 1u} 0 100n

* Without quit, batch mode runs the .tran a second time for the .meas cards.
.control
run
rusage trantime tranpoints traniter
quit
.endc

* The sinks' currents all return through the wires and Rp1, Rp2 to Vwire,
* except the drive current that is dumped to vdda while the drive is off.
* That dump equals the drive-on step of the wire current.
.meas tran i_vdda    avg i(Vdda)  from={t_from} to={t_to}
.meas tran i_core    avg i(Vcore) from={t_from} to={t_to}
.meas tran i_wire    avg i(Vwire) from={t_from} to={t_to}
.meas tran wire_on   avg i(Vwire) from={t_from + 0.1 * period} to={t_from + 0.45 * period}
.meas tran wire_off  avg i(Vwire) from={t_from + 0.6 * period} to={t_from + 0.95 * period}
.meas tran dump_ua   param='-(wire_on - wire_off) * 0.5 * 1e6'
.meas tran readout_current_ua param='-(i_vdda + i_core) * 1e6 - dump_ua'

.end
