drive bench: drive-current change from no load to wire load, code 0
* ============================================================================
* drive.spice    drive sink regulation, no load against wire load
* ============================================================================

.param rwire = 140

* ---- supplies and bias ----
Vdda  vdda  0 {vdd}
Iib   vdda  ib 10u

* ---- controls through 1 kohm, code 0 ----
Roff  off   0    1k
Ron   on    vdda 1k
Ronb  onb   0    1k
Rt0   t0    0    1k
Rt1   t1    0    1k
Rt2   t2    0    1k
Rt3   t3    0    1k
Rt4   t4    0    1k
Rt5   t5    0    1k

* ---- sink under test ----
Xdut  vdda 0 ib off on onb out t0 t1 t2 t3 t4 t5 drive_sink

* ---- wire with 0.5 mA of sense current ----
Vmeas hw    out   0
Rw    vdda  hw    {rwire}
Isns  hw    0     0.5m

.tran 0.1u 20u

.control
save i(Vmeas) v(hw) v(vdda)
run
meas tran iload avg i(Vmeas) from=15u to=20u
meas tran vhw   avg v(hw)    from=15u to=20u
alter Rw resistance=1m
run
meas tran inoload avg i(Vmeas) from=15u to=20u
let drive_change = abs(tran1.iload - inoload)/abs(inoload)*100
let drive_ma = abs(inoload)*1e3
let hw_drop = v(vdda)[0] - tran1.vhw
echo "drive_change_pct = $&drive_change"
echo "drive_code0_ma = $&drive_ma"
echo "drive_wire_drop_v = $&hw_drop"
.endc
.end
