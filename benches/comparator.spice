comparator bench: decisions, delay, offset ramp, kickback, power-down
* ============================================================================
* comparator.spice    comparator decisions, delay, offset, power-down
* ============================================================================

.param cm = {vdd/2}

* ---- supplies ----
Vdda  vdda  0 {vdd}
Vddc  vddc  0 {vdd}
Vcore vcore 0 {vcore}

* ---- strobe every 1 us through a level shifter ----
Vstc  stcs  0 pulse(0 {vcore} 1u 2n 2n 0.5u 1u)
Rstc  stc   stcs 1k
Xls1  vdda 0 vcore stc strobe strobeb level_up

* ---- power-down from 40 us ----
Vpd   pds   0 pwl(0 0 40u 0 40.002u {vdd})
Rpd   pd    pds 1k

* ---- differential input: fixed steps, then a 0.5 mV/us ramp ----
Vd    vd    0 pwl(0 -1.6 1.5u -1.6 1.51u 1.6 2.5u 1.6 2.51u -1.6 3.5u -1.6 3.51u 1m 4.5u 1m
+                 4.51u -1m 5.5u -1m 5.51u 1m 6.5u 1m 6.6u -8m 38.6u 8m)
Einp  inps  0 vol='cm + v(vd)/2'
Einn  inns  0 vol='cm - v(vd)/2'
Rinp  inps  inp 1k
Rinn  inns  inn 1k
Cinp  inp   0   1p
Cinn  inn   0   1p

* ---- comparator on its own supply, controller input as load ----
Xdut  vddc 0 vcore pd strobe inp inn dout comparator
Cdout dout  0 20f

.tran 1n 45u 0 20n

.control
save v(vdda) v(vcore) v(strobe) v(dout) v(inp) v(inn) v(inps) v(inns) v(vd) i(Vddc) i(Vcore)
run
let vh = v(vdda)[0]/2
let ch = v(vcore)[0]/2

* decisions: expected 0 1 0 1 0 1
let errors = 0
let expect = 0
foreach tk 1.45u 2.45u 3.45u 4.45u 5.45u 6.45u
  meas tran dk find v(dout) at=$tk
  let bit = dk gt ch
  if bit <> expect
    let errors = errors + 1
  end
  let expect = 1 - expect
end

* delay: 1.6 V steps, then 1 mV steps (valid while the offset is below 1 mV)
meas tran t2 trig v(strobe) val=vh rise=1 td=1.5u targ v(dout) val=ch rise=1 td=1.5u
meas tran t3 trig v(strobe) val=vh rise=1 td=2.5u targ v(dout) val=ch fall=1 td=2.5u
meas tran t4 trig v(strobe) val=vh rise=1 td=3.5u targ v(dout) val=ch rise=1 td=3.5u
meas tran t5 trig v(strobe) val=vh rise=1 td=4.5u targ v(dout) val=ch fall=1 td=4.5u
meas tran t6 trig v(strobe) val=vh rise=1 td=5.5u targ v(dout) val=ch rise=1 td=5.5u
let comp_delay = max(t2, t3)*1e9
let tsmall = t4
foreach tk t5 t6
  if $tk > tsmall
    let tsmall = $tk
  end
end
let comp_delay_small = tsmall*1e9

* offset from the ramp: input at the strobe before the first 1
meas tran tflip when v(dout)=ch rise=1 td=6.6u
let nstrobe = floor(tflip*1e6)
meas tran voff find v(vd) at=nstrobe*1u+2n
let offset = abs(voff)*1e3
let offset_signed = voff*1e3

* kickback: differential step at the pins during decisions
let kick = (v(inp) - v(inn)) - (v(inps) - v(inns))
meas tran kmax max kick from=6.6u to=38u
meas tran kmin min kick from=6.6u to=38u
let kickback = max(abs(kmax), abs(kmin))*1e3

* idle and power-down
meas tran iidle avg i(Vddc) from=5.6u to=5.95u
meas tran ihold avg i(Vddc) from=5.3u to=5.45u
meas tran ipd   avg i(Vddc) from=43.6u to=43.99u
meas tran doutpd max v(dout) from=40.5u to=45u
let idle_na = max(abs(iidle), abs(ihold))*1e9
let pd_na = abs(ipd)*1e9

echo "comp_errors = $&errors"
echo "comp_delay_ns = $&comp_delay"
echo "comp_delay_small_ns = $&comp_delay_small"
echo "comp_offset_mv = $&offset"
echo "comp_offset_signed_mv = $&offset_signed"
echo "comp_kickback_mv = $&kickback"
echo "comp_idle_na = $&idle_na"
echo "comp_pd_na = $&pd_na"
echo "comp_dout_pd_v = $&doutpd"
.endc
.end
