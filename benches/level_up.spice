level_up bench: delay and static current
* ============================================================================
* level_up.spice    level shifter delay and static current
* ============================================================================

.param tedge = 2n

* ---- supplies ----
Vdda  vdda  0 {vdd}
Vcore vcore 0 {vcore}

* ---- stimulus through 1 kohm ----
Vin  src 0 pulse(0 {vcore} 1u {tedge} {tedge} 4u 10u)
Rin  src in 1k

* ---- device under test, 200 fF loads ----
Xdut vdda 0 vcore in out outb level_up
Cout  out  0 200f
Coutb outb 0 200f

.tran 0.5n 10u

.control
run
let vhalf = v(vdda)[0]/2
let chalf = v(vcore)[0]/2
meas tran t_rise trig v(in) val=chalf rise=1 targ v(out) val=vhalf rise=1
meas tran t_fall trig v(in) val=chalf fall=1 targ v(out) val=vhalf fall=1
meas tran t_outb trig v(in) val=chalf fall=1 targ v(outb) val=vhalf rise=1
meas tran ihigh avg i(Vdda) from=4u to=5u
meas tran ilow  avg i(Vdda) from=8u to=10u
meas tran icore avg i(Vcore) from=8u to=10u
let tpd_rise = t_rise*1e9
let tpd_fall = t_fall*1e9
let static_high = abs(ihigh)*1e9
let static_low  = abs(ilow)*1e9
let outb_delay = t_outb*1e9
let static_core = abs(icore)*1e9
echo "level_delay_rise_ns = $&tpd_rise"
echo "level_delay_fall_ns = $&tpd_fall"
echo "level_static_high_na = $&static_high"
echo "level_static_low_na = $&static_low"
echo "level_delay_outb_ns = $&outb_delay"
echo "level_static_vcore_na = $&static_core"
.endc
.end
