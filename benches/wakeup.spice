wakeup: power-down release to settled bias, common modes and first decision

* ============================================================================
* wakeup.spice    wake-up time of the macro
* ============================================================================

.include harness.spice
.include events.spice

* ngspice cuts trtol to 1 for the XSPICE devices, which doubles the time
* points of the deck. trtol 20 is checked against a tight run (make accuracy).
.options xtrtol=20

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/heiss_cosim.vvp" "+start_ns=2000"] delay=2u

.save v(pd) v(strobe) v(xdut.ib_gm) v(xdut.ib_ota) v(xdut.ib_a)
+     v(xdut.int_p) v(xdut.int_n) v(xdut.vg_p) v(xdut.vg_n)
.tran 0.2u 420u 0 1u

.control
run
rusage trantime tranpoints traniter

* power-down release and first strobe, at the macro pins
meas tran t_release when v(pd)=0.6 fall=1
meas tran t_strobe  when v(strobe)=0.6 rise=1

* Bias: each reference diode within 1 mV of its final level, about 1 % of
* its current. Common modes: within 1 % of their final level.
let last     = length(time) - 1
let bias_gm  = abs(v(xdut.ib_gm)  - v(xdut.ib_gm)[last])
let bias_ota = abs(v(xdut.ib_ota) - v(xdut.ib_ota)[last])
let bias_a   = abs(v(xdut.ib_a)   - v(xdut.ib_a)[last])
let out_cm   = (v(xdut.int_p) + v(xdut.int_n)) / 2
let vg_cm    = (v(xdut.vg_p) + v(xdut.vg_n)) / 2
let out_err  = abs(out_cm / out_cm[last] - 1)
let vg_err   = abs(vg_cm / vg_cm[last] - 1)
meas tran t_bias_gm  when bias_gm=1m  cross=last
meas tran t_bias_ota when bias_ota=1m cross=last
meas tran t_bias_a   when bias_a=1m   cross=last
meas tran t_out_cm   when out_err=0.01 cross=last
meas tran t_vg_cm    when vg_err=0.01  cross=last

* The first decision counts 0.5 us after its strobe, the comparator's own
* limit, and only once every bias and common mode has settled.
let t_decision = t_strobe + 0.5u
let t_bias     = (t_bias_gm + t_bias_ota + abs(t_bias_gm - t_bias_ota)) / 2
let t_bias     = (t_bias + t_bias_a + abs(t_bias - t_bias_a)) / 2
let t_cm       = (t_out_cm + t_vg_cm + abs(t_out_cm - t_vg_cm)) / 2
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
