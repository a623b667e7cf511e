integrator transient: wake-up, reset release, slope and swing
* ============================================================================
* integrator_tran.spice    integrator reset release, slope and output swing
* ============================================================================

* ---- supplies and controls --------------------------------------------------
* The bias block sources ib only out of power-down. phi runs on in power-down.
Vdd    vdda   0 {vdd}
Iib    vdda   ib PWL(0 0 2u 0 2.005u 10u)
Vpd    pdsrc  0 PWL(0 {vdd} 2u {vdd} 2.005u 0)
Vrst   rstsrc 0 PWL(0 {vdd} 60u {vdd} 60.005u 0)
Vphi   phisrc 0 PULSE(0 {vdd} 1u 3n 3n 150n 3.6u)
Rpd    pdsrc  pd  1k
Rrst   rstsrc rst 1k
Rphi   phisrc phi 1k

* ---- transconductor stand-in ------------------------------------------------
* The gm outputs are ideal current sources with 200 Mohm across them and
* 0.3 pF each for the gm drains and chopper. A 1 mS transconductance that sees
* only the common mode holds the virtual grounds at vdda - 1.0 V. A plain
* resistor to vdda - 1.0 V would leave the virtual grounds following the
* output common mode through C_int for R * C_int.
Igp    0      vgp PWL(0 0 55u 0 55.01u  1u 100u  1u 100.01u -1u 140u -1u 140.01u 0 142u 0 142.01u  3u)
Ign    0      vgn PWL(0 0 55u 0 55.01u -1u 100u -1u 100.01u  1u 140u  1u 140.01u 0 142u 0 142.01u -3u)
Rgm    vgp    vgn 200Meg
Cgmp   vgp    0   0.3p
Cgmn   vgn    0   0.3p
Bcmp   vgp    0   I = 1m*((v(vgp)+v(vgn))/2 - v(vdda) + 1.0)
Bcmn   vgn    0   I = 1m*((v(vgp)+v(vgn))/2 - v(vdda) + 1.0)

* ---- integrator and comparator load ----------------------------------------
Xdut   vdda 0 ib pd rst phi vgp vgn outp outn integrator
XCbop  outp   0   cparasitic c=2.5p
XCbon  outn   0   cparasitic c=2.5p
XCbgp  vgp    0   cparasitic c=50f
XCbgn  vgn    0   cparasitic c=50f
Cinp   outp   0   50f
Cinn   outn   0   50f

* ---- ideal slope ------------------------------------------------------------
* The same cmim device, charged by the differential current, gives the
* expected slope at each corner.
Iref   0      ref PWL(0 0 60u 0 60.01u 2u 100u 2u 100.01u 0)
XCref  ref    0   cap_cmim w=408.2u l=408.2u
Rref   ref    0   1T

.control
save i(vdd) v(vdda) v(phi) v(outp) v(outn) v(ref) v(xdut.p1) v(xdut.p2)
save v(xdut.blankb) v(xdut.blankm) v(xdut.blank) v(xdut.p1b) v(xdut.p1m) v(xdut.p1bdelay)
save v(xdut.p2b) v(xdut.p2m) v(xdut.p2delay) v(xdut.pdb) v(xdut.rstb)
tran 5n 182u

let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let t = time
let half = v(vdda)[0] / 2

* ---- currents ---------------------------------------------------------------
meas tran ipd  avg i(vdd) from=0.2u to=1.95u
meas tran irun avg i(vdd) from=40u to=58u
let pd_current_na = abs(ipd) * 1e9
let supply_current_ua = abs(irun) * 1e6
print pd_current_na supply_current_ua

* ---- phases -----------------------------------------------------------------
meas tran p1_fall when v(xdut.p1)=$&half fall=1 from=40u
meas tran p2_rise when v(xdut.p2)=$&half rise=1 from=40u
meas tran p2_fall when v(xdut.p2)=$&half fall=1 from=40u
meas tran p1_rise when v(xdut.p1)=$&half rise=1 from=p2_fall
meas tran blank_rise when v(phi)=$&half rise=1 from=40u
meas tran blank_fall when v(phi)=$&half fall=1 from=40u
let gap_rise_ns = (p2_rise - p1_fall) * 1e9
let gap_fall_ns = (p1_rise - p2_fall) * 1e9
let share_ns = (p2_fall - p2_rise) * 1e9
let share_start_ns = (p2_rise - blank_rise) * 1e9
let share_end_ns = (p2_fall - blank_fall) * 1e9
print gap_rise_ns gap_fall_ns share_ns share_start_ns share_end_ns

* ---- rail excursions --------------------------------------------------------
* Lowest voltage, and highest voltage above vdda, of the phase and control
* nodes over the whole run. A node kicked outside the rails is where a failed
* Newton solve starts.
let lowest = v(vdda)[0]
let highest = -v(vdda)[0]
foreach node blankb blankm blank p1 p1b p1m p1bdelay p2 p2b p2m p2delay
  let low = vecmin(v(xdut.$node))
  let high = vecmax(v(xdut.$node) - v(vdda))
  let lowest = (lowest + low - abs(lowest - low)) / 2
  let highest = (highest + high + abs(highest - high)) / 2
end
let phase_lowest_v = lowest
let phase_over_vdda_v = highest

let lowest = v(vdda)[0]
let highest = -v(vdda)[0]
foreach node pdb rstb
  let low = vecmin(v(xdut.$node))
  let high = vecmax(v(xdut.$node) - v(vdda))
  let lowest = (lowest + low - abs(lowest - low)) / 2
  let highest = (highest + high + abs(highest - high)) / 2
end
let control_lowest_v = lowest
let control_over_vdda_v = highest
print phase_lowest_v phase_over_vdda_v control_lowest_v control_over_vdda_v

* ---- output common mode -----------------------------------------------------
meas tran cm_end avg vcm from=55u to=58.6u
let out_cm_v = cm_end
let out_cm_error_mv = abs(cm_end - half) * 1000
let wake = vecmax((t ge 2u) * (t le 58u) * (abs(vcm - cm_end) gt 0.01 * cm_end) * t) - 2u
let cm_wake_us = (wake + abs(wake)) / 2 * 1e6
print out_cm_v out_cm_error_mv cm_wake_us

* ---- slope ------------------------------------------------------------------
meas tran vd_a  find vdiff  at=70u
meas tran vd_b  find vdiff  at=90u
meas tran ref_a find v(ref) at=70u
meas tran ref_b find v(ref) at=90u
let slope_v_per_us = (vd_b - vd_a) / 20
let slope_ref_v_per_us = (ref_b - ref_a) / 20
let slope_error_pct = abs(slope_v_per_us / slope_ref_v_per_us - 1) * 100
let c_int_pf = 2 / slope_ref_v_per_us
print slope_v_per_us slope_error_pct c_int_pf

* ---- reset release ----------------------------------------------------------
* The current flows through the reset switch before release. The ramp through
* 70 and 90 us, extended back to the release, gives the step, and settled
* means within 1 mV of that ramp outside the share phase, whose glitches are
* not sampled by the comparator.
let ramp = vd_a + (t - 70u) * slope_v_per_us * 1e6
let release_step_mv = abs(vd_a - 10 * slope_v_per_us) * 1000
let sampling = v(xdut.p1) gt half
let settle = vecmax((t ge 60u) * (t le 90u) * sampling * (abs(vdiff - ramp) gt 1m) * t) - 60u
let release_settle_us = (settle + abs(settle)) / 2 * 1e6
print release_step_mv release_settle_us

* ---- swing ------------------------------------------------------------------
meas tran vd_c     find vdiff   at=144u
meas tran vd_d     find vdiff   at=149u
meas tran vd_e     find vdiff   at=176u
meas tran vd_f     find vdiff   at=181u
meas tran outp_end find v(outp) at=181u
meas tran outn_end find v(outn) at=181u
let swing_v = (outp_end - outn_end) / 2
let swing_high_v = outp_end
let swing_low_v = outn_end
let swing_slope_error_pct = abs((vd_f - vd_e) / (vd_d - vd_c) - 1) * 100
print swing_v swing_high_v swing_low_v swing_slope_error_pct
.endc
.end
