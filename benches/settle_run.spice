* ============================================================================
* settle_run.spice    first three decisions of the loop, measures
* ============================================================================

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

.save v(xdut.int_p) v(xdut.int_n) v(strobe) v(dout)

* integrator outputs at each of the first three strobes
.meas tran p1 find v(xdut.int_p) when v(strobe)=0.6 rise=1
.meas tran n1 find v(xdut.int_n) when v(strobe)=0.6 rise=1
.meas tran p2 find v(xdut.int_p) when v(strobe)=0.6 rise=2
.meas tran n2 find v(xdut.int_n) when v(strobe)=0.6 rise=2
.meas tran p3 find v(xdut.int_p) when v(strobe)=0.6 rise=3
.meas tran n3 find v(xdut.int_n) when v(strobe)=0.6 rise=3
.meas tran state1_mv param='(p1 - n1) * 1000'
.meas tran state2_mv param='(p2 - n2) * 1000'
.meas tran state3_mv param='(p3 - n3) * 1000'
