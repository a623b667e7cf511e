model_parts: baseline resistor and integrating capacitor at the corner
* ============================================================================
* model_parts.spice    rsil baseline resistor and C_int for the model
* ============================================================================

* The model bench sets rp_w, rp_l, cint_w and cint_l from the macro's own
* netlists before this deck, so the sizes are never copied by hand.

* ---- baseline resistor, 0.5 mA from the s node near vdda -------------------

Vtop  top  0    {vdd - 0.2}
XRP   top  rp   0    rsil w={rp_w} l={rp_l}
Irp   rp   0    0.5m

* ---- one integrating capacitor ----------------------------------------------

Vcap  cap  0    dc 0 ac 1
XCI   cap  0    cap_cmim w={cint_w} l={cint_l}

.control
  op
  let rp_ohm = (v(top) - v(rp))/0.5e-3
  print rp_ohm

  ac lin 1 1e4 1e4
  let cint_pf = abs(imag(i(Vcap)))/(2*pi*1e4)*1e12
  print cint_pf
.endc
.end
