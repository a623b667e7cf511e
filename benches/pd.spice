pd: supply current of the macro held in power-down

* ============================================================================
* pd.spice    power-down current from vdda and the wires
* ============================================================================

.include harness.spice

* The controller never starts, so pd stays high and every timing input low.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=1000000"] delay=2u

.save i(Vdda) i(Vwire) i(Vcore)
.tran 0.1u 40u

* Sink leakage reaches vdda through the wires, so both sources count.
.meas tran i_vdda  avg i(Vdda)  from=20u to=40u
.meas tran i_wire  avg i(Vwire) from=20u to=40u
.meas tran i_core  avg i(Vcore) from=20u to=40u
.meas tran supply_current_ua param='-(i_vdda + i_wire) * 1e6'
.meas tran core_current_ua   param='-i_core * 1e6'

.end
