gm_bias: transconductance against its bias current
* ============================================================================
* gm_bias.spice    relative Gm change per relative bias change
* ============================================================================

* Gm is the slope of the short-circuit output current over a 4 mV step of
* the differential input at the drive-off common mode, at 10 uA of bias and
* at 1 % less.

.param ibias = 10u
.param vdif  = 2m

Vdda  vdda 0    {vdd}
Vpd   pd   0    0
Iib   vdda ib   {ibias}

Vcm   cm   0    {vdd - 0.15}
Ep    sp   cm   dif 0  0.5
En    sn   cm   dif 0  -0.5
Vdif  dif  0    {vdif}
Rp    sp   inp  250
Rn    sn   inn  250

Vop   outp mid  0
Von   mid  outn 0

XDUT  vdda 0 ib pd inp inn outp outn gm

.options reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
  op
  let high = vop#branch
  alterparam vdif = -2m
  reset
  op
  let nominal = (op1.high - vop#branch) / 4m

  alterparam ibias = 9.9u
  alterparam vdif = 2m
  reset
  op
  let high = vop#branch
  alterparam vdif = -2m
  reset
  op
  let lowered = (op3.high - vop#branch) / 4m

  let gm_bias_gain = (lowered / op2.nominal - 1) / -0.01
  print gm_bias_gain
.endc
.end
