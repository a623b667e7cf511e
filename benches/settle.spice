settle: loop settings against a tight run over the first three decisions

* ============================================================================
* settle.spice    integrator state at the first decisions, two settings
* ============================================================================

.include harness.spice
.include events.spice

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

.save v(xdut.int_p) v(xdut.int_n) v(strobe) v(dout)

.control

* three strobes from power-down release, and 4 us to spare
let t_end = 2.1u + 5 * 1440 / 13.3344e6 + 4u

* ---- loop settings ----------------------------------------------------------
tran 1u $&t_end 0 1u
let vdiff = v(xdut.int_p) - v(xdut.int_n)
meas tran s1 when v(strobe)=0.6 rise=1
meas tran s2 when v(strobe)=0.6 rise=2
meas tran s3 when v(strobe)=0.6 rise=3
meas tran v1 find vdiff at=s1
meas tran v2 find vdiff at=s2
meas tran v3 find vdiff at=s3
meas tran d1 find v(dout) at=s3
let fast_v1 = v1
let fast_v2 = v2
let fast_v3 = v3

* ---- tight run: trtol 1, gear, reltol 1e-4, 10 ns maximum step -------------
option xtrtol=1
tran 10n $&t_end 0 10n
let vdiff = v(xdut.int_p) - v(xdut.int_n)
meas tran t1 when v(strobe)=0.6 rise=1
meas tran t2 when v(strobe)=0.6 rise=2
meas tran t3 when v(strobe)=0.6 rise=3
meas tran w1 find vdiff at=t1
meas tran w2 find vdiff at=t2
meas tran w3 find vdiff at=t3

* One count is the mean change of the integrator's differential output from
* one decision to the next in the tight run, the step the comparator acts on.
let count_v = (abs(w2 - w1) + abs(w3 - w2)) / 2
let error_v = abs(fast_v1 - w1)
if abs(fast_v2 - w2) > error_v
  let error_v = abs(fast_v2 - w2)
end
if abs(fast_v3 - w3) > error_v
  let error_v = abs(fast_v3 - w3)
end
let settle_error_pct = error_v / count_v * 100
let same_1 = (fast_v1 gt 0) eq (w1 gt 0)
let same_2 = (fast_v2 gt 0) eq (w2 gt 0)
let same_3 = (fast_v3 gt 0) eq (w3 gt 0)
let decisions_differing = 3 - same_1 - same_2 - same_3
let count_mv = count_v * 1000
echo "count_mv = $&count_mv"
echo "settle_error_pct = $&settle_error_pct"
echo "decisions_differing = $&decisions_differing"
print fast_v1 fast_v2 fast_v3 w1 w2 w3
.endc

.end
