wakeup: power-down release to settled bias, common modes and first decision

* ============================================================================
* wakeup.spice    wake-up time of the macro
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

.save v(pd) v(strobe) v(xdut.ib_gm) v(xdut.ib_ota) v(xdut.ib_a)
+     v(xdut.int_p) v(xdut.int_n) v(xdut.vg_p) v(xdut.vg_n)
.tran 100n 420u 0 100n

.control
run
rusage trantime tranpoints traniter

* power-down release and first strobe, at the macro pins
meas tran t_release when v(pd)=0.6 fall=1
meas tran t_strobe  when v(strobe)=0.6 rise=1

* Each quantity is judged only from tick 36 to tick 46 of every 48-tick slot,
* clear of the glitches at the blank and reference edges. Settled means within
* the tolerance of its level at the end of the run from then on: each
* reference diode within 1 mV, about 1 % of its current, and each common mode
* within 1 %.
let tick     = 1 / 13.3344e6
let ticks    = (time - t_release) / tick
let in_slot  = ticks - 48 * floor(ticks / 48)
let judged   = (ticks gt 0) * (in_slot ge 36) * (in_slot le 46)
let last     = length(time) - 1
let out_cm   = (v(xdut.int_p) + v(xdut.int_n)) / 2
let vg_cm    = (v(xdut.vg_p) + v(xdut.vg_n)) / 2
let off_gm   = abs(v(xdut.ib_gm)  - v(xdut.ib_gm)[last]) gt 1m
let off_ota  = abs(v(xdut.ib_ota) - v(xdut.ib_ota)[last]) gt 1m
let off_a    = abs(v(xdut.ib_a)   - v(xdut.ib_a)[last]) gt 1m
let off_out  = abs(out_cm / out_cm[last] - 1) gt 0.01
let off_vg   = abs(vg_cm / vg_cm[last] - 1) gt 0.01
let t_bias   = vecmax(judged * ((off_gm + off_ota + off_a) gt 0) * time)
let t_cm     = vecmax(judged * ((off_out + off_vg) gt 0) * time)
let t_bias   = (t_bias + t_release + abs(t_bias - t_release)) / 2
let t_cm     = (t_cm + t_release + abs(t_cm - t_release)) / 2

* The first decision counts 0.5 us after its strobe, the comparator's own
* limit, and only once every bias and common mode has settled.
let t_decision = t_strobe + 0.5u
let t_settled  = (t_bias + t_cm + abs(t_bias - t_cm)) / 2
let t_ready    = (t_settled + t_decision + abs(t_settled - t_decision)) / 2
let wakeup     = (t_ready - t_release) * 1e6
let bias_us    = (t_bias - t_release) * 1e6
let cm_us      = (t_cm - t_release) * 1e6
echo "bias_settled_us = $&bias_us"
echo "cm_settled_us = $&cm_us"
echo "wakeup_us = $&wakeup"
.endc

.end
