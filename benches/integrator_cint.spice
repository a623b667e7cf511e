integrator_cint: integrating capacitance seen by the differential signal
* ============================================================================
* integrator_cint.spice    integrating capacitance from the output slope
* ============================================================================

* A differential step of current into the virtual grounds, with phi stopped
* and reset released, gives C_int = 2 I / slope of outp - outn. A dead or
* inverted OTA reads far below the real value, because the current then
* charges the output nodes alone.

.param istep = 2u

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------

* The supply ramps from zero in power-down, because the SC CMFB's control
* node has no DC path and leaves no operating point.
Vdda   vdda   0      pwl(0 0 1u {vdd})
Iib    vdda   ib     pwl(0 0 2u 0 2.005u 10u)
Rib    vdda   ib     20Meg
Vpd    pdsrc  0      pwl(0 0 1u {vdd} 2u {vdd} 2.005u 0)
Vrst   rstsrc 0      pwl(0 0 1u {vdd} 10.5u {vdd} 10.505u 0)
Vphi   phisrc 0      pulse(0 {vdd} 1u 3n 3n 100n 250n 36)
Rpd    pdsrc  pd     100
Rrst   rstsrc rst    1k
Rphi   phisrc phi    1k

* ----------------------------------------------------------------------------
* Transconductor stand-in
* ----------------------------------------------------------------------------

* As in the integrator's transient bench: 200 Mohm and 0.3 pF per side, and a
* 1 mS common-mode conductance to vdda - 1.0 V.
Igp    0      vgp    pwl(0 0 11u 0 11.01u {istep})
Ign    0      vgn    pwl(0 0 11u 0 11.01u {-istep})
Rgm    vgp    vgn    200Meg
Cgmp   vgp    0      0.3p
Cgmn   vgn    0      0.3p
Bcmp   vgp    0      I = 1m*((v(vgp)+v(vgn))/2 - v(vdda) + 1.0)
Bcmn   vgn    0      I = 1m*((v(vgp)+v(vgn))/2 - v(vdda) + 1.0)

* ----------------------------------------------------------------------------
* Integrator and comparator load
* ----------------------------------------------------------------------------

Xdut   vdda 0 ib pd rst phi vgp vgn outp outn integrator
Cinp   outp   0      50f
Cinn   outn   0      50f

.control
save v(outp) v(outn) v(vgp) v(vgn)
tran 5n 14u

let vdiff = v(outp) - v(outn)
meas tran vd_a   find vdiff    at=11.5u
meas tran vd_b   find vdiff    at=13.5u
meas tran cm_b   find v(outp)  at=13.5u
meas tran cmn_b  find v(outn)  at=13.5u
meas tran vg_a   find v(vgp)   at=11.5u
meas tran vg_b   find v(vgp)   at=13.5u

* positive current into vgp must raise outp - outn
let c_int_pf = 2 * 2u * 2u / (vd_b - vd_a) * 1e12
let out_cm_v = (cm_b + cmn_b) / 2
let vg_move_mv = (vg_b - vg_a) * 1e3
print c_int_pf out_cm_v vg_move_mv
.endc
.end
