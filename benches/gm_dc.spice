gm_dc: transconductance, common-mode sensitivity, output resistance and current
* ============================================================================
* gm_dc.spice    gm transconductance, delta-Gm, output resistance, current
* ============================================================================

.param vcm  = {vdd - 0.15}
.param vdif = 0
.param vout = 0

* ---- supplies and bias -----------------------------------------------------

Vdda  vdda 0    {vdd}
* pd rises at 20 us, and the bias current stops with it
Vpd   pd   0    pwl(0 0 20u 0 20.02u {vdd})
Iib   vdda ib   pwl(0 10u 20u 10u 20.02u 0)

* ---- inputs through the wire's source impedance ----------------------------

Vcm   cm   0    {vcm}
Ep    sp   cm   dif 0  0.5
En    sn   cm   dif 0  -0.5
Vdif  dif  0    {vdif}
Rp    sp   inp  250
Rn    sn   inn  250

* ---- outputs: differential short, common mode left to the CMFB -------------

Vop   outp mid  {vout/2}
Von   mid  outn {vout/2}

XDUT  vdda 0 ib pd inp inn outp outn gm

.options reltol=1e-6 abstol=1e-13 vntol=1e-8

* Gm is the slope of the short-circuit output current over a 4 mV step of
* the differential input, at the drive-off and drive-on common mode. The
* output resistance comes from a 20 mV differential step at the outputs.
.control
  * Gm, drive off (op1, op2) and drive on (op3, op4)
  alterparam vdif = 2m
  reset
  op
  let cmo = (v(outp)+v(outn))/2
  let supply = v(vdda)
  alterparam vdif = -2m
  reset
  op
  alterparam vcm = {vdd - 0.50}
  alterparam vdif = 2m
  reset
  op
  alterparam vdif = -2m
  reset
  op

  * output resistance (op5, op6)
  alterparam vcm = {vdd - 0.15}
  alterparam vdif = 0
  alterparam vout = 10m
  reset
  op
  alterparam vout = -10m
  reset
  op

  * supply current, then power-down current (tran1)
  alterparam vout = 0
  reset
  option reltol=1e-4 abstol=1e-12 vntol=1e-6
  tran 20n 40u
  meas tran idd    avg i(Vdda) from=15u to=20u
  meas tran idd_pd avg i(Vdda) from=35u to=40u
  let gm_current_ua = abs(idd)*1e6
  let pd_current_ua = abs(idd_pd)*1e6
  print gm_current_ua pd_current_ua

  let gm_off = (op1.vop#branch - op2.vop#branch)/4m
  let gm_on  = (op3.vop#branch - op4.vop#branch)/4m
  let gm_ms = gm_off*1e3
  let gm_on_ms = gm_on*1e3
  let gm_delta_ppm = abs(gm_on - gm_off)/gm_off*1e6
  let gm_rout_mohm = abs(20m/(2*(op5.vop#branch - op6.vop#branch)))/1e6
  let gm_out_cm_v = op1.cmo
  let gm_out_cm_below_vdda_v = op1.supply - op1.cmo
  print gm_ms gm_on_ms gm_delta_ppm gm_rout_mohm gm_out_cm_v gm_out_cm_below_vdda_v
.endc
.end
