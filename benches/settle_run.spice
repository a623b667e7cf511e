* ============================================================================
* settle_run.spice    first three decisions of the loop, measures
* ============================================================================

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

.save v(xdut.int_p) v(xdut.int_n) v(strobe) v(dout)

.meas tran v1 find v(xdut.int_p,xdut.int_n) when v(strobe)=0.6 rise=1
.meas tran v2 find v(xdut.int_p,xdut.int_n) when v(strobe)=0.6 rise=2
.meas tran v3 find v(xdut.int_p,xdut.int_n) when v(strobe)=0.6 rise=3
.meas tran state1_mv param='v1 * 1000'
.meas tran state2_mv param='v2 * 1000'
.meas tran state3_mv param='v3 * 1000'
