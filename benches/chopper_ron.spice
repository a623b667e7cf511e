chopper_ron: on-resistance of the four chopping switches
* ============================================================================
* chopper_ron.spice    on-resistance of the direct and crossed paths
* ============================================================================

* Judges the highest on-resistance of XSW1 to XSW4, each switch carrying a
* 10 mV difference centred on the gm output common mode (vdda - 1.0 V) with
* blank low. At 10 kohm the gm output resistance (at least 100 Mohm) takes
* at most 100 ppm of the signal current around the switch.

.param vbelow = 1.0
.param vtest  = 10m

Vdda  vdda 0 {vdd}
Vin   vin  0 {vdd - vbelow + vtest / 2}
Vout  vout 0 {vdd - vbelow - vtest / 2}

* ----------------------------------------------------------------------------
* Direct path, chop high: XSW1 inp to outp, XSW2 inn to outn
* ----------------------------------------------------------------------------

Xdirect  vdda 0 vdda 0 0 vdda vin vin dp dn  chopper
Vsw1     vout dp 0
Vsw2     vout dn 0

* ----------------------------------------------------------------------------
* Crossed path, chop low: XSW3 inp to outn, XSW4 inn to outp
* ----------------------------------------------------------------------------

Xcrossed vdda 0 0 vdda 0 vdda cin cin cp cn  chopper
Vcin     vin  cin 0
Vsw3     vout cn 0
Vsw4     vout cp 0

.control
op

* worst path as the lowest conductance, so that an open switch can't drop out
let vtest = v(vin) - v(vout)
let g1 = abs(i(Vsw1)) / vtest
let g2 = abs(i(Vsw2)) / vtest
let g3 = abs(i(Vsw3)) / vtest
let g4 = abs(i(Vsw4)) / vtest
let g_direct = g1
if g2 < g1
  let g_direct = g2
end
let g_crossed = g3
if g4 < g3
  let g_crossed = g4
end
let g_worst = g_direct
if g_crossed < g_direct
  let g_worst = g_crossed
end

let ron_direct_kohm  = 1 / g_direct / 1e3
let ron_crossed_kohm = 1 / g_crossed / 1e3
let ron_kohm         = 1 / g_worst / 1e3
print ron_direct_kohm ron_crossed_kohm ron_kohm
.endc
.end
