sink_rout bench: sense output resistance, sink currents and LSB
* ============================================================================
* sink_rout.spice    sink output resistance, code 32 current, LSB
* ============================================================================

.param code0 = 0
.param pdon  = 0
.param tr    = 2n
.param tw    = 100n

* ---- supplies and bias ----
Vdda  vdda  0 {vdd}
Iibd  vdda  ibd 10u
Iibs  vdda  ibs 10u

* ---- static controls through 1 kohm, code 32 or 33 ----
Voff  offs  0    {pdon*vdd}
Roff  off   offs 1k
Ron   on    vdda 1k
Ronb  onb   0    1k
Vt0   t0s   0    {code0*vdd}
Rt0   t0    t0s  1k
Rt1   t1    0    1k
Rt2   t2    0    1k
Rt3   t3    0    1k
Rt4   t4    0    1k
Rt5   t5    vdda 1k

* ---- sense steering: static, then switched every 3.6 us ----
Vsel  sels  0 pwl(0 {vdd} 50u {vdd} {50u+tr} 0 100u 0 {100u+tr} {vdd} 103.6u {vdd} {103.6u+tr} 0
+                 107.2u 0 {107.2u+tr} {vdd} 110.8u {vdd} {110.8u+tr} 0 114.4u 0 {114.4u+tr} {vdd})
Vsadj sela  sels 0
Rsel  sel   sela 1k
Bselb selbs 0    V = v(vdda) - v(sela)
Rselb selb  selbs 1k

* ---- output voltages: 0.55 V and 0.1 V below vdda, then 0.3 V ----
Vo1   vdda  o1s  ac 1 pwl(0 0.55 25u 0.55 {25u+tw} 0.1 50u 0.1 {50u+tw} 0.3)
Vo0   vdda  o0s  ac 1 pwl(0 0.3 50u 0.3 {50u+tw} 0.55 75u 0.55 {75u+tw} 0.1 100u 0.1 {100u+tw} 0.3)
Vm1   o1s   o1w  0
Vm0   o0s   o0w  0
Rw1   o1w   out1 100
Rw0   o0w   out0 100
Vdo   vdda  dos  0.4
Vmd   dos   outd 0

* ---- sinks under test ----
Xdrv  vdda 0 ibd off on onb outd t0 t1 t2 t3 t4 t5 drive_sink
Xsns  vdda 0 ibs off sel selb out1 out0 t0 t1 t2 t3 t4 t5 sense_sink

.tran 10n 120u 0 50n

.control
save i(Vm1) i(Vm0) i(Vmd) v(xsns.ncs) v(xsns.nsum) v(vdda)
run
meas tran i1b avg i(Vm1) from=45u to=50u
meas tran id32 avg i(Vmd) from=95u to=100u
meas tran ncs_min min v(xsns.ncs) from=100u to=120u
meas tran nsum_min min v(xsns.nsum) from=100u to=120u
let isum = i(Vm1) + i(Vm0)
meas tran q1 integ isum from=103.4u to=103.9u
meas tran q2 integ isum from=107.0u to=107.5u
meas tran q3 integ isum from=110.6u to=111.1u
meas tran q4 integ isum from=114.2u to=114.7u
meas tran q5 integ isum from=117.8u to=118.3u
let qnom = 0.5u*abs(i1b)
let qedge = 0
foreach q q1 q2 q3 q4 q5
  let qk = abs($q - qnom)
  if qk > qedge
    let qedge = qk
  end
end

let vneg = -v(vdda)[0]
set vselneg = $&vneg
let sense_ma = abs(i1b)*1e3
let drive_ma = abs(id32)*1e3
let edge_fc = qedge*1e15
echo "sense_code32_ma = $&sense_ma"
echo "drive_code32_ma = $&drive_ma"
echo "sense_cascode_min_v = $&ncs_min"
echo "sense_sum_min_v = $&nsum_min"
echo "sense_edge_charge_fc = $&edge_fc"

* small-signal output resistance, 0.55 V below vdda for out1, 0.3 V for out0
ac lin 1 100 100
let rout1 = 1/abs(i(Vm1))/1e6
alter vsadj dc = $vselneg
ac lin 1 100 100
let rout0 = 1/abs(i(Vm0))/1e6
alter vsadj dc = 0
let sense_rout = ac1.rout1
if rout0 < ac1.rout1
  let sense_rout = rout0
end
echo "sense_rout_mohm = $&sense_rout"
echo "sense_rout1_mohm = $&ac1.rout1"
echo "sense_rout0_mohm = $&rout0"
setplot tran1

alterparam code0 = 1
reset
run
meas tran i1c avg i(Vm1) from=45u to=50u
meas tran id33 avg i(Vmd) from=95u to=100u
let sense_lsb = abs(abs(i1c) - abs(tran1.i1b))/abs(tran1.i1b)*100
let drive_lsb = abs(abs(id33) - abs(tran1.id32))/abs(tran1.id32)*100
echo "sense_lsb_pct = $&sense_lsb"
echo "drive_lsb_pct = $&drive_lsb"

* power-down leakage of both sinks, outputs included, ib sources off
alterparam pdon = 1
reset
alter iibd dc = 0
alter iibs dc = 0
save i(Vdda)
tran 0.1u 10u
meas tran ileak avg i(Vdda) from=5u to=10u
let sinks_pd_na = abs(ileak)*1e9
echo "sinks_pd_na = $&sinks_pd_na"
.endc
.end
